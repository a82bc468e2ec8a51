# Transient step of conv and comp

The `conv` and `comp` benches are 2.44 GHz transients of the whole circuit, and they set the time of CI.
Their step is set by ngspice's truncation-error control (`method=gear reltol=1e-4`, the [spice] options of
`signoff/autora.toml`), not by the maximum step. With the old 4 ps cap, 25 to 49% of the steps sat at the cap.
With a 20 ps cap the largest step taken was 7.8 to 13.6 ps at every corner, so any cap above about 14 ps gives
the same run. The decks now use `tran 20p ... 0 20p`, which keeps at least 20 points in each LO period should
the error control ever let the step grow.

The shorter run comes from the settling time. `conv` now settles for 100 ns instead of 300 ns before its
2.2 IF periods (1.2 us in all), and `comp` ends 100 ns plus 2.2 IF periods after its RF step (2.6 us). The RF
step time (`measure.COMP_STEP`) and the saved vectors are unchanged.

## Results

Every run below is `signoff sim signoff/autora.toml BENCH --corner CORNER --samples 0` on the schematics,
with the deck's `tran` line changed. Points is the number of time points in the raw file, and time is the wall
time of the ngspice run. The machine was shared (8 cores, load average 5 to 9), so the point count is the
figure to compare, and the wall times scatter by 20% or more from load alone.

### conv

| tran | corner | gain_db | if_mhz | power_mw | tone_snr_db | points | time (s) |
|---|---|---|---|---|---|---|---|
| 4p 1.4u (reference) | tt | 15.532 | 2.0004 | 5.3138 | 50.9 | 516501 | 589 |
| 4p 1.4u (reference) | slow | 14.689 | 2.0002 | 3.918 | 49.4 | 430864 | 449 |
| 4p 1.4u (reference) | fast | 15.137 | 2.0002 | 7.0863 | 48.9 | 513568 | 576 |
| 20p 1.4u | tt | 15.524 | 2.0004 | 5.3136 | 49.0 | 507924 | 583 |
| 20p 1.4u | slow | 14.695 | 2.0002 | 3.9178 | 48.8 | 393309 | 448 |
| 20p 1.4u | fast | 15.131 | 2.0002 | 7.0867 | 48.8 | 499177 | 592 |
| 20p 1.2u (chosen) | tt | 15.526 | 2.0000 | 5.3138 | 49.2 | 437325 | 509 |
| 20p 1.2u (chosen) | slow | 14.698 | 1.9997 | 3.9175 | 49.2 | 346382 | 408 |
| 20p 1.2u (chosen) | fast | 15.135 | 1.9996 | 7.0867 | 49.5 | 439903 | 581 |

The chosen run is within 0.009 dB of the reference gain at every corner (the limit of the study was 0.05 dB),
and the IF frequency, power and tone stay put. It has 14 to 20% fewer points.

### comp

| tran | corner | gain_small_db | gain_large_db | gain_dev_db | points | time (s) |
|---|---|---|---|---|---|---|
| 4p 2.8u (reference) | tt | 15.532 | 15.536 | 0.0041 | 876667 | 888 |
| 4p 2.8u (reference) | slow | 14.689 | 14.723 | 0.0344 | 783542 | 673 |
| 4p 2.8u (reference) | fast | 15.137 | 15.128 | 0.0093 | 883011 | 858 |
| 20p 2.8u | tt | 15.524 | 15.525 | 0.0006 | 785000 | 958 |
| 20p 2.8u | slow | 14.695 | 14.712 | 0.0166 | 601314 | 748 |
| 20p 2.8u | fast | 15.131 | 15.117 | 0.0140 | 803850 | 1002 |
| 20p 2.6u (chosen) | tt | 15.524 | 15.524 | 0.0002 | 747514 | 968 |
| 20p 2.6u (chosen) | slow | 14.695 | 14.721 | 0.0258 | 571200 | 748 |
| 20p 2.6u (chosen) | fast | 15.131 | 15.116 | 0.0152 | 761714 | 1036 |

Both gains of the chosen run are within 0.012 dB of the reference and the gain change within 0.009 dB. It has
14 to 27% fewer points. Its wall times are longer than the reference's because the 20 ps runs met a higher load.

## Settling

The settling time was read from the 4 ps reference runs by ending the fit window earlier in the same data.

| end of conv's window | tt gain_db | slow gain_db | fast gain_db |
|---|---|---|---|
| 1.40 us (300 ns settled) | 15.532 | 14.689 | 15.137 |
| 1.20 us (100 ns) | 15.535 | 14.692 | 15.140 |
| 1.15 us (50 ns) | 15.534 | 14.689 | 15.140 |
| 1.13 us (30 ns) | 15.532 | 14.677 | 15.139 |
| 1.12 us (20 ns) | 15.531 | 14.655 | 15.136 |
| 1.11 us (10 ns) | 15.530 | not settled | 15.125 |

The start from the operating point takes about 40 ns at slow, the slowest corner. At 100 ns the gain is
within 0.004 dB of the 300 ns figure at every corner, and the measurement's own settling check still guards
the run. After `comp`'s RF step the large-signal gain moved by at most 0.011 dB for windows ending anywhere
from 2.55 to 2.8 us.

## Looser error control

A run of `conv` with `option reltol=1e-3` ahead of its 20 ps, 1.2 us `tran` had about a third of the points
(169129, 128172 and 164821) and took 222, 174 and 209 s. Against the 4 ps reference its gain moved by -0.17 dB at
tt (15.364), +0.015 dB at slow (14.704) and -0.16 dB at fast (14.977), and the tone stood only 41 to 43 dB over
the residual, so it was not taken.
