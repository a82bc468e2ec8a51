autora model noise: the tia's output noise with the quad frozen at the nf bench's levels, state a then state b
* the gate levels and r_eq's parts come from the blocks run, as .csparam lines ahead of this deck

vdd vdd 0 {vdd}
vna vbna 0 {mean_n_on}
vpa vbpa 0 {mean_p_on}
vnb vbnb 0 {mean_n_off}
vpb vbpb 0 {mean_p_off}
xf ifout vbna vbnb vbpa vbpb vdd frozen_tia

.control
set num_threads=1
alter @r.xf.rqa_src[resistance] = $&const.req_src
alter @r.xf.rqb_src[resistance] = $&const.req_src
alter @r.xf.rqa_loss[resistance] = $&const.req_loss
alter @r.xf.rqb_loss[resistance] = $&const.req_loss
save all
noise v(ifout) v.xf.vsig dec 20 1k 100meg 1
setplot previous
write model_noise.raw all
set appendwrite

alter vna dc = $&const.mean_n_off
alter vpa dc = $&const.mean_p_off
alter vnb dc = $&const.mean_n_on
alter vpb dc = $&const.mean_p_on
save all
noise v(ifout) v.xf.vsig dec 20 1k 100meg 1
setplot previous
write model_noise.raw all
.endc
.end
