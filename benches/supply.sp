autora supply: the whole circuit on one bond wire (1 nh, 0.2 ohm) in each of vdd, vddlo and vss, lo running, -40 dbm rf
.include blocks.inc
.include ports.inc
.param vdd=1.2
.option klu

* the board's ground is node 0, the chip's is vss
vdd vdd_pad 0 {vdd}
rwire vdd_pad vdd_w 0.2
lwire vdd_w vdd 1n
vddlo vddlo_pad 0 {vdd}
rwire_lo vddlo_pad vddlo_w 0.2
lwire_lo vddlo_w vddlo 1n
rwire_ss 0 vss_w 0.2
lwire_ss vss_w vss 1n
iref vdd_pad iref 10u

xlo loip loin lo_port
xrf rfport rfp rfn vref rf_port dbm=-40
xdut rfp rfn loip loin ifout vref iref vdd vddlo vss autora_top
cload ifout 0 1p

* 110 ns for the wires' ringing with the on-chip decoupling to die, then 40 ns of lo periods
.control
set num_threads=1
save v(vdd) v(vddlo) v(vss)
tran 20p 150n 0 20p
write supply.raw
.endc
.end
