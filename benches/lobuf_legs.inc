* the lo buffer on a bonded supply driving the extracted quad through the four-port tie and an estimated lo wire;
* the a legs take +-delta from rfp to if, so the difference of two copies' currents is their conductance;
* kick steps the supply up for 1 ns at 5 ns
.subckt lobuf_legs amp=0.63246 delta=10m kick=0
vdd vdd 0 {vdd}
iref vdd iref 10u
xlo loip loin lo_port amp={amp}

* bond wire into vddlo, no other decoupling than the buffer's own
vsup sup 0 dc {vdd} pwl(0 {vdd} 5n {vdd} 5.5n {vdd+kick} 6.5n {vdd+kick} 7n {vdd})
lwire sup wire 1n
rwire wire vddlo 0.2
iprobe 0 vddlo dc 0 ac 0
* the class a front on the analog rail, through a source of its own for the buffer's power
vdda vdda 0 {vdd}
xbuf loip loin loa lob vddlo vdda 0 autora_lobuf

* about 100 um of metal5 a phase from the buffer's pins to the quad's sheets: 20 ff and 10 ohm
cwa1 loa 0 10f
rwa loa qa 10
cwa2 qa 0 10f
cwb1 lob 0 10f
rwb lob qb 10
cwb2 qb 0 10f

xbias iref vbna vbnb vbpa vbpb vref vref itia vdd 0 autora_bias
xquad rfp vref if qa qb qb qa vbna vbnb vbpa vbpb vdd 0 autora_quad
xtune rfp vref 0 autora_rftune
vpa rfp vref {delta}
vif if vref 0
xitia itia itia vdd vdd sg13_lv_pmos w=28u l=0.5u ng=2
.ends lobuf_legs
