autora model tran: the transistors' own conversion gain at rf_dbm, conv's circuit over 150 ns and one if period

vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
iref vdd iref 10u

xlo loip loin lo_port
xrf rfport rfp rfn vref rf_port dbm={rf_dbm}
xdut rfp rfn loip loin ifout vref iref vdd vddlo 0 autora_top
cload ifout 0 1p

.control
set num_threads=1
save v(ifout) v(rfport)
tran 20p 650n 0 20p
write model_tran.raw
.endc
.end
