autora nf tran: the switching circuit at -40 dbm, its gain over one if period and the quad's gate levels to freeze
* the noise runs in nf_noise.sp, since ngspice runs no .noise on klu
.option reltol=3e-4 klu

vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
iref vdd iref 10u
xlo loip loin lo_port
xrf rfport rfp rfn vref rf_port dbm=-40
xdut rfp rfn loip loin ifout vref iref vdd vddlo 0 autora_top
cload ifout 0 1p

* the operating point holds loa and lob mid-rail, their mean with the lo running: from the latched rest the
* quad's gate bias was still moving after the settle at slow
.ic v(xdut.loa)={vdd/2} v(xdut.lob)={vdd/2}

.control
set num_threads=1
* 100 ns to settle, then one if period for a fit at the known if
save v(ifout) v(rfport) v(xdut.xquad.gna1) v(xdut.xquad.gpa1)
tran 20p 600n 0 20p
linearize v(ifout) v(rfport) v(xdut.xquad.gna1) v(xdut.xquad.gpa1)
write nf_tran.raw v(ifout) v(rfport)

* freeze levels: each gate's mean over its on and its off half period, last 48 lo periods
let points = length(time)
let first = points - floor(48/(2.44e9*(time[1]-time[0])))
let gate_n = v(xdut.xquad.gna1)[first,points-1]
let gate_p = v(xdut.xquad.gpa1)[first,points-1]
let high_n = gate_n gt mean(gate_n)
let high_p = gate_p gt mean(gate_p)
let on_n = mean(gate_n*high_n)/mean(high_n)
let off_n = mean(gate_n*(1-high_n))/(1-mean(high_n))
let on_p = mean(gate_p*(1-high_p))/(1-mean(high_p))
let off_p = mean(gate_p*high_p)/mean(high_p)
print on_n on_p off_n off_p
.endc
.end
