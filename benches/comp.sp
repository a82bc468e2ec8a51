autora comp: -40 dbm then -20 dbm in one run; gain change and vref ripple
.include blocks.inc
.include ports.inc
.param vdd=1.2
.option klu

vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
iref vdd iref 10u

xlo loip loin lo_port
xrf rfport rfp rfn vref rf_step step=599.918n
xdut rfp rfn loip loin ifout vref iref vdd vddlo 0 autora_top
cload ifout 0 1p

* the operating point holds loa and lob mid-rail, their mean with the lo running: from the latched rest the
* quad's gate bias was still moving after the settle at slow
.ic v(xdut.loa)={vdd/2} v(xdut.lob)={vdd/2}

* the step time is measure.COMP_STEP: 1465 rf periods
.control
set num_threads=1
save v(ifout) v(vref) v(rfport)
* 100 ns to settle, one if period at -40 dbm, the step, then the same at -20 dbm; 20 ps cap as in conv
tran 20p 1.2u 0 20p
write comp.raw
.endc
.end
