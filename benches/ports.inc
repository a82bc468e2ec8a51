* bench ports: 50 ohm sources and the lumped baluns of the specification
.include baluns.inc

.param f_lo=2.440g f_rf=2.442g

* rf balun: voltage ratio from the noise budget; primary inductance for the legs' 100 ohm a side, with the quad's tuning caps
.param n_rf=3 lp_rf=3n

* 0 dbm lo from 50 ohm through the 1:1 balun, centre tap grounded, starting after delay
.subckt lo_port loip loin amp=0.63246 delay=0
vlo s 0 dc 0 sin(0 {amp} {f_lo} {delay})
rlo s p 50
xbal p 0 loip loin balun n=1
.ends lo_port

* rf tone of dbm available power from 50 ohm; port is where the gain is referred
.subckt rf_port port rfp rfn ct dbm=-40
vrf s 0 dc 0 sin(0 {sqrt(8*50*1e-3*10**(dbm/10))} {f_rf})
rrf s port 50
xbal port ct rfp rfn balun n={n_rf} lp={lp_rf}
.ends rf_port

* the rf port terminated, no tone
.subckt rf_quiet port rfp rfn ct
rrf 0 port 50
xbal port ct rfp rfn balun n={n_rf} lp={lp_rf}
.ends rf_quiet

* -40 dbm until step, then -20 dbm; step falls on a zero crossing of the tone
.subckt rf_step port rfp rfn ct step=1.40008e-6
brf s 0 v = {sqrt(8*50*1e-7)}*sin(2*3.14159265*f_rf*time)*(time < step ? 1 : 10)
rrf s port 50
xbal port ct rfp rfn balun n={n_rf} lp={lp_rf}
.ends rf_step

* two rf tones of dbm available power each from one 50 ohm source, at f_rf and f_rf2
.subckt rf_two port rfp rfn ct dbm=-40 f_rf2=2.450g
vrf s m dc 0 sin(0 {sqrt(8*50*1e-3*10**(dbm/10))} {f_rf})
vrf2 m 0 dc 0 sin(0 {sqrt(8*50*1e-3*10**(dbm/10))} {f_rf2})
rrf s port 50
xbal port ct rfp rfn balun n={n_rf} lp={lp_rf}
.ends rf_two
