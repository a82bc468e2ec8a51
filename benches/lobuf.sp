autora lobuf: lo buffer driving the quad at 0 dbm and -3 dbm lo; swing, edges, supply and the legs' conductance
.include ../cells/autora_lobuf.sp
.include ../cells/autora_bias.sp
.include ../cells/autora_rftune.sp
.include ../build/extracted/autora_quad.joined.spice
.include ports.inc
.include lobuf_legs.inc
.param vdd=1.2
.option klu

xu0 lobuf_legs amp=0.63246 delta=10m
xd0 lobuf_legs amp=0.63246 delta=-10m
xu3 lobuf_legs amp=0.44774 delta=10m
xd3 lobuf_legs amp=0.44774 delta=-10m

* the lo copies' operating point holds loa and lob mid-rail, their mean with the lo running, and the transient
* then lets them go: from the latched rest the quad's gate bias takes tens of ns to reach its level with the lo
.ic v(xu0.loa)={vdd/2} v(xu0.lob)={vdd/2} v(xd0.loa)={vdd/2} v(xd0.lob)={vdd/2}
+ v(xu3.loa)={vdd/2} v(xu3.lob)={vdd/2} v(xd3.loa)={vdd/2} v(xd3.lob)={vdd/2}

* no lo, and a supply step to start any oscillation: the chain must rest
xoff lobuf_legs amp=0 delta=10m kick=60m

* 50 ns for the couplings and the supply to settle, then 10 ns of lo periods
.control
set num_threads=1
save i(v.xu0.vpa) i(v.xd0.vpa) i(v.xu3.vpa) i(v.xd3.vpa) i(v.xu0.vsup) i(v.xu0.vdda) v(xu0.vddlo) v(xu3.vddlo)
+ v(xu0.loa) v(xu0.lob) v(xoff.loa) v(xoff.lob) v(xu0.xquad.gna1) v(xu0.xquad.gpa1) v(xu0.xquad.gnb1) v(xu0.xquad.gpb1)
tran 4p 60n 0 4p
write lobuf.raw

* the supply's impedance at the buffer, for the bond wire's resonance with the decoupling
alter i.xu0.iprobe acmag = 1
save v(xu0.vddlo)
ac dec 50 10meg 20g
set appendwrite
write lobuf.raw
.endc
.end
