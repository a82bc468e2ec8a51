* the op-amp alone, so that a loop-gain bench can break its output
.subckt autora_tia_amp INN INP OUT ITIA VDD VSS
xm8 ITIA ITIA VDD VDD sg13_lv_pmos w=28u l=0.5u ng=2 $ diode for the 20 uA sunk at itia: 2 unit fingers of 14 um, gm/id 16
xm5 TAIL ITIA VDD VDD sg13_lv_pmos w=1400u l=0.5u ng=100 $ tail 50x (about 1 mA): en 2.5 nv/rthz keeps the 1:3 balun's nf near 9.5 db, and the chip under 6 mw
xm1 D1 INN TAIL TAIL sg13_lv_pmos w=2400u l=0.5u ng=120 $ - input, own n-well at the source: gm/id 20.5, gm 15 ms for en; wl 1200 um2 for offset and flicker
xm2 X INP TAIL TAIL sg13_lv_pmos w=2400u l=0.5u ng=120 $ + input, matched to xm1
xm3c D1 VBC S3 VSS sg13_lv_nmos w=200u l=1u ng=20 $ cascode of the diode side, same as xm3 so both mirror halves see one vds
xm4c X VBC S4 VSS sg13_lv_nmos w=200u l=1u ng=20 $ cascode lifts the first-stage gain to ~80 against the 1 kohm load on the output
xm3 S3 D1 VSS VSS sg13_lv_nmos w=200u l=1u ng=20 $ mirror: gm/id 11.5 keeps its noise below the pair's; l=1 for flicker and matching
xm4 S4 D1 VSS VSS sg13_lv_nmos w=200u l=1u ng=20 $ mirror output, matched to xm3
xm10 VBC ITIA VDD VDD sg13_lv_pmos w=28u l=0.5u ng=2 $ 20 uA for the cascode bias
xrb VBC D9 VSS rppd w=1u l=28u b=0 $ 7.3 kohm: cascode gate 0.146 v above the mirror vgs
xm9 D9 D9 VSS VSS sg13_lv_nmos w=5.5u l=1u ng=1 $ replica of xm3 at the same current density
xm6 OUT X VSS VSS sg13_lv_nmos w=108u l=0.5u ng=9 $ output driver at 540 uA; scaled with the mirror current so its vgs stays 35 mv above the mirror's
xm7 OUT ITIA VDD VDD sg13_lv_pmos w=756u l=0.5u ng=54 $ output source 27x: 540 uA covers the 270 uA peak into rf and cf
xrz X CZ VSS rppd w=4u l=6.3u b=0 $ ~410 ohm nulling resistor: lhp zero near 50 mhz, tuned for pm at fast and slow
xcc1 CZ OUT cap_cmim w=66u l=66u $ miller cap, half of 13 pf: gbw ~190 mhz
xcc2 CZ OUT cap_cmim w=66u l=66u $ miller cap, second half
.ends autora_tia_amp

.subckt autora_tia_fb IF OUT VSS
xrf OUT IF VSS rppd w=2u l=6.7u b=0 $ rf 0.9 kohm at typ: 17.4 db conversion gain with the 1:3 balun, its 3 nh primary and the tuned rf nodes (window 12 to 18 db)
xcf IF OUT cap_cmim w=51.6u l=51.6u $ cf 4 pf: rf-cf corner 40 mhz, phase lead in the lo-stopped loop
xcif IF VSS cap_cmim w=51.6u l=51.6u $ 4 pf to vss, with ~4 pf from the pair's gates sinks the rf and lo currents at if
.ends autora_tia_fb

* iffb is the far end of rf and cf, brought out so that the top closes the feedback at the ifout pin
* (the output wire then sits inside the loop) and a bench can break the loop there
.subckt autora_tia IF VREF IFOUT IFFB ITIA VDD VSS
xamp IF VREF IFOUT ITIA VDD VSS autora_tia_amp
xfb IF IFFB VSS autora_tia_fb
.ends autora_tia
