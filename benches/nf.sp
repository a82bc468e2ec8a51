autora nf: dsb noise figure estimate from .noise, quad frozen in each lo state, rf side as noisy r_eq
.include frozen.inc
.param vdd=1.2

vdd vdd 0 {vdd}
xhalf vdd half_winding

* the switching circuit as in conv: its conversion gain checks the frozen one, its gates set the freeze
vddlo vddlo 0 {vdd}
iref vdd iref 10u
xlo loip loin lo_port
xrf rfport rfp rfn vref rf_port dbm=-40
xdut rfp rfn loip loin ifout vref iref vdd vddlo 0 autora_top
cload ifout 0 1p

vna vbna 0 0.6
vnb vbnb 0 0.6
vpa vbpa 0 0.6
vpb vbpb 0 0.6
xf fz_out vbna vbnb vbpa vbpb vdd frozen_tia
xp vbna vbnb vbpa vbpb vdd leg_probe

.control
set num_threads=1
* 100 ns to settle, then one if period for a fit at the known if
* ngspice runs no .noise on klu, so this deck keeps the default solver and takes a looser step for its transient
save v(ifout) v(rfport) v(xdut.xquad.gna1) v(xdut.xquad.gpa1)
option reltol=3e-4
tran 20p 600n 0 20p
linearize v(ifout) v(rfport) v(xdut.xquad.gna1) v(xdut.xquad.gpa1)
write nf_tran.raw v(ifout) v(rfport)
set levels = "$curplot"

* freeze levels: each gate's mean over its on and its off half period, last 48 lo periods
let points = length(time)
let first = points - floor(48/(2.44e9*(time[1]-time[0])))
let gate_n = v(xdut.xquad.gna1)[first,points-1]
let gate_p = v(xdut.xquad.gpa1)[first,points-1]
let high_n = gate_n gt mean(gate_n)
let high_p = gate_p gt mean(gate_p)
let on_n_level = mean(gate_n*high_n)/mean(high_n)
let off_n_level = mean(gate_n*(1-high_n))/(1-mean(high_n))
let on_p_level = mean(gate_p*(1-high_p))/(1-mean(high_p))
let off_p_level = mean(gate_p*high_p)/mean(high_p)
setplot const
let on_n = {$levels}.on_n_level
let on_p = {$levels}.on_p_level
let off_n = {$levels}.off_n_level
let off_p = {$levels}.off_p_level
print on_n on_p off_n off_p

* a fresh operating point: one taken after the transient can start from its last state
reset
option reltol=1e-4

save v(xhalf.sp) v(xhalf.ct) v(xhalf.port) i(v.xp.vpa) i(v.xp.vpb) v(fz_out)
ac lin 1 2.44g 2.44g
let req = 8/(pi*pi)*real(v(xhalf.sp)-v(xhalf.ct))
let source_share = abs(v(xhalf.port))^2/50/real(v(xhalf.sp)-v(xhalf.ct))
let req_src = req*source_share
let req_loss = req - req_src
let zhalf_im = imag(v(xhalf.sp)-v(xhalf.ct))
print req source_share zhalf_im
alter @r.xf.rqa_src[resistance] = $&req_src
alter @r.xf.rqb_src[resistance] = $&req_src
alter @r.xf.rqa_loss[resistance] = $&req_loss
alter @r.xf.rqb_loss[resistance] = $&req_loss

* state a: rfp legs on
alter vna dc = $&const.on_n
alter vpa dc = $&const.on_p
alter vnb dc = $&const.off_n
alter vpb dc = $&const.off_p
op
let r_leg_on_a = 2*1m/abs(i(v.xp.vpa))
let r_leg_off_a = 2*1m/abs(i(v.xp.vpb))
print r_leg_on_a r_leg_off_a
if r_leg_off_a < 100*r_leg_on_a
  echo "Error: state a did not freeze: off legs under 100 times the on legs"
end
save all
noise v(fz_out) v.xf.vsig dec 20 1k 100meg 1
setplot previous
write nf.raw all
set appendwrite

* state b: rfn legs on
alter vna dc = $&const.off_n
alter vpa dc = $&const.off_p
alter vnb dc = $&const.on_n
alter vpb dc = $&const.on_p
op
let r_leg_on_b = 2*1m/abs(i(v.xp.vpb))
let r_leg_off_b = 2*1m/abs(i(v.xp.vpa))
print r_leg_on_b r_leg_off_b
if r_leg_off_b < 100*r_leg_on_b
  echo "Error: state b did not freeze: off legs under 100 times the on legs"
end
save all
noise v(fz_out) v.xf.vsig dec 20 1k 100meg 1
setplot previous
write nf.raw all
.endc
.end
