autora nf noise: dsb noise figure estimate from .noise, quad frozen in each lo state, rf side as noisy r_eq
* the gate levels come from nf_tran.sp, as .csparam lines ahead of this deck

vdd vdd 0 {vdd}
xhalf vdd half_winding
vna vbna 0 {on_n}
vpa vbpa 0 {on_p}
vnb vbnb 0 {off_n}
vpb vbpb 0 {off_p}
xf fz_out vbna vbnb vbpa vbpb vdd frozen_tia
xp vbna vbnb vbpa vbpb vdd leg_probe

.control
set num_threads=1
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
