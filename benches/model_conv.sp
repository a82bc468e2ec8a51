autora model conv: the behavioural model in the conv bench's ports at -40 dbm, at -20 dbm and with no rf

vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}

* -40 dbm, as conv
iref1 vdd iref1 10u
xlo1 loip1 loin1 lo_port
xrf1 rfport1 rfp1 rfn1 vref1 rf_port dbm=-40
ndut1 rfp1 rfn1 loip1 loin1 ifout1 vref1 iref1 vdd vddlo 0 autora_model
cload1 ifout1 0 1p

* -20 dbm, as comp's large tone
iref2 vdd iref2 10u
xlo2 loip2 loin2 lo_port
xrf2 rfport2 rfp2 rfn2 vref2 rf_port dbm=-20
ndut2 rfp2 rfn2 loip2 loin2 ifout2 vref2 iref2 vdd vddlo 0 autora_model
cload2 ifout2 0 1p

* lo only, as lo_only
iref3 vdd iref3 10u
xlo3 loip3 loin3 lo_port
xrf3 rfport3 rfp3 rfn3 vref3 rf_quiet
ndut3 rfp3 rfn3 loip3 loin3 ifout3 vref3 iref3 vdd vddlo 0 autora_model
cload3 ifout3 0 1p

* input for the noise analysis only
vnoise nin 0 dc 0 ac 1
rnoise nin 0 1k

.control
set num_threads=1
save v(ifout1) v(rfport1) v(ifout2) v(rfport2) v(ifout3) v(vref3) v(rfport3) v(loip1) v(loin1)
* the smooth model lets ngspice take its whole step: 5 ps keeps the port amplitude within 0.1% once interpolated
tran 5p 650n 0 5p
write model_conv.raw
save all
noise v(ifout1) vnoise dec 20 1k 100meg 1
setplot previous
write model_conv_noise.raw onoise_spectrum
.endc
.end
