nf divider: two source branches of 50 + 25 ohm and a 100 ohm load, the noise figure known
vsig sig 0 dc 0 ac 1
rqa_src sig a 50
rqa_loss a out 25
rqb_src 0 b 50
rqb_loss b out 25
rload out 0 100
.control
set num_threads=1
noise v(out) vsig dec 10 1k 100meg 1
setplot noise1
write nf.raw all
set appendwrite
noise v(out) vsig dec 10 1k 100meg 1
setplot noise3
write nf.raw all
.endc
.end
