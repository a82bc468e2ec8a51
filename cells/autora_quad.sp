* four lo ports, one for each gate group, so that the 50 % top and a 25 % top use the same cell:
* lona drives the a legs' nmos, lopa their pmos, lonb and lopb the b legs'; the 50 % top ties lona
* with lopb to its loa and lonb with lopa to its lob
.subckt autora_quad RFP RFN IF LONA LOPA LONB LOPB VBNA VBNB VBPA VBPB VDD VSS
* a legs: rfp to if while loa is high; each leg nmos and pmos in series, n-first and p-first
xna1 RFP gna1 ma1 VSS sg13_lv_nmos w=15.2u l=0.13u ng=8 ; l min: least r per gate charge; widest wn in 0.15 pf a phase
xpa1 ma1 gpa1 IF VDD sg13_lv_pmos w=30.4u l=0.13u ng=16 ; wp = 2 wn against the weaker holes; same finger width
xpa2 RFP gpa2 ma2 VDD sg13_lv_pmos w=30.4u l=0.13u ng=16 ; p-first leg: its charge injection opposes the n-first one
xna2 ma2 gna2 IF VSS sg13_lv_nmos w=15.2u l=0.13u ng=8 ; as xna1
* b legs: rfn to if while lob is high
xnb1 RFN gnb1 mb1 VSS sg13_lv_nmos w=15.2u l=0.13u ng=8 ; as xna1
xpb1 mb1 gpb1 IF VDD sg13_lv_pmos w=30.4u l=0.13u ng=16 ; as xpa1
xpb2 RFN gpb2 mb2 VDD sg13_lv_pmos w=30.4u l=0.13u ng=16 ; as xpa2
xnb2 mb2 gnb2 IF VSS sg13_lv_nmos w=15.2u l=0.13u ng=8 ; as xna1
* gate coupling, top plate on the gate: cc = 11.5 (cg + cpar) for a gate swing of 0.92 of the lo
xcna1 gna1 LONA cap_cmim w=14.7u l=14.7u ; 325 ff against 24 ff of nmos gate
xcna2 gna2 LONA cap_cmim w=14.7u l=14.7u ; as xcna1
xcpb1 gpb1 LOPB cap_cmim w=18.39u l=18.39u ; 510 ff against 42 ff of pmos gate
xcpb2 gpb2 LOPB cap_cmim w=18.39u l=18.39u ; as xcpb1
xcnb1 gnb1 LONB cap_cmim w=14.7u l=14.7u ; as xcna1
xcnb2 gnb2 LONB cap_cmim w=14.7u l=14.7u ; as xcna1
xcpa1 gpa1 LOPA cap_cmim w=18.39u l=18.39u ; as xcpb1
xcpa2 gpa2 LOPA cap_cmim w=18.39u l=18.39u ; as xcpb1
* gate bias from each phase's port, no junction on a gate node (it swings 0.5 v past the rails)
xrna1 gna1 VBNA VSS rppd w=0.5u l=64.1u b=0 ; 33 kohm: r (cc + cg) = 10 ns, 16 mhz high-pass, settled in 50 ns
xrna2 gna2 VBNA VSS rppd w=0.5u l=64.1u b=0 ; as xrna1
xrpa1 gpa1 VBPA VSS rppd w=0.5u l=37.5u b=0 ; 19 kohm: the same 10 ns with the pmos caps
xrpa2 gpa2 VBPA VSS rppd w=0.5u l=37.5u b=0 ; as xrpa1
xrnb1 gnb1 VBNB VSS rppd w=0.5u l=64.1u b=0 ; as xrna1
xrnb2 gnb2 VBNB VSS rppd w=0.5u l=64.1u b=0 ; as xrna1
xrpb1 gpb1 VBPB VSS rppd w=0.5u l=37.5u b=0 ; as xrpa1
xrpb2 gpb2 VBPB VSS rppd w=0.5u l=37.5u b=0 ; as xrpa1
* neutralisers: rfp takes more lo from its pmos gates than from its nmos gates; each follows the nmos drive of its legs
xkp RFP LONA cap_cmim w=1.8u l=1.8u ; 5.2 ff, sized on the extracted quad: lo at rf near zero at tt and centred between slow and fast
xkn RFN LONB cap_cmim w=1.8u l=1.8u ; as xkp, the other phase
.ends autora_quad
