autora vref_stb: vref buffer loop gain by double injection at its output, quad frozen in a and with the lo stopped
.include frozen.inc
.param vdd=1.2
.option klu

vdd vdd 0 {vdd}
xlive vdd live_quad

va_na va_na 0 0.6
va_nb va_nb 0 0.6
va_pa va_pa 0 0.6
va_pb va_pb 0 0.6
xa xa_x xa_y va_na va_nb va_pa va_pb vdd a_na a_nb a_pa a_pb vref_loop
* lo stopped: the gates sit at the bias block's own levels
xs xs_x xs_y s_n s_n s_p s_p vdd s_n s_n s_p s_p vref_loop

.control
set num_threads=1
* the lo-stopped copy first, from the operating point before anything is altered
save xs_x xs_y
ac dec 20 1k 10g
write vref_stb.raw xs_x xs_y
set appendwrite
alter @v.xs.vinj[acmag] = 0
alter @i.xs.iinj[acmag] = 1
save i(v.xs.vinj)
ac dec 20 1k 10g
write vref_stb.raw i(v.xs.vinj)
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

save xa_x xa_y
ac dec 20 1k 10g
write vref_stb.raw xa_x xa_y
alter @v.xa.vinj[acmag] = 0
alter @i.xa.iinj[acmag] = 1
save i(v.xa.vinj)
ac dec 20 1k 10g
write vref_stb.raw i(v.xa.vinj)
.endc
.end
