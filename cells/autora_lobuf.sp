.subckt autora_lobuf LOIP LOIN LOA LOB VDD VSS

* no termination: the open balun secondary gives twice the matched swing, about 230 mv a side
* coupling caps: top plate on the gate side, away from the substrate
* an even count of dc-coupled stages after the last self-biased one: each stage's rise and fall
* delays differ at slow, and an odd count leaves that skew in the lo's duty cycle

* phase a: two ac-coupled self-biased gain stages, p = 2 n for a mid-rail trip point
xcia ia LOIP cap_cmim w=14u l=14u ; 0.29 pf against about 30 ff of gate: 90 % of the input reaches ia
xn1a oa1 ia VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=5 ; fanout 0.6: the gain at ss, 1.08 v, -20 c, with the wiring's 10 ff
xp1a oa1 ia vddi vddi sg13_lv_pmos w=15u l=0.13u ng=5 ; as xn1a
xrfa oa1 ia VSS rppd w=0.5u l=40u b=0 ; 20 kohm: sets ia at the trip point, corner far below 2.44 ghz
xcja ja oa1 cap_cmim w=10u l=10u ; 0.15 pf against about 13 ff of gate
xn2a oa2 ja VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 ; fanout 1
xp2a oa2 ja vddi vddi sg13_lv_pmos w=9u l=0.13u ng=3 ; as xn2a
xrga oa2 ja VSS rppd w=0.5u l=40u b=0 ; as xrfa

* phase a: two more gain stages at the same trip point square a -3 dbm lo at slow, then the taper
xn3a oa3 oa2 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 ; fanout 1.3
xp3a oa3 oa2 vddi vddi sg13_lv_pmos w=9u l=0.13u ng=3 ; as xn3a
xn4a oa4 oa3 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 ; fanout 1.25
xp4a oa4 oa3 vddi vddi sg13_lv_pmos w=12u l=0.13u ng=4 ; as xn4a
xn5a oa5 oa4 VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=5 ; predriver, fanout 1.6
xp5a oa5 oa4 vddi vddi sg13_lv_pmos w=15u l=0.13u ng=5 ; as xn5a
xn6a LOA oa5 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=8 ; driver for 0.15 pf of gates and 20 ff of wire: today's edges
xp6a LOA oa5 vddi vddi sg13_lv_pmos w=24u l=0.13u ng=8 ; p = 2 n in every dc-coupled stage, so loa sits mid-rail at rest

* phase b: the same from loin
xcib ib LOIN cap_cmim w=14u l=14u ; as xcia
xn1b ob1 ib VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=5 ; as xn1a
xp1b ob1 ib vddi vddi sg13_lv_pmos w=15u l=0.13u ng=5 ; as xp1a
xrfb ob1 ib VSS rppd w=0.5u l=40u b=0 ; as xrfa
xcjb jb ob1 cap_cmim w=10u l=10u ; as xcja
xn2b ob2 jb VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 ; as xn2a
xp2b ob2 jb vddi vddi sg13_lv_pmos w=9u l=0.13u ng=3 ; as xp2a
xrgb ob2 jb VSS rppd w=0.5u l=40u b=0 ; as xrga
xn3b ob3 ob2 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 ; as xn3a
xp3b ob3 ob2 vddi vddi sg13_lv_pmos w=9u l=0.13u ng=3 ; as xp3a
xn4b ob4 ob3 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 ; as xn4a
xp4b ob4 ob3 vddi vddi sg13_lv_pmos w=12u l=0.13u ng=4 ; as xp4a
xn5b ob5 ob4 VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=5 ; as xn5a
xp5b ob5 ob4 vddi vddi sg13_lv_pmos w=15u l=0.13u ng=5 ; as xp5a
xn6b LOB ob5 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=8 ; as xn6a
xp6b LOB ob5 vddi vddi sg13_lv_pmos w=24u l=0.13u ng=8 ; as xp6a

* supply decoupling between the phases, fed through a series resistor: the bond wire's 1 nh with
* the plates rings near 1.6 ghz, and at slow with a weak lo the chains' supply current falls as vdd
* rises, so without the resistor the pair oscillates there (220 mv peak to peak at -3 dbm)
xrs VDD vddi VSS rppd w=40u l=0.6u b=0 ; 5.6 ohm: q under 2 with the wire, 10 mv drop at slow
xcda VSS vddi cap_cmim w=54u l=54u ; 4.4 pf; the kit allows 5625 um2 a mim
xcdb VSS vddi cap_cmim w=54u l=54u ; as xcda
.ends autora_lobuf
