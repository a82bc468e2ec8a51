.subckt autora_lobuf LOIP LOIN LOA LOB VDD VSS

* balun secondary termination, 50 ohm differential
xrt LOIP LOIN VSS rppd w=10u l=1.6u b=0

* phase a: two ac-coupled self-biased gain stages, p = 2 n for a mid-rail trip point
xcia LOIP ia cap_cmim w=14u l=14u
xn1a oa1 ia VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
xp1a oa1 ia VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
* 20 kohm feedback: input corner near 100 mhz with the 0.3 pf coupling cap
xrfa oa1 ia VSS rppd w=0.5u l=40u b=0
xcja oa1 ja cap_cmim w=10u l=10u
xn2a oa2 ja VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
xp2a oa2 ja VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
xrga oa2 ja VSS rppd w=0.5u l=40u b=0

* phase a: taper to the quad, fanout about 2.3 into 0.15 pf
xn3a oa3 oa2 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=3
xp3a oa3 oa2 VDD VDD sg13_lv_pmos w=9u l=0.13u ng=3
xn4a LOA oa3 VSS VSS sg13_lv_nmos w=10.5u l=0.13u ng=7
xp4a LOA oa3 VDD VDD sg13_lv_pmos w=21u l=0.13u ng=7

* phase b: the same from the other side
xcib LOIN ib cap_cmim w=14u l=14u
xn1b ob1 ib VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
xp1b ob1 ib VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
xrfb ob1 ib VSS rppd w=0.5u l=40u b=0
xcjb ob1 jb cap_cmim w=10u l=10u
xn2b ob2 jb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
xp2b ob2 jb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
xrgb ob2 jb VSS rppd w=0.5u l=40u b=0
xn3b ob3 ob2 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=3
xp3b ob3 ob2 VDD VDD sg13_lv_pmos w=9u l=0.13u ng=3
xn4b LOB ob3 VSS VSS sg13_lv_nmos w=10.5u l=0.13u ng=7
xp4b LOB ob3 VDD VDD sg13_lv_pmos w=21u l=0.13u ng=7
.ends autora_lobuf
