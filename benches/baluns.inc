* lumped baluns and 50 ohm ports shared by the benches

* one primary, a centre-tapped secondary in two halves
* kp sets the primary to whole-secondary coupling to k, since the halves couple by kh
* each winding has its series loss for q at f0
.subckt balun in ct sp sn n=1 lp=6.5n k=0.85 q=10 f0=2.44g kh=0.9
.param kp={k*sqrt((1+kh)/2)}
.param lh={n*n*lp/(2*(1+kh))}
lpri in p1 {lp}
rpri p1 0 {2*3.14159265*f0*lp/q}
lsa sp a1 {lh}
rsa a1 ct {2*3.14159265*f0*lh/q}
lsb ct b1 {lh}
rsb b1 sn {2*3.14159265*f0*lh/q}
kpa lpri lsa {kp}
kpb lpri lsb {kp}
kab lsa lsb {kh}
.ends balun
