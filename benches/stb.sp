autora stb: tia loop gain by double injection at the op-amp output, quad frozen in a, in b, and with the lo stopped
.include frozen.inc
.param vdd=1.2
.option klu

vdd vdd 0 {vdd}
xlive vdd live_quad

va_na va_na 0 0.6
va_nb va_nb 0 0.6
va_pa va_pa 0 0.6
va_pb va_pb 0 0.6
xa xa_x xa_y va_na va_nb va_pa va_pb vdd a_na a_nb a_pa a_pb stb_loop
vb_na vb_na 0 0.6
vb_nb vb_nb 0 0.6
vb_pa vb_pa 0 0.6
vb_pb vb_pb 0 0.6
xb xb_x xb_y vb_na vb_nb vb_pa vb_pb vdd b_na b_nb b_pa b_pb stb_loop
xp va_na va_nb va_pa va_pb vdd leg_probe
* lo stopped: the gates sit at the bias block's own levels
xs xs_x xs_y s_n s_n s_p s_p vdd s_n s_n s_p s_p stb_loop

.control
set num_threads=1
* the lo-stopped copy first, from the operating point before anything is altered
save xs_x xs_y
ac dec 20 1k 10g
write stb.raw xs_x xs_y
set appendwrite
alter @v.xs.vinj[acmag] = 0
alter @i.xs.iinj[acmag] = 1
save i(v.xs.vinj)
ac dec 20 1k 10g
write stb.raw i(v.xs.vinj)
alter @v.xs.vinj[acmag] = 1
alter @i.xs.iinj[acmag] = 0

* the gate levels need no tighter step than the ac runs' operating point, and the transient carries every copy
save v(xlive.xquad.gna1) v(xlive.xquad.gpa1) v(xlive.xquad.gnb1) v(xlive.xquad.gpb1)
option reltol=1e-3
tran 20p 40n 0 20p
option reltol=1e-4
meas tran n_on max v(xlive.xquad.gna1) from=30n to=40n
meas tran p_on min v(xlive.xquad.gpa1) from=30n to=40n
meas tran n_off min v(xlive.xquad.gnb1) from=30n to=40n
meas tran p_off max v(xlive.xquad.gpb1) from=30n to=40n

* a fresh operating point: one taken after the transient can start from its last state
reset

alter va_na dc = $&n_on
alter va_pa dc = $&p_on
alter va_nb dc = $&n_off
alter va_pb dc = $&p_off
alter vb_na dc = $&n_off
alter vb_pa dc = $&p_off
alter vb_nb dc = $&n_on
alter vb_pb dc = $&p_on

save xa_x xa_y xb_x xb_y
ac dec 20 1k 10g
write stb.raw xa_x xa_y xb_x xb_y
alter @v.xa.vinj[acmag] = 0
alter @v.xb.vinj[acmag] = 0
alter @i.xa.iinj[acmag] = 1
alter @i.xb.iinj[acmag] = 1
save i(v.xa.vinj) i(v.xb.vinj)
ac dec 20 1k 10g
write stb.raw i(v.xa.vinj) i(v.xb.vinj)

save i(v.xp.vpa) i(v.xp.vpb)
op
let r_leg_on = 2*1m/abs(i(v.xp.vpa))
let r_leg_off = 2*1m/abs(i(v.xp.vpb))
print r_leg_on r_leg_off
if r_leg_off < 100*r_leg_on
  echo "Error: state a did not freeze: off legs under 100 times the on legs"
end
.endc
.end
