autora ifbw: the switching circuit's if response, rf tones at 2.442 and 2.450 ghz (2 and 10 mhz of if) in one run
.include blocks.inc
.include ports.inc
.param vdd=1.2
* the bandwidth of a stretch row: reltol=1e-3 moves it by at most 2 % (doc/step_study.md)
.option reltol=1e-3 klu

vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
iref vdd iref 10u

xlo loip loin lo_port
xrf rfport rfp rfn vref rf_two dbm=-43
xdut rfp rfn loip loin ifout vref iref vdd vddlo 0 autora_top
cload ifout 0 1p

* the operating point holds loa and lob mid-rail, their mean with the lo running: from the latched rest the
* quad's gate bias was still moving after the settle at slow
.ic v(xdut.loa)={vdd/2} v(xdut.lob)={vdd/2}

* 100 ns to settle, then one period of the 2 mhz tone, which holds five of the 10 mhz one
.control
set num_threads=1
save v(ifout) v(rfport)
tran 20p 600n 0 20p
write ifbw.raw
.endc
.end
