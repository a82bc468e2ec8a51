.subckt autora_lobuf LOIP LOIN LOA LOB VDD VDDA VSS

* no termination: the open balun secondary gives twice the matched swing, about 230 mv a side
* coupling caps: top plate on the gate side, away from the substrate
* the first two stages of each phase are class a with split gates: each pmos gate sits at a replica's
* bias through 20 kohm, so the stage current follows a resistor and not the trip point, and the nmos takes
* its own gate from the output. at ss, 1.08 v, -20 c a self-biased inverter sits at vgs = vdd/2, near vth,
* and gains about 1.3 at 2.44 ghz; these stages sit near vgs = 0.65 v and gain about 2
* the class a front and its replicas run from vdda, the analog rail: on vddi each pmos gate was held to the
* quiet input (or oa1) by its coupling cap while its source rode the rail, so oa1 followed vddi with a gain
* near 1.5; the chain is non-inverting in common mode, and with no lo it oscillated near 2.1 ghz through the
* drivers' current in vddi at fast
* an even count of dc-coupled stages after the self-biased one: each stage's rise and fall delays
* differ at slow, and an odd count leaves that skew in the lo's duty cycle

* phase a: pmos bias, one replica a phase so that the chains stay mirror images
xpra vbpa vbpa VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1 ; half of each class a pmos
xrra vbpa VSS VSS rppd w=0.5u l=27.5u b=0 ; 14.5 kohm: about 27 ua at slow, 40 ua at tt, 50 ua at fast, within the 3 mw at tt

* phase a: two class a gain stages
xcn1a na1 LOIP cap_cmim w=10u l=10u ; 0.15 pf against about 15 ff of gate and its miller part
xcp1a pa1 LOIP cap_cmim w=10u l=10u ; as xcn1a
xn1a oa1 na1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; 20 ua/um at slow, ft about 20 ghz against 9 at vdd/2
xp1a oa1 pa1 VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=2 ; twice the replica's width: 50 ua at slow, 90 ua at tt
xrf1a oa1 fa1 VSS rppd w=0.5u l=20u b=0 ; 20 kohm in two folded halves: the output sets the nmos gate,
xrg1a fa1 na1 VSS rppd w=0.5u l=20u b=0 ; which takes the pmos current
xrb1a pa1 vbpa VSS rppd w=0.5u l=40u b=0 ; 20 kohm from the replica
* na1 reaches only a gate and xcn1a's top plate: the diode keeps its antenna ratio legal. it sits in the
* pmos's well, since one to the substrate stalled the supply ramp in simulation
xdn1a na1 VDDA dpantenna w=0.78u l=0.78u
xcn2a na2 oa1 cap_cmim w=10u l=10u ; as xcn1a
xcp2a pa2 oa1 cap_cmim w=10u l=10u ; as xcn1a
xn2a oa2 na2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; as xn1a
xp2a oa2 pa2 VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=2 ; as xp1a
xrf2a oa2 fa2 VSS rppd w=0.5u l=20u b=0 ; as xrf1a
xrg2a fa2 na2 VSS rppd w=0.5u l=20u b=0 ; as xrg1a
xrb2a pa2 vbpa VSS rppd w=0.5u l=40u b=0 ; as xrb1a
xdn2a na2 VDDA dpantenna w=0.78u l=0.78u ; as xdn1a

* phase a: a self-biased inverter centres the swing on the trip point of the dc-coupled taper
xcj3a ja3 oa2 cap_cmim w=10u l=10u ; as xcn1a
xn3a oa3 ja3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
xp3a oa3 ja3 vddi vddi sg13_lv_pmos w=6u l=0.13u ng=2 ; p = 2 n in every stage from here, so loa sits mid-rail at rest
xrf3a oa3 fa3 VSS rppd w=0.5u l=20u b=0 ; 20 kohm in two halves: sets ja3 at the trip point, corner far
xrg3a fa3 ja3 VSS rppd w=0.5u l=20u b=0 ; below 2.44 ghz

* phase a: predriver and driver
xn4a oa4 oa3 VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=5 ; fanout 1.6: the driver's edges hold the 0 dbm gain at slow
xp4a oa4 oa3 vddi vddi sg13_lv_pmos w=15u l=0.13u ng=5
xn5a LOA oa4 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=8 ; driver for 0.15 pf of gates and 20 ff of wire: 40 ps edges at tt
xp5a LOA oa4 vddi vddi sg13_lv_pmos w=24u l=0.13u ng=8

* phase a: half of a latch between the predrivers' outputs. with no lo the chain has no rest state of its
* own: it sat mid-rail with a gain in the thousands, and the drivers' current through the supply resistor
* closed a loop that oscillated at about 340 mhz. the latch holds the phases at opposite rails instead, and
* the lo overrides it, since each predriver is ten times stronger. phase b's pmos is twice phase a's: with
* matched halves the phases sat at the symmetric point at ss, -20 c, where the latch's loop gain is near one,
* and still swung 77 mv 50 ns after the supply step
xlna ob4 oa4 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
xlpa ob4 oa4 vddi vddi sg13_lv_pmos w=1.5u l=0.13u ng=1

* phase b: the same from loin
xprb vbpb vbpb VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1 ; as xpra
xrrb vbpb VSS VSS rppd w=0.5u l=27.5u b=0 ; as xrra
xcn1b nb1 LOIN cap_cmim w=10u l=10u ; as xcn1a
xcp1b pb1 LOIN cap_cmim w=10u l=10u ; as xcn1a
xn1b ob1 nb1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; as xn1a
xp1b ob1 pb1 VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=2 ; as xp1a
xrf1b ob1 fb1 VSS rppd w=0.5u l=20u b=0 ; as xrf1a
xrg1b fb1 nb1 VSS rppd w=0.5u l=20u b=0 ; as xrg1a
xrb1b pb1 vbpb VSS rppd w=0.5u l=40u b=0 ; as xrb1a
xdn1b nb1 VDDA dpantenna w=0.78u l=0.78u ; as xdn1a
xcn2b nb2 ob1 cap_cmim w=10u l=10u ; as xcn1a
xcp2b pb2 ob1 cap_cmim w=10u l=10u ; as xcn1a
xn2b ob2 nb2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; as xn1a
xp2b ob2 pb2 VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=2 ; as xp1a
xrf2b ob2 fb2 VSS rppd w=0.5u l=20u b=0 ; as xrf1a
xrg2b fb2 nb2 VSS rppd w=0.5u l=20u b=0 ; as xrg1a
xrb2b pb2 vbpb VSS rppd w=0.5u l=40u b=0 ; as xrb1a
xdn2b nb2 VDDA dpantenna w=0.78u l=0.78u ; as xdn1a
xcj3b jb3 ob2 cap_cmim w=10u l=10u ; as xcn1a
xn3b ob3 jb3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; as xn3a
xp3b ob3 jb3 vddi vddi sg13_lv_pmos w=6u l=0.13u ng=2 ; as xp3a
xrf3b ob3 fb3 VSS rppd w=0.5u l=20u b=0 ; as xrf3a
xrg3b fb3 jb3 VSS rppd w=0.5u l=20u b=0 ; as xrg3a
xn4b ob4 ob3 VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=5 ; as xn4a
xp4b ob4 ob3 vddi vddi sg13_lv_pmos w=15u l=0.13u ng=5 ; as xp4a
xn5b LOB ob4 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=8 ; as xn5a
xp5b LOB ob4 vddi vddi sg13_lv_pmos w=24u l=0.13u ng=8 ; as xp5a
xlnb oa4 ob4 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 ; as xlna
xlpb oa4 ob4 vddi vddi sg13_lv_pmos w=3u l=0.13u ng=2 ; twice xlpa

* supply decoupling between the phases, fed through a series resistor: the bond wire's 1 nh with
* the plates rings near 1.6 ghz, and at slow with a weak lo the chains' supply current falls as vdd
* rises, so without the resistor the pair oscillates there (220 mv peak to peak at -3 dbm)
xrs VDD vddi VSS rppd w=40u l=0.6u b=0 ; 5.6 ohm: q under 2 with the wire, 10 mv drop at slow
xcda VSS vddi cap_cmim w=56u l=52u ; 4.4 pf; the kit allows 5625 um2 a mim
xcdb VSS vddi cap_cmim w=56u l=52u ; as xcda
.ends autora_lobuf
