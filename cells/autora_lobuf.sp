.subckt autora_lobuf LOIP LOIN LOA LOB VDD VSS

* no termination: the open balun secondary gives twice the matched swing, about 230 mv a side

* phase a: two ac-coupled self-biased gain stages, p = 2 n for a mid-rail trip point
xcia LOIP ia cap_cmim w=14u l=14u ; 0.29 pf against about 24 ff of gate: 92 % of the input reaches ia
xn1a oa1 ia VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 ; twice the next stage: fanout 0.5 gives the gain at ss, 1.08 v, -20 c
xp1a oa1 ia VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 ; as xn1a
xrfa oa1 ia VSS rppd w=0.5u l=40u b=0 ; 20 kohm: sets ia at the trip point, corner far below 2.44 ghz
xcja oa1 ja cap_cmim w=10u l=10u ; 0.15 pf against about 13 ff of gate
xn2a oa2 ja VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; second gain stage, fanout 1.5 into the taper
xp2a oa2 ja VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ; as xn2a
xrga oa2 ja VSS rppd w=0.5u l=40u b=0 ; as xrfa

* phase a: taper to the quad, fanout about 2.3 into 0.15 pf
xn3a oa3 oa2 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 ; predriver, fanout 2.3
xp3a oa3 oa2 VDD VDD sg13_lv_pmos w=9u l=0.13u ng=3 ; as xn3a
xn4a LOA oa3 VSS VSS sg13_lv_nmos w=10.5u l=0.13u ng=7 ; driver: 10.5 um keeps tt at 2.2 mw, under the 2.3 mw cap
xp4a LOA oa3 VDD VDD sg13_lv_pmos w=21u l=0.13u ng=7 ; as xn4a

* phase b: the same from the other side
xcib LOIN ib cap_cmim w=14u l=14u ; as xcia
xn1b ob1 ib VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 ; as xn1a
xp1b ob1 ib VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 ; as xn1a
xrfb ob1 ib VSS rppd w=0.5u l=40u b=0 ; as xrfa
xcjb ob1 jb cap_cmim w=10u l=10u ; as xcja
xn2b ob2 jb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; as xn2a
xp2b ob2 jb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ; as xn2a
xrgb ob2 jb VSS rppd w=0.5u l=40u b=0 ; as xrfa
xn3b ob3 ob2 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 ; as xn3a
xp3b ob3 ob2 VDD VDD sg13_lv_pmos w=9u l=0.13u ng=3 ; as xn3a
xn4b LOB ob3 VSS VSS sg13_lv_nmos w=10.5u l=0.13u ng=7 ; as xn4a
xp4b LOB ob3 VDD VDD sg13_lv_pmos w=21u l=0.13u ng=7 ; as xn4a

* estimated wire loads: about 100 um from each lo pad
cw_loip LOIP VSS 15f
cw_loin LOIN VSS 15f
.ends autora_lobuf
