autora conv: whole circuit, 0 dbm lo at 2.440 ghz, -40 dbm rf at 2.442 ghz, 1 pf on ifout
.include blocks.inc
.include ports.inc
.param vdd=1.2

vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
iref vdd iref 10u

xlo loip loin lo_port
xrf rfport rfp rfn vref rf_port dbm=-40
xdut rfp rfn loip loin ifout vref iref vdd vddlo 0 autora_top
cload ifout 0 1p

* 300 ns to settle, then 2.2 if periods for the fit
.control
set num_threads=1
save v(ifout) v(vref) v(rfport) i(vdd) i(vddlo)
tran 4p 1.4u 0 4p
write conv.raw
.endc
.end
