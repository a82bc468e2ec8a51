autora conv: whole circuit, 0 dbm lo at 2.440 ghz, -40 dbm rf at 2.442 ghz, 1 pf on ifout
.include blocks.inc
.include ports.inc
.param vdd=1.2 lo_dbm=0
.option klu

vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
iref vdd iref 10u

xlo loip loin lo_port amp={sqrt(8*50*1e-3*10**(lo_dbm/10))}
xrf rfport rfp rfn vref rf_port dbm=-40
xdut rfp rfn loip loin ifout vref iref vdd vddlo 0 autora_top
cload ifout 0 1p

* the operating point holds loa and lob mid-rail, their mean with the lo running: from the latched rest the
* quad's gate bias was still moving after the settle at slow
.ic v(xdut.loa)={vdd/2} v(xdut.lob)={vdd/2}

* 100 ns to settle, then one if period for the fit
.control
set num_threads=1
save v(ifout) v(vref) v(rfport) i(vdd) i(vddlo)
* the truncation error keeps the step under 14 ps, so the 20 ps cap only guards it (doc/step_study.md)
tran 20p 600n 0 20p
write conv.raw
.endc
.end
