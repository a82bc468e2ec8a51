autora model blocks: the lo path driving the quad, the quad's legs and terminals, the tia with its real source

* the lo path driving the quad; the a legs take +-delta from rfp to if, so the difference of the two
* copies' currents is their conductance over the lo period, with the lo feedthrough cancelled
.subckt live_legs vdd delta=10m
iref vdd iref 10u
xlo los_p los_n lo_port
vlop los_p loip 0
vlon los_n loin 0
xbuf loip loin loa lob vdd vdd 0 autora_lobuf
xbias iref vbna vbnb vbpa vbpb vref vref itia vdd 0 autora_bias
xquad rfp vref if loa lob lob loa vbna vbnb vbpa vbpb vdd 0 autora_quad
xtune rfp vref 0 autora_rftune
vpa rfp vref {delta}
vif if vref 0
xitia itia itia vdd vdd sg13_lv_pmos w=28u l=0.5u ng=2
.ends live_legs

* the lo path driving the quad with its rf terminals on the quiet rf port and its if held at vref: lo at the port
.subckt live_port vdd port
iref vdd iref 10u
xlo loip loin lo_port
xbuf loip loin loa lob vdd vdd 0 autora_lobuf
xbias iref vbna vbnb vbpa vbpb vref vref itia vdd 0 autora_bias
xrf port rfp rfn vref rf_quiet
xquad rfp rfn if loa lob lob loa vbna vbnb vbpa vbpb vdd 0 autora_quad
xtune rfp rfn 0 autora_rftune
vif if vref 0
xitia itia itia vdd vdd sg13_lv_pmos w=28u l=0.5u ng=2
.ends live_port

* ngspice runs no .noise on klu, so the noise at the freeze is model_noise.sp's
.option klu

vdd vdd 0 {vdd}
xup vdd live_legs delta=10m
xdown vdd live_legs delta=-10m
xleak vdd leakport live_port
xhalf vdd half_winding

vna vbna 0 0.6
vnb vbnb 0 0.6
vpa vbpa 0 0.6
vpb vbpb 0 0.6
xf ifout vbna vbnb vbpa vbpb vdd frozen_tia
xp vbna vbnb vbpa vbpb vdd leg_probe
iinj 0 xf.if dc 0 ac 0

* the operating point holds loa and lob mid-rail, their mean with the lo running, and the transient then lets
* them go: from the latched rest the quad's gate bias took over 100 ns at slow to reach its level with the lo
.ic v(xup.loa)={vdd/2} v(xup.lob)={vdd/2} v(xdown.loa)={vdd/2} v(xdown.lob)={vdd/2}
+ v(xleak.loa)={vdd/2} v(xleak.lob)={vdd/2}

.control
set num_threads=1

* live legs: 50 ns for the gate couplings to settle, then 10 ns of lo periods; the 4 ps cap holds the step,
* as in lo_only, so the newton tolerance can be loose here and tight again for the frozen runs
save i(v.xup.vpa) i(v.xdown.vpa) i(v.xup.vlop) v(xup.loip) v(xup.loin) v(leakport) v(xup.xquad.gna1) v(xup.xquad.gpa1) v(xup.xquad.gnb1) v(xup.xquad.gpb1)
option reltol=1e-3
tran 4p 60n 0 4p
write model_lo.raw
meas tran n_on max v(xup.xquad.gna1) from=50n to=60n
meas tran p_on min v(xup.xquad.gpa1) from=50n to=60n
meas tran n_off min v(xup.xquad.gnb1) from=50n to=60n
meas tran p_off max v(xup.xquad.gpb1) from=50n to=60n
set live = "$curplot"

* the nf bench's freeze for the noise: each gate's mean over its on and its off half period, last 24 lo periods
linearize v(xup.xquad.gna1) v(xup.xquad.gpa1)
let points = length(time)
let first = points - floor(24/(2.44e9*(time[1]-time[0])))
let gate_n = v(xup.xquad.gna1)[first,points-1]
let gate_p = v(xup.xquad.gpa1)[first,points-1]
let high_n = gate_n gt mean(gate_n)
let high_p = gate_p gt mean(gate_p)
let mean_n_on = mean(gate_n*high_n)/mean(high_n)
let mean_n_off = mean(gate_n*(1-high_n))/(1-mean(high_n))
let mean_p_on = mean(gate_p*(1-high_p))/(1-mean(high_p))
let mean_p_off = mean(gate_p*high_p)/mean(high_p)
set levels = "$curplot"
setplot const
let n_on = {$live}.n_on
let p_on = {$live}.p_on
let n_off = {$live}.n_off
let p_off = {$live}.p_off
let mean_n_on = {$levels}.mean_n_on
let mean_p_on = {$levels}.mean_p_on
let mean_n_off = {$levels}.mean_n_off
let mean_p_off = {$levels}.mean_p_off
print mean_n_on mean_p_on mean_n_off mean_p_off

* frozen in state a at the peak levels
reset
option reltol=1e-4
alter vna dc = $&const.n_on
alter vpa dc = $&const.p_on
alter vnb dc = $&const.n_off
alter vpb dc = $&const.p_off

* r_eq as the nf bench takes it
save v(xhalf.sp) v(xhalf.ct) v(xhalf.port)
ac lin 1 2.44g 2.44g
let req = 8/(pi*pi)*real(v(xhalf.sp)-v(xhalf.ct))
let source_share = abs(v(xhalf.port))^2/50/real(v(xhalf.sp)-v(xhalf.ct))
let req_src = req*source_share
let req_loss = req - req_src
print req source_share req_src req_loss
alter @r.xf.rqa_src[resistance] = $&req_src
alter @r.xf.rqb_src[resistance] = $&req_src
alter @r.xf.rqa_loss[resistance] = $&req_loss
alter @r.xf.rqb_loss[resistance] = $&req_loss

* pair resistance at 1 mv and at 200 mv, the tia's offset, the reference levels
save i(v.xp.vpa) v(ifout) v(xf.vref) v(xf.iref)
op
let pair_small = 1m/abs(i(v.xp.vpa))
let tia_offset = v(ifout) - v(xf.vref)
let vref_level = v(xf.vref)
let iref_level = v(xf.iref)
print pair_small tia_offset vref_level iref_level
alter v.xp.vpa dc = 200m
op
let pair_large = 200m/abs(i(v.xp.vpa))
print pair_large
alter v.xp.vpa dc = 1m

* rf terminal admittance at the lo, its legs off
alter v.xp.vpa acmag = 1
save i(v.xp.vpa)
alter vna dc = $&const.n_off
alter vpa dc = $&const.p_off
alter vnb dc = $&const.n_on
alter vpb dc = $&const.p_on
ac lin 1 2.44g 2.44g
let y_off_re = real(-i(v.xp.vpa))
let y_off_im = imag(-i(v.xp.vpa))
print y_off_re y_off_im
alter v.xp.vpa acmag = 0
alter vna dc = $&const.n_on
alter vpa dc = $&const.p_on
alter vnb dc = $&const.n_off
alter vpb dc = $&const.p_off

* tia transimpedance, current into if with the frozen quad and r_eq as its source
alter iinj acmag = 1
save v(ifout)
ac dec 20 10k 1g
write model_zt.raw v(ifout)
alter iinj acmag = 0

* tia output swing, the same current driven far past it
dc iinj -2m 2m 20u
write model_swing.raw v(ifout) v(xf.vref)

.endc
.end
