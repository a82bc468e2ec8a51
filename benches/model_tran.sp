autora model tran: the transistors' own conversion gain at rf_dbm, conv's circuit over 100 ns and one if period

vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
iref vdd iref 10u

xlo loip loin lo_port
xrf rfport rfp rfn vref rf_port dbm={rf_dbm}
xdut rfp rfn loip loin ifout vref iref vdd vddlo 0 autora_top
cload ifout 0 1p

* three times the header's reltol: the gain and the compression stay within 0.05 db of reltol=1e-4 at every
* corner, while reltol=1e-3 moved the gain by 0.13 db at fast (doc/step_study.md)
.option reltol=3e-4 klu

.control
set num_threads=1
save v(ifout) v(rfport)
tran 20p 600n 0 20p
write model_tran.raw
.endc
.end
