# Review table

Each finding of the design review (`doc/design_review.rst`) with the test or run that shows it
closed, and its result now. Figures are from the whole `signoff run signoff/autora.toml` of
`.ci/run` on a clean clone of commit 9a3c0c7 (2026-12-22), on the schematics (all blocks as
transistors, no layout), unless the line names another run.

| finding | test or run | result now |
|---|---|---|
| R1 LO buffer power | `conv.power_mw` and `conv.lobuf_power_mw` at tt | 5.31 mW in all, 2.20 mW of it in the LO buffer (limit 6 mW). The buffer's edges at the quad gates are 56 to 62 ps at tt against the plan's 40 ps |
| R2 gain referred to the port, 12 to 18 dB window | `conv.gain_db`, `comp.gain_dev_db` at tt, slow and fast | 14.69 to 15.53 dB; gain change at -20 dBm at most 0.034 dB. The crossing ff at 1.08 V is not run yet (listed) |
| R3 offset budget | `lo_only.if_offset_mv`, 20 seeds at tt | worst 3.52 mV (seed 7) against 60 mV; the datasheet's 3 sigma is not written yet |
| R4 VREF carries the IF current | `comp.vref_ripple_large_mv` at every corner; VREF's noise inside `nf` | VREF ripple 4.0 to 4.5 mV peak to peak at -20 dBm |
| R5 frozen benches must freeze | `stb`, `nf`, `ifbw` print the leg resistances and fail when the off legs are under 100 times the on legs | on 145 to 187 ohm, off at least 7.2 Mohm over the three corners |
| R6 source noise in frozen benches | `nf` with R_eq from the balun model in the same run, split into the 50 ohm source's share and the balun's own loss; pytest on a resistor network | NF 11.27 dB at tt (9.24 dB in an earlier run that counted the balun's loss as source noise). The source-referred gain that `nf` implies (19.7 dB) stays 2.5 dB above what `conv` measures once the port's mismatch is allowed for, so the estimate may be optimistic: listed in `signoff/pending` |
| R7 a dead mixer must not pass | pytest: a 1.97 MHz tone reads 1.97, a line or an exponential with no tone fails, an unsettled tone fails | passes |
| R8 model square wave counted twice | pytest on the model | the model is not built yet (listed) |
| R9 start-up and mismatch CPU time | `startup` at every corner; `lo_only` carries both isolation and offset; CI wall time printed by `.ci/run` | settle at most 6.34 us (limit 10); `.ci/run` 988 s on 8 cores |
| S1 VREF buffer inside the TIA loop | `stb` with the real bias block driving VREF and the centre tap; `vref_stb` row at every corner | TIA at least 65.3 degrees; VREF buffer at least 61.6 degrees (55.0 degrees at fast before its decoupling was raised) |
| S2 VREF buffer current | `comp` at every corner; `comp` once at tt with the kit's mismatch libraries and seed 7, the draw of the worst `lo_only` offset (run by hand from the deck that signoff wrote, 2026-12-22) | gain change at most 0.034 dB at -20 dBm over the corners; 0.003 dB with seed 7, VREF ripple 4.27 mV peak to peak |
