# Transient step, solver and windows of the whole-circuit benches

Every whole-circuit bench is a transient of the extracted core at 2.44 GHz, and its cost is the number of time
points times the cost of a point. With `method=gear` the truncation-error control sets the step, not the
maximum step: at reltol=1e-4 the median step is 3 to 6 ps, so a cap of 20 ps only guards it. Three levers are
used. KLU replaces ngspice's default sparse solver wherever a bench runs no `.noise`, each bench simulates only
the window that its figures need, and the Newton tolerance (reltol) is loosened only where the figures hold.

## Settings

| bench | run | step cap | reltol | solver | figures judged to |
|---|---|---|---|---|---|
| `conv` | 100 ns, then one IF period (600 ns) | 20 ps | 1e-4 | KLU | gain 0.05 dB, IF 1 % |
| `conv` in `autora_quad.toml` | the same | 20 ps | 3e-4 | KLU | gain 0.05 dB |
| `comp` | 100 ns, one IF period at -40 dBm, the step, 100 ns, one IF period at -20 dBm (1.2 us) | 20 ps | 1e-4 | KLU | compression 0.01 dB |
| `lo_only` | 108 ns, then two windows of 100 LO periods (190 ns) | 6 ps | 1e-3 | KLU | isolation 0.5 dB, offset 0.2 mV |
| `ifbw` | 100 ns, then one period of the 2 MHz tone (600 ns) | 20 ps | 1e-3 | KLU | stretch bandwidth 2 % |
| `nf` | 100 ns, then one IF period (600 ns) | 20 ps | 3e-4 in the transient, 1e-4 for `.noise` | KLU in the transient, default for `.noise` | gain 0.05 dB |
| `startup` | supply ramp 10 us at 1 ns; LO start 300 ns | 1 ns; 20 ps | 1e-3; 3e-4 | KLU | settle 2 % |
| `supply` | 110 ns, then 40 ns | 20 ps | 1e-4 | KLU | ripple 2 % |
| `lobuf` (own configuration) | 60 ns, the LO copies from LOA and LOB held mid-rail in the operating point | 4 ps | 1e-4 | KLU | the rows as before |
| `stb`, `vref_stb` | gate levels 40 ns | 20 ps | 1e-3 in the transient, 1e-4 for the AC runs | KLU | phase margin 0.5 deg |
| `model` (transistor runs) | 100 ns, then one IF period (600 ns) | 20 ps | 1e-3 | KLU | the agreement row's 1 dB |
| `model`, `model_fit` (block run) | LO path 60 ns, from LOA and LOB held mid-rail in the operating point | 4 ps | 1e-3 in the transient | KLU, default for `.noise` | the model's gain 1 dB |

A deck's own `.option` line follows signoff's header in the run's netlist and overrides the configuration's
reltol, and an `option` command in a deck's control block sets it for the analyses that follow. ngspice runs no
`.noise` on KLU and cannot leave KLU within a run, so the model's noise at the frozen levels is a deck of its own
(`benches/model_noise.sp`), and `nf` is a command bench (`autora/nf.py`) that runs its transient on KLU
(`benches/nf_tran.sp`) and then its noise on the default solver (`benches/nf_noise.sp`), the gate levels passed as
parameters. The study tool makes deck variants only, so `make step-reference` leaves `nf` out since that split;
its transient is conv's circuit at -40 dBm, and its reference is the 1e-4 row below.

## Reference and runs

The reference is reltol=1e-4 on the default solver. Unless a line says otherwise the runs were made on the
extracted core of commit e3cb5d2 (every block extracted, the LO buffer before its rest-state repair), with
`signoff sim` and `--samples 0`, in the work tree of this study. The variant decks come from
`python3 -m autora.study LABEL "OPTIONS" [--tran "tran ..."] BENCH...`, which writes each deck with its own step
control replaced and a configuration that includes `signoff/autora.toml`, and `make step-reference` runs the
reference of every bench again. `python3 -m autora.study windows BENCH --end ...` reads a run's raw files cut
short, by the bench's own measurement, which gives the shorter windows without another run. The machine was
shared (load 3 to 12 on 8 cores), so the seconds below compare runs of one batch only; the core-seconds of the
chosen settings are those of the CI run in `doc/core_seconds.md`.

### KLU

A 100 ns run of `conv` at tt took 47 s on KLU against 81 s on the default solver (27332 and 27378 time
points). Over 50 to 100 ns IFOUT differed by at most 12 uV (2.4 mV rms of signal), the RF port by 16 uV, and the
mean VDDLO current by 1 part in 10^5. KLU is taken in every bench that runs no `.noise`.

### conv

One IF period after a 100 ns settle replaces 2.2 periods after 100 ns. Over one period a free frequency trades
against the drift of the mean level and against the IF's second harmonic (about 45 dB down), so the gain is now
taken from a fit at the known IF with the second harmonic and a straight line, and the frequency from a free fit
with the same terms. The settling check fits each half of the window with an offset and the tone alone.

| setting | corner | gain_db | if_mhz | power_mw | if_offset_mv |
|---|---|---|---|---|---|
| CI run of c4d19f7: 2.2 periods, 1.2 us, reltol=1e-4 | tt / slow / fast | 17.54 / 16.40 / 17.17 | 2.0002 / 2.0007 / 2.0003 | 5.77 / 4.41 / 7.24 | 0.5 / -0.7 / 2.2 |
| one period, 600 ns, reltol=1e-4 (chosen) | tt / slow / fast | 17.532 / 16.407 / 17.150 | 1.9966 / 2.0004 / 1.9992 | 5.768 / 4.407 / 7.240 | 0.51 / -0.73 / 2.15 |
| reltol=3e-4, KLU | tt / slow / fast | 17.526 / 16.434 / 17.126 | 1.9863 / 1.9982 / 1.9978 | 5.771 / 4.409 / 7.249 | 0.55 / -0.43 / 2.17 |
| reltol=1e-4, trtol=20 | tt | 17.527 | 1.9868 | 5.771 | 0.54 |
| reltol=1e-4, trtol=50 | tt | 17.525 | 1.9743 | 5.776 | 0.78 |

The one-period window moves the gain by -0.008, +0.007 and -0.020 dB. reltol=3e-4 holds the gain within
0.027 dB but pulls the one-period frequency to 1.9863 MHz at tt, 0.7 % off against the row's 1 %, and trtol=50
takes it outside (1.9743 MHz), so `conv` stays at 1e-4. The quad's own configuration judges the gain alone and
takes 3e-4; on its netlist (the quad extracted, the other blocks as schematics) the CI run of d4ad087 read
16.648 dB at slow against 16.58 dB in the CI run of c4d19f7 (2.2 periods at 1e-4), and the window and the step
were not separated there. Earlier frequency fits over one period read 2.0147 MHz at slow with no harmonic in the fit, and 1.9 to
2.2 MHz with a quadratic or cubic drift term, so the fit must not gain more terms without a longer window. A half
period read 1.0 dB low at slow and fast and was not taken.

### comp

| setting | corner | gain_small_db | gain_large_db | gain_dev_db |
|---|---|---|---|---|
| CI run of c4d19f7: 2.2 periods each, 2.6 us | tt / slow / fast | | | 0.029 / 0.036 / 0.079 |
| one period each, 1.2 us, reltol=1e-4 (chosen) | tt / slow / fast | 17.533 / 16.407 / 17.150 | 17.512 / 16.385 / 17.071 | 0.0208 / 0.0224 / 0.0798 |
| reltol=3e-4, KLU | tt / slow / fast | 17.526 / 16.435 / 17.126 | 17.496 / 16.388 / 17.040 | 0.0296 / 0.0467 / 0.0853 |

reltol=3e-4 moves the compression by +0.024 dB at slow, over the 0.01 dB of this study, so `comp` stays at 1e-4.
The shorter windows move it by -0.008, -0.014 and +0.001 dB against the CI run's longer ones.

Half an IF period a level was read from the `comp` raw files of the clean-clone CI run of d4ad087, by the same
fit over the last half period before each level's end (and over the first half period after each settle): the
gains moved by 0.07 to 1.5 dB, and two fits failed (no tone, or not settled), so `comp` keeps one period a level.

### lo_only

Three seeds (1 to 3) of the kit's mismatch at tt. The reference is the previous deck: 100 ns, then two windows of
200 LO periods (265 ns), 4 ps cap. Seed 1's isolation still rises by about 2 dB a 100 ns at the end of that run,
so a shorter run reads it lower, which is the safe side; the worse of the two windows is judged.

| setting | isolation, seeds 1 / 2 / 3 (dB) | offset (mV) | seconds a seed |
|---|---|---|---|
| 265 ns, 200-period windows, 4 ps, reltol=1e-4 (reference) | 58.44 / 62.46 / 58.56 | 1.242 / 1.663 / 1.245 | 512 to 566 |
| the same cut at 183 ns, 100-period windows | 57.98 / 62.56 / 58.65 | 1.291 / 1.617 / 1.222 | |
| the same cut at 190 ns | 58.17 / 62.54 / 58.63 | 1.286 / 1.627 / 1.226 | |
| 183 ns, 20 ps, reltol=1e-4 | 57.93 / 62.50 / | 1.269 / 1.613 / | 522 to 601 |
| 183 ns, 20 ps, reltol=1e-3 | 56.88 / 61.56 / 58.30 | 1.497 / 1.778 / 1.165 | 153 to 188 |
| 183 ns, 4 ps, reltol=1e-3 | 58.00 / 62.56 / 58.67 | 1.290 / 1.616 / 1.230 | 231 to 241 |
| 182 ns, 4 ps, reltol=1e-3, KLU | 57.97 / 62.12 / 58.67 | 1.291 / 1.746 / 1.229 | 93 to 98 |
| 182 ns, 8 ps, reltol=1e-3, KLU | 57.81 / 62.05 / 58.72 | 1.428 / 1.783 / 1.172 | 45 to 52 |
| 182 ns, 12 ps, reltol=1e-3, KLU | 57.58 / 61.69 / 58.72 | 1.482 / 1.867 / 1.152 | 50 to 57 |
| 182 ns, 6 ps, reltol=1e-3, KLU | 57.93 / 62.11 / 58.68 | 1.309 / 1.728 / 1.199 | 42 to 48 |
| 190 ns, 6 ps, reltol=1e-3, KLU (chosen) | 58.15 / 62.14 / 58.67 | 1.303 / 1.716 / 1.203 | 44 to 47 |

The chosen setting is within 0.32 dB and 0.06 mV of the reference. At reltol=1e-3 the step at the RF port must
stay capped: the 20 ps cap lost 1.1 dB of isolation on seed 1. Every `lo_only` run reads its offset in mV with a
good seed under a thirtieth of the 60 mV limit, which signoff takes for a missing prefix unless the bench lists
it in `as_printed`, as `signoff/autora.toml` now does.

Windows of 50 LO periods, cut at 149 ns by `python3 -m autora.study windows lo_only --set LO_ONLY_PERIODS=50`
from the 20 seeds of the clean-clone CI run of d4ad087, moved the isolation by -0.84 to +0.10 dB and the offset
by -0.11 to +0.19 mV against that run's own 100-period windows at 190 ns: over this study's 0.5 dB, so `lo_only`
keeps them.

### ifbw

| setting | corner | bw_mhz | drop_10mhz_db |
|---|---|---|---|
| CI run of c4d19f7: 650 ns, reltol=1e-4 | tt / slow / fast | 12.4 / 12.9 / 13.2 | |
| 600 ns, reltol=1e-4, KLU | tt / slow / fast | 12.418 / 12.909 / 13.178 | 2.060 / 1.939 / 1.876 |
| 600 ns, reltol=1e-3 (chosen, here on the default solver) | tt / slow / fast | 12.646 / 12.895 / 13.324 | 2.002 / 1.942 / 1.844 |

The stretch row gates nothing and reads 2.4 MHz over its limit, so its bandwidth is taken to 2 %.

### nf, startup, supply, stb and vref_stb

| bench | setting | corner | figures |
|---|---|---|---|
| `nf` | CI run of c4d19f7 | tt | nf_dsb_db 10.58, fc_khz 280 |
| `nf` | 600 ns, reltol=1e-4 | tt | nf_dsb_db 10.560, gain_tran_db 17.604, gain_gap_db 0.857, fc_khz 280.03; 1136 s |
| `nf` | 600 ns, transient at reltol=3e-4 (chosen) | tt | nf_dsb_db 10.585, gain_tran_db 17.589, gain_gap_db 0.880, fc_khz 280.05; 725 s |
| `nf` | the same on KLU, in `nf_tran.sp`, noise in `nf_noise.sp` (chosen; `signoff sim signoff/autora.toml nf --corner tt --samples 0` on the extracted core of d8e4e26, 2026-12-24) | tt | nf_dsb_db 10.583, gain_tran_db 17.589, gain_gap_db 0.876, fc_khz 280.07; transient 155 s, noise 4 s on a quiet machine |
| `startup` | CI run of c4d19f7 | tt / slow / fast | settle_us 6.36 / 6.27 / 5.94 |
| `startup` | ramp at reltol=1e-3, LO start 20 ps at 1e-4, KLU | tt / slow / fast | settle_us 6.3575 / 6.2735 / 5.9395; lo_settle_us 0.228 / 0.257 / 0.224 |
| `startup` | ramp at reltol=1e-3, LO start 20 ps at 3e-4, KLU (chosen) | tt / slow / fast | settle_us 6.3575 / 6.2735 / 5.9395; lo_settle_us 0.239 / 0.256 / 0.237 |
| `startup` | everything at reltol=1e-3, default solver | tt / slow / fast | tt failed: the LO start's pMOS gate levels were not within 1 mV of their final value by 300 ns |
| `supply` | CI run of c4d19f7: 4 ps cap | tt / slow / fast | ripple_mv 14.5 / 6.8 / 25.1 |
| `supply` | 20 ps, reltol=1e-4 (chosen) | tt / slow / fast | ripple_mv 14.45 / 6.79 / 25.40 |
| `supply` | 20 ps, reltol=1e-3 | tt / slow / fast | ripple_mv 13.64 / 6.24 / 25.11 |
| `stb` | CI run of c4d19f7 | tt / slow / fast | pm_deg 91.4 / 68.1 / 80.1 |
| `stb` | gate levels at 4 ps, reltol=1e-4 | tt | pm_a_deg 108.36, r_leg_on 160.91 |
| `stb` | gate levels at 20 ps, reltol=1e-3, KLU (chosen) | tt / slow / fast | pm_deg 91.35 / 68.12 / 80.13; tt pm_a_deg 108.44, r_leg_on 161.83 |
| `vref_stb` | CI run of c4d19f7 | tt / slow / fast | pm_deg 65.9 / 67.5 / 64.6 |
| `vref_stb` | gate levels at 20 ps, reltol=1e-3, KLU (chosen) | tt / slow / fast | pm_deg 65.93 / 67.50 / 64.63 |

`lobuf` on KLU read gain_lost_db -0.0013 / 0.0750 / 0.00055, lo_off_swing_mv 0.183 / 0.154 / 1288.7 and
edge_ps 41.59 at tt, the CI run of c4d19f7's figures, in 104 to 127 s a corner.

The LO start's figure is the pMOS gates' settling into a 1 mV band around a level near 0 V (a time constant near
70 ns), which a loose Newton tolerance spreads. The transient of `stb` and `vref_stb` only sets the frozen gate
levels, and it carries every copy of the bench, so it was the larger part of those benches (about 300 s of
340 s at tt under load); at 20 ps and 1e-3 on KLU they take 15 to 32 s.

### model and model_fit

The `model` bench compares the behavioural model's conversion gain with the transistors' at each corner
(`model.gain_err_db`, at most 1 dB) and fits the sharpness of the model's swing limit (`n_lim`) to the
transistors' compression at -12 dBm. For that it runs conv's whole circuit twice (`benches/model_tran.sp`, at
-40 dBm and at -12 dBm) beside its block runs. The model's own gain row (`model_conv_gain`) is judged by the
`model_fit` bench, which makes the same block runs and the same model run with no transistor run, so the
planted TIA fault reruns only that bench.

The transistors' runs now settle for 100 ns and end after one IF period (600 ns in all, from 650 ns). They run
at reltol=1e-3 on KLU through the deck's own `.option` line, which overrides the 1e-4 of the header. The 20 ps
step cap is unchanged.

#### Transistor runs

The reference is the previous deck (reltol=1e-4, 650 ns). The rows cut at 600 ns are the reference's own data
ended at 600 ns, so they show the shorter settling alone. tran_gain_db is the gain at -40 dBm and tran_comp_db
the gain at -40 dBm less the gain at -12 dBm. model_gain_db, n_lim and gain_err_db take each corner's block fit
from the `model_fit` runs, fit the knee to that row's compression and run the model. Points are the time points
of the -40 dBm and -12 dBm runs, and core-seconds are user plus system time of each ngspice run, added.
The machine was shared (8 cores, load 8 to 12), so the points are the figure to compare.

| setting | corner | tran_gain_db | tran_comp_db | model_gain_db | gain_err_db | n_lim | points | core-seconds |
|---|---|---|---|---|---|---|---|---|
| reltol=1e-4, 650 ns (reference) | tt | 17.528 | 1.100 | 17.145 | 0.383 | 4.90 | 118392 / 99632 | not timed alone |
| reltol=1e-4, 650 ns (reference) | slow | 16.407 | 1.140 | 15.728 | 0.679 | 3.88 | 94901 / 77947 | 470 + 399 |
| reltol=1e-4, 650 ns (reference) | fast | 17.172 | 1.021 | 16.826 | 0.346 | 5.03 | 143212 / 112724 | 688 + 552 |
| reltol=1e-4, cut at 600 ns | tt | 17.535 | 1.147 | 17.145 | 0.390 | 4.69 | 108866 / 91946 | |
| reltol=1e-4, cut at 600 ns | slow | 16.419 | 1.194 | 15.728 | 0.692 | 3.74 | 87470 / 72065 | |
| reltol=1e-4, cut at 600 ns | fast | 17.151 | 1.003 | 16.826 | 0.326 | 5.12 | 131041 / 103736 | |
| reltol=1e-3, 600 ns (chosen) | tt | 17.533 | 1.076 | 17.145 | 0.388 | 5.02 | 38387 / 35454 | 215 + 167 |
| reltol=1e-3, 600 ns (chosen) | slow | 16.492 | 1.062 | 15.728 | 0.764 | 4.12 | 30950 / 30175 | 120 + 114 |
| reltol=1e-3, 600 ns (chosen) | fast | 17.042 | 0.932 | 16.826 | 0.216 | 5.51 | 49073 / 41326 | 258 + 214 |
| reltol=3e-4, 600 ns | tt | 17.521 | 1.113 | 17.145 | 0.376 | 4.84 | 69450 / 58763 | 341 + 290 |
| reltol=3e-4, 600 ns | slow | 16.444 | 1.169 | 15.728 | 0.716 | 3.81 | 53884 / 45233 | 245 + 217 |
| reltol=3e-4, 600 ns | fast | 17.129 | 0.995 | 16.826 | 0.304 | 5.17 | 86865 / 69603 | 404 + 344 |

Against the reference, reltol=3e-4 moves the gain by -0.007, +0.037 and -0.042 dB and the compression by
+0.014, +0.030 and -0.026 dB at tt, slow and fast. reltol=1e-3 moves the gain by +0.005, +0.085 and -0.130 dB
and the compression by -0.024, -0.078 and -0.089 dB, and gain_err_db by at most 0.13 dB against a row judged to
1 dB, at 2.6 times less than the reference at fast, so it was taken once the block run and every other bench
were in the CI run of 8429f7c and sign-off still came to about 10 500 core-seconds (the first choice there was
3e-4, which has 39 to 43% fewer points than the reference and costs 40% less at fast).
The 100 ns settling moves the gain by at most 0.02 dB.

The compression is now read with 20 harmonics of the IF in the fit (`model.compressed_gain`) instead of 5.
At -12 dBm the output clips, and the fit's slope term takes up the harmonics that are left out, so with 5
harmonics the reference's compression at tt moved between 1.00 and 1.30 dB as the window's end slid from 600
to 650 ns, and with 20 it stays between 1.10 and 1.15 dB. The table uses 20 harmonics in every row (with 5 the
tt reference read 1.082 dB).

A fit of the known IF over half an IF period (a 350 ns run) was rejected. On the tt reference it gave 17.59,
17.36 and 17.71 dB for windows ending at 350, 400 and 650 ns, and at -12 dBm its harmonic fit gave no
sensible figure.

#### Fixed sharpness in `model_fit`

`model_fit` takes n_lim = 4 (`model.FIXED_SHARPNESS`), inside the 3.7 to 5.5 that the knee fit gives in the
table. The model's gain at -40 dBm at tt, from the same parameters, reads 17.145 dB for n_lim = 3, 4, 5.05, 6
and 10, and 17.106 dB only for n_lim = 1.5. Its compression at -20 dBm (`model_comp_dev_db`) does depend on
n_lim (0.050 dB at 4, 0.019 dB at 5.05), and no row judges it.

#### Block run

Core-seconds of one `signoff sim` (user plus system time under `/usr/bin/time`, load 8 to 12) at each corner,
before the block run moved to KLU:

| bench | tt | slow | fast |
|---|---|---|---|
| `model` before (reltol=1e-4, 650 ns) | 1591 | not run | not run |
| `model` with the transistor runs above | 1064 | 852 | 925 |
| `model_fit` | 373 | 362 | 382 |
| `model_fit` with tests/faults/tia_feedback_width.patch applied | 408 | not run | not run |

The block run (`benches/model_blocks.sp`, whose 60 ns transient drives three copies of the LO buffer and the
extracted quad at a 4 ps cap) then took 320 to 412 core-seconds of each. It now runs on KLU with its transient
at reltol=1e-3 under the same 4 ps cap, as `lo_only` does, and its two `.noise` runs went to
`benches/model_noise.sp` on the default solver, which takes the frozen levels and R_eq's parts from the block
run's printout. At tt (load 2 to 6) `model_fit` then took 100 s and `model` 448 core-seconds (its own 166 s and
the transistor runs' 155 and 127 s on KLU); model_gain_db read 17.143 dB against 17.145, block_iso_db 65.50 dB
against 65.74, tran_gain_db 17.521 dB against 17.521, and gain_err_db 0.378 dB against 0.376.

The `model` run at fast before that was made after the LO buffer's extraction had changed in the work tree, so
its figures are not in the tables above (the fast row of the chosen setting is from a run of the deck alone). It
read tran_gain_db 17.096, tran_comp_db 0.982, model_gain_db 17.282 and gain_err_db 0.187 dB.

#### Commands

The transistor runs of the table were `benches/model_tran.sp` written as `autora.model.write_deck` writes it
(the corner's header from signoff, the cells' netlist, `benches/ports.inc`, `cells/autora_top.sp`,
`.param rf_dbm=-40` or `-12`), its `tran` line and `.option reltol` line set per row, each run alone as
`/usr/bin/time ngspice -b model_tran.sp` in its own folder with `autora.model.write_spiceinit`'s
`.spiceinit`, at most three at once. The tt reference and the chosen setting at tt and slow are the `model`
bench itself:

```
signoff sim signoff/autora.toml model --corner tt --samples 0 --out /tmp/model_w/ref_tt        # previous deck
signoff sim signoff/autora.toml model_fit --corner CORNER --samples 0 --out /tmp/model_w/fit_CORNER
signoff sim signoff/autora.toml model --corner CORNER --samples 0 --out /tmp/model_w/model_CORNER
```

The model side of each row is `model.fit_knee` and `model.model_conv` on the parameters that `model_fit`
printed at that corner, with n_lim fitted to the row's compression.
