# Review table

Each finding of the design review (`doc/design_review.rst`) with the test or run that shows it
closed, and its result now. Figures are from the whole `signoff run` of both configurations in
`.ci/run` on a clean clone of commit c778d5b (2026-12-23, 1482 s on 8 cores), with the quad's extracted layout
and the other blocks as schematics, unless the line names another run.

| finding | test or run | result now |
|---|---|---|
| R1 LO buffer power | `conv.power_mw` and `conv.lobuf_power_mw` at tt | 5.08 mW in all at tt, 2.27 mW of it in the LO buffer (limit 6 mW; 4.91 and 2.11 mW with the quad's schematic). The buffer's edges at the quad gates are 57.9 to 66.4 ps at tt on the extracted quad, against the plan's 40 ps, which takes 6.24 mW in all at tt; listed as out of reach within the power, with the attempts in `doc/failures.md` |
| R2 gain referred to the port, 12 to 18 dB window | `conv.gain_db`, `comp.gain_dev_db` at tt, slow and fast; the four crossings in `doc/crossings.md` | 16.35 to 17.51 dB over tt, slow and fast, inside the plan's 12 to 18 dB window; gain change at -20 dBm at most 0.072 dB. At the crossings (`make crossings` at da6a11f, `doc/crossings.md`) 14.20 dB (ss, 1.08 V, -20 C, bcs passives) to 19.02 dB (ff, 1.32 V, 85 C, wcs passives), gain change at most 0.092 dB: that last crossing is 1.0 dB above the window, whose upper bound guards the -20 dBm swing at the low supply; at 1.32 V the swing has room and `comp` holds |
| R3 offset budget | `lo_only.if_offset_mv`, 20 seeds at tt; `make mismatch` (`doc/mismatch.md`) | worst 8.05 mV (seed 18) against 60 mV (3.01 mV with the quad's schematic); mean and 3 sigma in `doc/mismatch.md` |
| R4 VREF carries the IF current | `comp.vref_ripple_large_mv` at every corner; VREF's noise inside `nf` | VREF ripple 4.6 to 5.3 mV peak to peak at -20 dBm |
| R5 frozen benches must freeze | `stb`, `nf`, `ifbw` print the leg resistances and fail when the off legs are under 100 times the on legs | on 145 to 202 ohm, off at least 7.3 Mohm over the three corners |
| R6 source noise in frozen benches | `nf` with R_eq from the half-winding loaded by the quad in the same run, split into the 50 ohm source's share and the balun's own loss; pytest on a resistor network | R_eq 139 ohm at tt with the quad on the half-winding (172 + j12 ohm), 77% of it the source's; the judged figure is now T1's |
| R7 a dead mixer must not pass | pytest: a 1.97 MHz tone reads 1.97, a line or an exponential with no tone fails, an unsettled tone fails, a run shorter than one IF period fails, and a one-period window with the IF's second harmonic and a bending drift reads 2.000 MHz | passes. `conv` now fits one IF period after its settle (design review W2), which is shorter than R7's two periods: the frequency is fitted with the IF's second harmonic and a straight line, and reads 1.9965 to 2.0005 MHz over the corners against the 1 % of the row; without the harmonic one period read 2.0147 MHz at slow (`doc/step_study.md`) |
| R8 model square wave counted twice | pytest: 1 mV at 2.442 GHz from an ideal source gives G x 1 mV at 2 MHz in the compiled model, with G = k a1 / 2; `model.gain_err_db` at every corner | pytest passes; the model's gain is 0.26 to 0.54 dB under the transistors' at tt, slow and fast (limit 1 dB) |
| R9 start-up and mismatch CPU time | `startup` at every corner; `lo_only` carries both isolation and offset; CI wall time printed by `.ci/run` | settle at most 6.33 us (limit 10); `.ci/run` 1482 s on 8 cores at c778d5b, both configurations at once, with the model bench and its planted fault |
| S1 VREF buffer inside the TIA loop | `stb` with the real bias block driving VREF and the centre tap; `vref_stb` row at every corner | TIA at least 74.9 degrees; VREF buffer at least 62.1 degrees (55.0 degrees at fast before its decoupling was raised). Both benches now take a fresh operating point after their gate-level transient: before that, state A of `vref_stb` had settled on a second solution and the planted fault's `stb` hung (`doc/failures.md`) |
| S2 VREF buffer current | `comp` at every corner; `comp` once at tt with the kit's mismatch libraries and seed 7 (run by hand from the deck that signoff wrote, 2026-12-22, on the schematics of the first circuit) | gain change at most 0.072 dB at -20 dBm over the corners, VREF ripple at most 5.3 mV peak to peak. The seed-7 `comp` run (0.003 dB) was on the first circuit and was not repeated on this one |
| T1 noise figure optimistic by construction | `nf.nf_dsb_db` (judged), `nf.gain_gap_db`, `nf.nf_frozen_db` at tt; pytest: a 2.5 dB gap multiplies F - 1 by 1.78 | 10.55 dB at tt (limit 12, aim 10.5; 10.53 dB with the quad's schematic): frozen 9.66 dB, gain gap 0.83 dB (10.93 dB switching against 11.76 dB frozen, both to the source EMF). The first circuit read 13.10 dB on this figure; the attempts are in `doc/failures.md`. pytest passes |
| T2 start-up passed a dead or latched circuit | `startup` at every corner with every final value held to its window; pytest: a flat-zero trace and one that follows the ramp fail | met at every corner: settle 5.94 to 6.33 us, ITIA 19.8 to 20.6 uA, LO start settled at the quad's gates in 14 to 136 ns; pytest passes |
| T3 isolation and offset with the LO proved | `lo_only` fails any seed whose LOA or LOB swing falls under 80% of VDD in a period; pytest: a weak LO on either phase fails | every seed's LOA and LOB swing at least 1.25 V at tt (80% of VDD is 0.96 V); pytest passes |
| U1 LO drive margin | the LO buffer's row `lobuf_lo_margin` on `lobuf` (its own configuration, buffer extracted) at every corner | met: 0.0013 dB lost at -3 dBm at tt, 0.075 dB at slow and 0.0007 dB at fast (limit 0.5 dB; `signoff run signoff/autora_lobuf.toml` at 0f76756), with class A split-gate front stages; the earlier self-biased buffer lost 2.33 dB at slow. The buffer takes 3.04 mW at tt in its own bench |
| U2 supply decoupling | the project's row `supply_ripple` on `supply` (one bond wire of 1 nH and 0.2 ohm in each of VDD, VDDLO and VSS) at every corner | with no decoupling this bench read 203 mV peak to peak on VDDLO and 2.6 mV on VDD at tt (the 83 mV on VDD of the review was not reproduced here); with the drawn LO buffer's 8.8 pF behind 5.6 ohm and the bias block's 29.4 pF, 11.8 mV on VDDLO and 0.15 mV on VDD at tt (`signoff sim ... supply --corner tt` at 32e698d, bias block as its schematic); the other corners are in the CI run |
| U3 the model's 1 dB point | the model bench runs the transistors at -12 dBm beside its -40 dBm run and fits the swing limit's sharpness `n_lim` to their compression; `doc/linearity.md` gives both | at tt the transistors compress 1.31 dB at -12 dBm and `n_lim` comes to 3.14 (`signoff sim ... model --corner tt` at ff14ef1 with the LO buffer mid-redesign, where `model.gain_err_db` read 1.84 dB); `make linearity` was not run again, so `doc/linearity.md` still holds the run of c0f43ff |
| U4 isolation after extraction | `lo_only` without mismatch at three neutraliser sizes on the extracted quad; `lo_only` over 20 seeds at tt on the whole extracted core (`make mismatch`) | 2.32 um left +0.59 mV of LO at RF in phase with LOA at tt (39.8 dB), 1.9 um +0.04 mV (52.9 dB), and 1.8 um was taken; over the 20 seeds on every block's extraction the worst isolation is 51.2 dB (seed 5), aim 45 dB, and the worst IF offset 2.31 mV (`doc/mismatch.md`, the CI run of c4d19f7) |
| U5 IF bandwidth on the switching circuit | `ifbw`: two RF tones (2 and 10 MHz of IF) in one transient of the whole circuit, and a one-pole fit through their gains; pytest on known gains and a known pole | the stretch row is judged on this figure in the CI run; the frozen quad's AC response stays as `ifresp`, for the datasheet curve |
| V3 RF tuning out of the quad | LVS of `autora_quad` and `autora_rftune`; the tuning cell's row on `tune` | both match; the half-winding's \|X/R\| is 0.051 at tt, 0.100 at slow and 0.202 at fast (limit 0.25); `conv` at tt read 17.503 dB with the four-port quad and the tuning cell (17.514 dB before) |
| V5 LO wiring in the budget | `layout/floorplan.py` puts 7.7 fF on each LO phase in `autora_top`; `conv.lobuf_power_mw` at tt | the LO buffer takes 2.96 mW and the chip 5.77 mW at tt in `conv` on the whole extracted core (`signoff sim signoff/autora.toml conv --corner tt` at 0f76756), under the 6 mW limit and over the buffer's 2.6 mW share |
| W1 LO buffer at rest | `lobuf_lo_off_quiet` and `lobuf_lo_off_rest` on the LO buffer's own bench at every corner; `make lobuf-crossings` (`doc/lobuf_crossings.md`); `make crossings` (`doc/crossings.md`); the planted faults `lobuf_rail_path` and `lobuf_latch_open` | fixed: the class A front runs from the analog rail (port VDDA), so the drivers' current no longer reaches its pMOS. With the LO off the extracted buffer swings at most 0.18 mV 50 ns after the step at every corner and at the seven crossings, with the phases at least 0.99 VDD apart; start-up at ff, 1.32 V, 85 C, wcs settles in 8.1 us. The patch that puts the front back on vddi oscillates at fast (1288 mV) and is caught by the LO-off row; the open latch rests mid-rail and is caught by the rest-level row. Edges are 41.8 ps at tt, 0.2 ps slower than before, in `signoff/pending` under `lobuf_edges` |
| W2 sign-off inside its budget | the core-seconds table of the clean-clone CI run (`doc/core_seconds.md`), the step study (`doc/step_study.md`), `.ci/run`'s wall time | 8170 core-seconds and 1102 s on 8 cores at 1f31727 (about 25 000 and 3951 s at c4d19f7), 2 % over the 8 000 after three recorded attempts, in `signoff/pending`. The final run at 66fb871, whose only change to the runs is the mid-rail start of six whole-circuit benches, took 1499 s and 10 788 core-seconds, with the benches that it did not change 22 to 60 % slower than at 1f31727, so the machine was slower; its wall time is 1 s inside the 25 minutes. Every row, corner, seed and fault stays |
| W4 records on the drawn core | README and `doc/datasheet.md` against the CI run of 66fb871; `doc/mismatch.md` from its 20 seeds; `make crossings` and `make lobuf-crossings` (see the records for their commit) | done; `make plots` was run at 15f1a82, before the LO buffer's front moved to VDD, and `make linearity` was not run again, so the datasheet's curves, `doc/linearity.md` and the model's parameter table say which run they come from |
| X1 the CPU budget by bench | `doc/core_seconds.md`, made by `autora/cost.py` from the CI run's folders | at 1f31727 comp 1211, the model bench 1239, lo_only 874 and conv 648 core-seconds were the largest runs; nf fell from 774 to 153 with its transient on KLU; the LO buffer's two planted faults rerun its bench for 530 and 496. The table in `doc/` is the final run's, on the slower machine |
