* the vref buffer alone, so that a loop-gain bench can break its output
.subckt autora_vref_amp INP INN OUT PB OB VDD VSS
* buffer tail, 44x the mirror: 440 ua, vdsat 0.11 v at slow
xmtail tl PB VDD VDD sg13_lv_pmos w=880u l=0.35u ng=44
* input pair gm/id 20 for noise, bulk at source for headroom at slow
xmia d INN tl tl sg13_lv_pmos w=480u l=0.35u ng=24
xmib v1 INP tl tl sg13_lv_pmos w=480u l=0.35u ng=24
* loads l = 1 um: low flicker and gm/id 7 against the pair's noise
xmla d d VSS VSS sg13_lv_nmos w=32u l=1u ng=4
xmlb v1 d VSS VSS sg13_lv_nmos w=32u l=1u ng=4
* 40 kohm sets the first-stage gain (zout at dc) against the phase margin, folded in two
xrld1 v1 dm VSS rppd w=0.5u l=38.86u b=0
xrld2 dm d VSS rppd w=0.5u l=38.86u b=0

* push-pull output, 150-200 ua quiescent, l = 0.13 um for speed
xmn OUT v1 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
* 15x the ob diode; gate ac-coupled from v1 so both halves drive above 400 khz
xmp OUT pg VDD VDD sg13_lv_pmos w=30u l=0.13u ng=6
xmob2 OB OB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* 200 kohm folded into eight units
xrob1 OB ob1 VSS rppd w=0.5u l=49.75u b=0
xrob2 ob1 ob2 VSS rppd w=0.5u l=49.75u b=0
xrob3 ob2 ob3 VSS rppd w=0.5u l=49.75u b=0
xrob4 ob3 ob4 VSS rppd w=0.5u l=49.75u b=0
xrob5 ob4 ob5 VSS rppd w=0.5u l=49.75u b=0
xrob6 ob5 ob6 VSS rppd w=0.5u l=49.75u b=0
xrob7 ob6 ob7 VSS rppd w=0.5u l=49.75u b=0
xrob8 ob7 pg VSS rppd w=0.5u l=49.75u b=0
xcob v1 pg cap_cmim w=36u l=36u
* pg reaches only gates and xcob's metal5 plate: the diode keeps the antenna ratio legal; it goes to vdd,
* because pg dips under ground in the start-up ramp and a diode to vss there stalls the simulator
xdant pg VDD dpantenna w=0.78u l=0.78u
.ends autora_vref_amp

* everything but the vref buffer
.subckt autora_bias_core IREF VBNA VBNB VBPA VBPB VREF ITIA VDD VSS f pb ob

* reference mirror, l = 1 um for matching, 2.5 ua/um
xm0 IREF IREF VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* 2x: 20 ua into the tia's diode at about vdd - 0.5 v
xmitia ca IREF VSS VSS sg13_lv_nmos w=8u l=1u ng=2
* cascode holds xmitia's vds at xm0's vgs: without it the tia's diode set it, and itia read 8 to 27% high
xmcas ITIA vc ca VSS sg13_lv_nmos w=8u l=0.5u ng=2
xmpb pb IREF VSS VSS sg13_lv_nmos w=4u l=1u ng=1
xmob ob IREF VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* 5 ua sink for the pmos replica
xmrps rp IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* pmos mirror at 0.5 ua/um, l as the tail's
xmpd pb pb VDD VDD sg13_lv_pmos w=20u l=0.35u ng=1
* 10 ua source for the nmos replica
xmrns rn pb VDD VDD sg13_lv_pmos w=20u l=0.35u ng=1
* cascode gate: 10 ua through a unit of xm0 and a half of xmcas, same densities
xmcs vc pb VDD VDD sg13_lv_pmos w=20u l=0.35u ng=1
xmct vc vc cb VSS sg13_lv_nmos w=4u l=0.5u ng=1
xmcb cb cb VSS VSS sg13_lv_nmos w=4u l=1u ng=1

* vref divider, 11 top and 8 bottom units of 9.9 um interleaved: 8/19 = 0.421 vdd from the slow headroom,
* 24 kohm thevenin; unit ends cancel in the ratio
xrt1 VDD t1 VSS rppd w=0.5u l=9.9u b=0
xrt2 t1 t2 VSS rppd w=0.5u l=9.9u b=0
xrt3 t2 t3 VSS rppd w=0.5u l=9.9u b=0
xrt4 t3 t4 VSS rppd w=0.5u l=9.9u b=0
xrt5 t4 t5 VSS rppd w=0.5u l=9.9u b=0
xrt6 t5 t6 VSS rppd w=0.5u l=9.9u b=0
xrt7 t6 t7 VSS rppd w=0.5u l=9.9u b=0
xrt8 t7 t8 VSS rppd w=0.5u l=9.9u b=0
xrt9 t8 t9 VSS rppd w=0.5u l=9.9u b=0
xrt10 t9 t10 VSS rppd w=0.5u l=9.9u b=0
xrt11 t10 f VSS rppd w=0.5u l=9.9u b=0
xrb1 f b1 VSS rppd w=0.5u l=9.9u b=0
xrb2 b1 b2 VSS rppd w=0.5u l=9.9u b=0
xrb3 b2 b3 VSS rppd w=0.5u l=9.9u b=0
xrb4 b3 b4 VSS rppd w=0.5u l=9.9u b=0
xrb5 b4 b5 VSS rppd w=0.5u l=9.9u b=0
xrb6 b5 b6 VSS rppd w=0.5u l=9.9u b=0
xrb7 b6 b7 VSS rppd w=0.5u l=9.9u b=0
xrb8 b7 VSS VSS rppd w=0.5u l=9.9u b=0
xrd1 VSS VSS VSS rppd w=0.5u l=9.9u b=0
xrd2 VSS VSS VSS rppd w=0.5u l=9.9u b=0
* 44 pf: corner near 180 khz, 1.6 nv/rthz left at 2 mhz
xcf1 f VSS cap_cmim w=70u l=70u
xcf2 f VSS cap_cmim w=70u l=70u
xcf3 f VSS cap_cmim w=70u l=70u
xcf4 f VSS cap_cmim w=70u l=70u
xcf5 f VSS cap_cmim w=70u l=70u
xcf6 f VSS cap_cmim w=70u l=70u

* 74 pf decoupling, the output pole dominates; 15 ohm in series adds the zero: 62 deg at fast with the whole load
xresr VREF vesr VSS rppd w=8.7u l=0.5u b=0
xcl1 vesr VSS cap_cmim w=70u l=70u
xcl2 vesr VSS cap_cmim w=70u l=70u
xcl3 vesr VSS cap_cmim w=70u l=70u
xcl4 vesr VSS cap_cmim w=70u l=70u
xcl5 vesr VSS cap_cmim w=70u l=70u
xcl6 vesr VSS cap_cmim w=70u l=70u
xcl7 vesr VSS cap_cmim w=70u l=70u
xcl8 vesr VSS cap_cmim w=70u l=70u
xcl9 vesr VSS cap_cmim w=70u l=70u
xcl10 vesr VSS cap_cmim w=70u l=70u

* switch replicas, l of the quad's switch, source at vref: both at 2 ua/um, the quad's near-threshold point
xmrn rn rn VREF VSS sg13_lv_nmos w=5u l=0.13u ng=1
xmrp rp rp VREF VDD sg13_lv_pmos w=2.5u l=0.13u ng=1
* 10 kohm and 2 pf per output against lo ripple through the quad's gate resistors
xrna rn VBNA VSS rppd w=0.5u l=20u b=0
xrnb rn VBNB VSS rppd w=0.5u l=20u b=0
xrpa rp VBPA VSS rppd w=0.5u l=20u b=0
xrpb rp VBPB VSS rppd w=0.5u l=20u b=0
xcna VBNA VSS cap_cmim w=36u l=36u
xcnb VBNB VSS cap_cmim w=36u l=36u
xcpa VBPA VSS cap_cmim w=36u l=36u
xcpb VBPB VSS cap_cmim w=36u l=36u

* supply decoupling: 29 pf against the bond wire's 1 nh
xcd1 VDD VSS cap_cmim w=70u l=70u
xcd2 VDD VSS cap_cmim w=70u l=70u
xcd3 VDD VSS cap_cmim w=70u l=70u
xcd4 VDD VSS cap_cmim w=70u l=70u
.ends autora_bias_core

* vrefs is the vref buffer's sense input: the top ties it to vref at the load (tia input and centre tap),
* so that the wire from the buffer sits inside its loop, and a bench can break the loop there
.subckt autora_bias IREF VBNA VBNB VBPA VBPB VREF VREFS ITIA VDD VSS
xcore IREF VBNA VBNB VBPA VBPB VREF ITIA VDD VSS f pb ob autora_bias_core
xbuf f VREFS VREF pb ob VDD VSS autora_vref_amp
.ends autora_bias
