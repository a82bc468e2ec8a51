* The cells of bench lo_only
* autora_quad, extracted by the project
* autora_quad
.subckt autora_quad RFP RFN IF LOA LOB VBNA VBNB VBPA VBPB VDD VSS
.ends
* autora_tia
