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
* 40 kohm sets the first-stage gain (zout at dc) against the phase margin
xrld v1 d VSS rppd w=0.5u l=78u b=0

* push-pull output, 150-200 ua quiescent, l = 0.13 um for speed
xmn OUT v1 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
* 15x the ob diode; gate ac-coupled from v1 so both halves drive above 400 khz
xmp OUT pg VDD VDD sg13_lv_pmos w=30u l=0.13u ng=6
xmob2 OB OB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xrob OB pg VSS rppd w=0.5u l=400u b=0
xcob v1 pg cap_cmim w=36u l=36u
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

* vref divider, 0.42 vdd from the slow headroom, 20 kohm thevenin
xrt VDD f VSS rppd w=0.5u l=112u b=0
xrb f VSS VSS rppd w=0.5u l=81u b=0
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

* estimated wire load: vref runs about 200 um to the tia input and the balun's centre tap
cw_vref VREF VSS 30f
.ends autora_bias_core

.subckt autora_bias IREF VBNA VBNB VBPA VBPB VREF ITIA VDD VSS
xcore IREF VBNA VBNB VBPA VBPB VREF ITIA VDD VSS f pb ob autora_bias_core
xbuf f VREF VREF pb ob VDD VSS autora_vref_amp
.ends autora_bias
