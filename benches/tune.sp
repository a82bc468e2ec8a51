autora tune: the rf balun's half-winding at 2.44 ghz with the quad's legs off and the tuning cell on the rf pins
.include frozen.inc
.param vdd=1.2

vdd vdd 0 {vdd}
xhalf vdd half_winding

.control
set num_threads=1
save v(xhalf.sp) v(xhalf.ct)
ac lin 1 2.44g 2.44g
let zhalf = v(xhalf.sp) - v(xhalf.ct)
let zhalf_re = real(zhalf)
let zhalf_im = imag(zhalf)
let tuning_ratio = abs(zhalf_im)/zhalf_re
print zhalf_re zhalf_im tuning_ratio
.endc
.end
