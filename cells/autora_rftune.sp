* rf input tuning, placed by the top at the rf pins and sized for its mode: in the 50 % top one quad loads
* the balun, and with the legs and wiring the 1:3 balun's half-winding then reads about 170 ohm, nearly real
.subckt autora_rftune RFP RFN VSS
xtp RFP VSS cap_cmim w=14u l=14u ; 0.3 pf cancels the half-winding's leakage reactance, about +1.3 db of signal current
xtn RFN VSS cap_cmim w=14u l=14u ; as xtp
.ends autora_rftune
