autora startup: supply ramp in 1 us with the lo off, then the lo starts from the settled state
.include blocks.inc
.include ports.inc
.param vdd=1.2 ramp=1 lo_amp=0

* the operating point takes the dc values, so they start at 0 too: the ramp begins from a dead circuit
vdd vdd 0 dc {vdd*(1-ramp)} pwl(0 {vdd*(1-ramp)} 1u {vdd})
vddlo vddlo 0 dc {vdd*(1-ramp)} pwl(0 {vdd*(1-ramp)} 1u {vdd})
iref vdd iref dc {10u*(1-ramp)} pwl(0 {10u*(1-ramp)} 1u 10u)

xlo loip loin lo_port amp={lo_amp} delay=5n
xrf rfport rfp rfn vref rf_quiet
xdut rfp rfn loip loin ifout vref iref vdd vddlo 0 autora_top
cload ifout 0 1p

* the lo start time is measure.LO_START; the tia's diode current is measure.ITIA_VECTOR
.control
set num_threads=1
save v(vdd) v(vref) v(ifout) v(xdut.vbna) v(xdut.vbnb) v(xdut.vbpa) v(xdut.vbpb) v(xdut.itia)
save @n.xdut.xtia.xamp.xm8.nsg13_lv_pmos[ids]
tran 1n 10u
write startup.raw

alterparam ramp=0
alterparam lo_amp=0.63246
reset
save v(ifout) v(vref) v(xdut.loa) v(xdut.lob)
save v(xdut.xquad.gna1) v(xdut.xquad.gnb1) v(xdut.xquad.gpa1) v(xdut.xquad.gpb1)
tran 4p 300n 0 4p
set appendwrite
write startup.raw
.endc
.end
