* autora_top: the downconverter as wired; not a signoff leaf, the benches include it
* the lo buffer has its own supply pin so that its switching stays off the analog rail

.subckt autora_top RFP RFN LOIP LOIN IFOUT VREF IREF VDD VDDLO VSS
xlobuf LOIP LOIN loa lob VDDLO VSS autora_lobuf
xquad RFP RFN if loa lob vbna vbnb vbpa vbpb VDD VSS autora_quad
xbias IREF vbna vbnb vbpa vbpb VREF itia VDD VSS autora_bias
xtia if VREF IFOUT itia VDD VSS autora_tia
.ends autora_top
