autora lo_only: lo running, rf port terminated; lo at the rf port and the if offset
.include blocks.inc
.include ports.inc
.param vdd=1.2

vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
iref vdd iref 10u

xlo loip loin lo_port
xrf rfport rfp rfn vref rf_quiet
xdut rfp rfn loip loin ifout vref iref vdd vddlo 0 autora_top
cload ifout 0 1p

* 108 ns to settle, then two windows of 100 lo periods; loa and lob prove that the quad switches.
* the 6 ps cap holds the small lo residue at the rf port, and with it the newton tolerance can be loose
.option reltol=1e-3 klu
* the operating point holds loa and lob mid-rail, their mean with the lo running: from the latched rest the
* quad's gate bias was still moving after the settle at slow
.ic v(xdut.loa)={vdd/2} v(xdut.lob)={vdd/2}

.control
set num_threads=1
save v(ifout) v(vref) v(rfport) v(xdut.loa) v(xdut.lob)
tran 6p 190n 0 6p
write lo_only.raw
.endc
.end
