autora model tran: the transistors' own conversion gain at rf_dbm, conv's circuit over 100 ns and one if period

vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
iref vdd iref 10u

xlo loip loin lo_port
xrf rfport rfp rfn vref rf_port dbm={rf_dbm}
xdut rfp rfn loip loin ifout vref iref vdd vddlo 0 autora_top
cload ifout 0 1p

* the agreement row is judged to 1 db: at reltol=1e-3 the gain moves by at most 0.13 db and the compression
* by 0.09 db against reltol=1e-4 (doc/step_study.md)
.option reltol=1e-3 klu

* the operating point holds loa and lob mid-rail, their mean with the lo running: from the latched rest the
* quad's gate bias was still moving after the settle at slow
.ic v(xdut.loa)={vdd/2} v(xdut.lob)={vdd/2}

.control
set num_threads=1
save v(ifout) v(rfport)
tran 20p 600n 0 20p
write model_tran.raw
.endc
.end
