* pieces of the frozen-switch benches, with no cells or ports of their own
* the lo path running at the corner: its gate levels set the frozen on and off levels
* rf terminals and if sit at vref, as the tia holds them
.subckt live_quad vdd
iref vdd iref 10u
xlo loip loin lo_port
xbuf loip loin loa lob vdd vdd 0 autora_lobuf
xbias iref vbna vbnb vbpa vbpb vref vref itia vdd 0 autora_bias
xquad vref vref vref loa lob lob loa vbna vbnb vbpa vbpb vdd 0 autora_quad
xtune vref vref 0 autora_rftune
* itia's load: the TIA's bias diode (its xm8), without which the sink pulls itia to 0 V and the operating point wanders
xitia itia itia vdd vdd sg13_lv_pmos w=28u l=0.5u ng=2
.ends live_quad

* r_eq = (8/pi^2) re z_half(2.44 ghz): one half-winding of the rf balun, 50 ohm on its primary, other half open,
* with the quad's own load on its rf terminals (tuning caps, off legs, wiring)
* by reciprocity the 50 ohm source's share of re z_half is |v(port)|^2/50 for 1 a into the half-winding
.subckt half_winding vdd
rsrc port 0 50
xbal port ct sp sn balun n={n_rf} lp={lp_rf}
vct ct 0 {0.42*vdd}
itest ct sp dc 0 ac 1
xquad sp sn ct 0 0 0 0 0 0 vdd vdd vdd 0 autora_quad
xtune sp sn 0 autora_rftune
.ends half_winding

* quad frozen by its bias ports; each rf terminal returns to vref through r_eq,
* split into the 50 ohm source's share (*_src) and the balun's own loss (*_loss)
* vsig is a baseband source in series with the rfp side; lo pins held at ground as the buffer holds them
.subckt frozen_tia ifout vbna vbnb vbpa vbpb vdd
iref vdd iref 10u
xbias iref bias_na bias_nb bias_pa bias_pb vref vref itia vdd 0 autora_bias
xquad rfp rfn if 0 0 0 0 vbna vbnb vbpa vbpb vdd 0 autora_quad
xtune rfp rfn 0 autora_rftune
vsig sigp vref dc 0 ac 0
rqa_loss rfp qa 50
rqa_src qa sigp 50
rqb_loss rfn qb 50
rqb_src qb vref 50
xtia if vref ifout ifout itia vdd 0 autora_tia
cload ifout 0 1p
.ends frozen_tia

* 1 mv across each pair of legs at the frozen levels: the pair resistance is 1 mv over the current
.subckt leg_probe vbna vbnb vbpa vbpb vdd
iref vdd iref 10u
xbias iref bias_na bias_nb bias_pa bias_pb vref vref itia vdd 0 autora_bias
xquad rfp rfn if 0 0 0 0 vbna vbnb vbpa vbpb vdd 0 autora_quad
xtune rfp rfn 0 autora_rftune
vpa rfp vref 1m
vpb rfn vref 1m
vif if vref 0
.ends leg_probe

* the tia loop broken between the op-amp output (ifout) and the feedback's far end (iffb): vinj in series from x to y, iinj into y
* bias_* bring out the bias block's own gate levels, for the lo-stopped state
.subckt stb_loop x y vbna vbnb vbpa vbpb vdd bias_na bias_nb bias_pa bias_pb
iref vdd iref 10u
xbias iref bias_na bias_nb bias_pa bias_pb vref vref itia vdd 0 autora_bias
xrf port rfp rfn vref rf_quiet
xquad rfp rfn if 0 0 0 0 vbna vbnb vbpa vbpb vdd 0 autora_quad
xtune rfp rfn 0 autora_rftune
xtia if vref x y itia vdd 0 autora_tia
vinj x y dc 0 ac 1
iinj 0 y dc 0 ac 0
cload y 0 1p
.ends stb_loop

* the vref buffer's loop broken between its output (vref) and its sense input (vrefs), with its whole load:
* tia input, centre tap, quad and tia loop
.subckt vref_loop x y vbna vbnb vbpa vbpb vdd bias_na bias_nb bias_pa bias_pb
iref vdd iref 10u
xbias iref bias_na bias_nb bias_pa bias_pb x y itia vdd 0 autora_bias
vinj x y dc 0 ac 1
iinj 0 y dc 0 ac 0
xrf port rfp rfn y rf_quiet
xquad rfp rfn if 0 0 0 0 vbna vbnb vbpa vbpb vdd 0 autora_quad
xtune rfp rfn 0 autora_rftune
xtia if y ifout ifout itia vdd 0 autora_tia
cload ifout 0 1p
.ends vref_loop
