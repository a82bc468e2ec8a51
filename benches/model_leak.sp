autora model leak: the model's lo at the quiet rf port with no coupling and with 1 ff of it

vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}

iref0 vdd iref0 10u
xlo0 loip0 loin0 lo_port
xrf0 rfport0 rfp0 rfn0 vref0 rf_quiet
ndut0 rfp0 rfn0 loip0 loin0 ifout0 vref0 iref0 vdd vddlo 0 autora_leak_none

iref1 vdd iref1 10u
xlo1 loip1 loin1 lo_port
xrf1 rfport1 rfp1 rfn1 vref1 rf_quiet
ndut1 rfp1 rfn1 loip1 loin1 ifout1 vref1 iref1 vdd vddlo 0 autora_leak_unit

.control
set num_threads=1
save v(rfport0) v(rfport1)
tran 4p 60n 0 4p
write model_leak.raw
.endc
.end
