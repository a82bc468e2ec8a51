autora comp: -40 dbm then -20 dbm in one run; gain change and vref ripple
.include blocks.inc
.include ports.inc
.param vdd=1.2

vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
iref vdd iref 10u

xlo loip loin lo_port
xrf rfport rfp rfn vref rf_step step=1.40008e-6
xdut rfp rfn loip loin ifout vref iref vdd vddlo 0 autora_top
cload ifout 0 1p

* the step time is measure.COMP_STEP: 3419 rf periods
.control
set num_threads=1
save v(ifout) v(vref) v(rfport)
* 100 ns to settle after the step, then 2.2 if periods; 20 ps cap as in conv
tran 20p 2.6u 0 20p
write comp.raw
.endc
.end
