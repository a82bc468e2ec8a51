autora ifresp: closed-loop if response with the quad frozen in state a, a baseband source in series with r_eq (estimate, for the datasheet curve)
.include frozen.inc
.param vdd=1.2

vdd vdd 0 {vdd}
xlive vdd live_quad
xhalf vdd half_winding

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

* a fresh operating point: one taken after the transient can start from its last state
reset
alter vna dc = $&n_on
alter vpa dc = $&p_on
alter vnb dc = $&n_off
alter vpb dc = $&p_off

save v(xhalf.sp) v(xhalf.ct) v(xhalf.port) i(v.xp.vpa) i(v.xp.vpb) v(ifout)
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

op
let r_leg_on = 2*1m/abs(i(v.xp.vpa))
let r_leg_off = 2*1m/abs(i(v.xp.vpb))
print r_leg_on r_leg_off
if r_leg_off < 100*r_leg_on
  echo "Error: state a did not freeze: off legs under 100 times the on legs"
end

alter @v.xf.vsig[acmag] = 1
ac dec 50 10k 3g
write ifresp.raw v(ifout)
meas ac g0_db find vdb(ifout) at=100k
let g3 = g0_db - 3
meas ac bw_hz when vdb(ifout)=$&g3 fall=1
let bw_frozen_mhz = bw_hz/1e6
print bw_frozen_mhz
.endc
.end
