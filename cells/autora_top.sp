* autora_top: the downconverter as wired; not a signoff leaf, the benches include it
* the lo buffer has its own supply pin so that its switching stays off the analog rail; its class a front
* takes the analog rail, away from the drivers' current

.subckt autora_top RFP RFN LOIP LOIN IFOUT VREF IREF VDD VDDLO VSS
xlobuf LOIP LOIN loa lob VDDLO VDD VSS autora_lobuf
* 50 % mode: the a legs' nmos and the b legs' pmos on loa, the other two gate groups on lob
xquad RFP RFN if loa lob lob loa vbna vbnb vbpa vbpb VDD VSS autora_quad
xtune RFP RFN VSS autora_rftune
* the vref buffer senses vref here, at the load; the tia's feedback closes at the ifout pin
xbias IREF vbna vbnb vbpa vbpb VREF VREF itia VDD VSS autora_bias
xtia if VREF IFOUT IFOUT itia VDD VSS autora_tia

* wires between the blocks, to the substrate, from layout/floorplan.py's placement of the drawn blocks
cw_loa loa VSS 7.7f
cw_lob lob VSS 7.7f
cw_if if VSS 0.7f
cw_vbna vbna VSS 19.3f
cw_vbnb vbnb VSS 8.7f
cw_vbpa vbpa VSS 10.6f
cw_vbpb vbpb VSS 14.9f
cw_itia itia VSS 16.0f
cw_vref VREF VSS 22.6f
cw_ifout IFOUT VSS 7.7f
cw_rfp RFP VSS 11.4f
cw_rfn RFN VSS 12.2f
.ends autora_top
