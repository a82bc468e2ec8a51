autora model knee: the model at -12 dbm for each trial sharpness of its swing limit, and at -40 dbm

* copy 0 at -40 dbm is the reference; copies 1 to 6 take model.KNEE_TRIALS in order
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}

iref0 vdd iref0 10u
xlo0 loip0 loin0 lo_port
xrf0 rfport0 rfp0 rfn0 vref0 rf_port dbm=-40
ndut0 rfp0 rfn0 loip0 loin0 ifout0 vref0 iref0 vdd vddlo 0 autora_knee0
cload0 ifout0 0 1p

iref1 vdd iref1 10u
xlo1 loip1 loin1 lo_port
xrf1 rfport1 rfp1 rfn1 vref1 rf_port dbm=-12
ndut1 rfp1 rfn1 loip1 loin1 ifout1 vref1 iref1 vdd vddlo 0 autora_knee1
cload1 ifout1 0 1p

iref2 vdd iref2 10u
xlo2 loip2 loin2 lo_port
xrf2 rfport2 rfp2 rfn2 vref2 rf_port dbm=-12
ndut2 rfp2 rfn2 loip2 loin2 ifout2 vref2 iref2 vdd vddlo 0 autora_knee2
cload2 ifout2 0 1p

iref3 vdd iref3 10u
xlo3 loip3 loin3 lo_port
xrf3 rfport3 rfp3 rfn3 vref3 rf_port dbm=-12
ndut3 rfp3 rfn3 loip3 loin3 ifout3 vref3 iref3 vdd vddlo 0 autora_knee3
cload3 ifout3 0 1p

iref4 vdd iref4 10u
xlo4 loip4 loin4 lo_port
xrf4 rfport4 rfp4 rfn4 vref4 rf_port dbm=-12
ndut4 rfp4 rfn4 loip4 loin4 ifout4 vref4 iref4 vdd vddlo 0 autora_knee4
cload4 ifout4 0 1p

iref5 vdd iref5 10u
xlo5 loip5 loin5 lo_port
xrf5 rfport5 rfp5 rfn5 vref5 rf_port dbm=-12
ndut5 rfp5 rfn5 loip5 loin5 ifout5 vref5 iref5 vdd vddlo 0 autora_knee5
cload5 ifout5 0 1p

iref6 vdd iref6 10u
xlo6 loip6 loin6 lo_port
xrf6 rfport6 rfp6 rfn6 vref6 rf_port dbm=-12
ndut6 rfp6 rfn6 loip6 loin6 ifout6 vref6 iref6 vdd vddlo 0 autora_knee6
cload6 ifout6 0 1p

.control
set num_threads=1
save v(ifout0) v(rfport0) v(ifout1) v(rfport1) v(ifout2) v(rfport2) v(ifout3) v(rfport3) v(ifout4) v(rfport4) v(ifout5) v(rfport5) v(ifout6) v(rfport6)
tran 5p 650n 0 5p
write model_knee.raw
.endc
.end
