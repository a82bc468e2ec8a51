autora startup: supply ramp in 1 us with the lo off, then the lo starts from the settled state
.include blocks.inc
.include ports.inc
.param vdd=1.2 ramp=1 lo_amp=0
.option klu

* the operating point takes the dc values, so they start at 0 too: the ramp begins from a dead circuit
vdd vdd 0 dc {vdd*(1-ramp)} pwl(0 {vdd*(1-ramp)} 1u {vdd})
vddlo vddlo 0 dc {vdd*(1-ramp)} pwl(0 {vdd*(1-ramp)} 1u {vdd})
iref vdd iref dc {10u*(1-ramp)} pwl(0 {10u*(1-ramp)} 1u 10u)

xlo loip loin lo_port amp={lo_amp} delay=5n
xrf rfport rfp rfn vref rf_quiet
xdut rfp rfn loip loin ifout vref iref vdd vddlo 0 autora_top
cload ifout 0 1p

* the tia's bias diode (its xm8) has no device probe once the tia is extracted, so its current is read from
* its gate level against replicas of it at known currents (measure.ITIA_REPLICAS); they start once the
* supply is up, so that none is pulled under ground during the ramp
xr14 itia_14u itia_14u vdd vdd sg13_lv_pmos w=28u l=0.5u ng=2
ir14 itia_14u 0 dc 0 pwl(0 0 1u 0 1.5u 14u)
xr17 itia_17u itia_17u vdd vdd sg13_lv_pmos w=28u l=0.5u ng=2
ir17 itia_17u 0 dc 0 pwl(0 0 1u 0 1.5u 17u)
xr20 itia_20u itia_20u vdd vdd sg13_lv_pmos w=28u l=0.5u ng=2
ir20 itia_20u 0 dc 0 pwl(0 0 1u 0 1.5u 20u)
xr23 itia_23u itia_23u vdd vdd sg13_lv_pmos w=28u l=0.5u ng=2
ir23 itia_23u 0 dc 0 pwl(0 0 1u 0 1.5u 23u)
xr26 itia_26u itia_26u vdd vdd sg13_lv_pmos w=28u l=0.5u ng=2
ir26 itia_26u 0 dc 0 pwl(0 0 1u 0 1.5u 26u)

* the lo start time is measure.LO_START
.control
set num_threads=1
save v(vdd) v(vref) v(ifout) v(xdut.vbna) v(xdut.vbnb) v(xdut.vbpa) v(xdut.vbpb) v(xdut.itia)
save v(itia_14u) v(itia_17u) v(itia_20u) v(itia_23u) v(itia_26u)
* the ramp's settling is read to 1 %, which a loose newton tolerance holds; the lo start's gate levels settle
* into a 1 mv band near 0 v and take a tighter one
option reltol=1e-3
tran 1n 10u
write startup.raw

alterparam ramp=0
alterparam lo_amp=0.63246
reset
option reltol=3e-4
save v(ifout) v(vref) v(xdut.loa) v(xdut.lob)
save v(xdut.xquad.gna1) v(xdut.xquad.gnb1) v(xdut.xquad.gpa1) v(xdut.xquad.gpb1)
tran 20p 300n 0 20p
set appendwrite
write startup.raw
.endc
.end
