autora nf: dsb noise figure estimate from .noise, quad frozen in each lo state, rf side as noisy r_eq
.include frozen.inc
.param vdd=1.2

vdd vdd 0 {vdd}
xlive vdd live_quad
xhalf half_winding

vna vbna 0 0.6
vnb vbnb 0 0.6
vpa vbpa 0 0.6
vpb vbpb 0 0.6
xf ifout vbna vbnb vbpa vbpb vdd frozen_tia
xp vbna vbnb vbpa vbpb vdd leg_probe

.control
set num_threads=1
save v(xlive.xquad.gna1) v(xlive.xquad.gpa1) v(xlive.xquad.gnb1) v(xlive.xquad.gpb1)
tran 4p 40n 0 4p
meas tran n_on max v(xlive.xquad.gna1) from=30n to=40n
meas tran p_on min v(xlive.xquad.gpa1) from=30n to=40n
meas tran n_off min v(xlive.xquad.gnb1) from=30n to=40n
meas tran p_off max v(xlive.xquad.gpb1) from=30n to=40n
setplot const
let on_n = tran1.n_on
let on_p = tran1.p_on
let off_n = tran1.n_off
let off_p = tran1.p_off

save v(xhalf.sp) v(xhalf.ct) v(xhalf.port) i(v.xp.vpa) i(v.xp.vpb) v(ifout)
ac lin 1 2.44g 2.44g
let req = 8/(pi*pi)*real(v(xhalf.sp)-v(xhalf.ct))
let source_share = abs(v(xhalf.port))^2/50/real(v(xhalf.sp)-v(xhalf.ct))
let req_src = req*source_share
let req_loss = req - req_src
print req source_share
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
noise v(ifout) v.xf.vsig dec 20 1k 100meg 1
setplot noise1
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
noise v(ifout) v.xf.vsig dec 20 1k 100meg 1
setplot noise3
write nf.raw all
.endc
.end
