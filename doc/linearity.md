# Linearity from the behavioural model

Every figure here comes from the Verilog-A model (`model/autora.va`), not from the transistors. Its
parameters are the ones that the model bench fitted to the block runs at each corner, and the model runs
in the conv bench's ports (the 1:3 RF balun, 0 dBm LO). Gain is IFOUT over the RF port voltage, as
`conv` takes it; power is the source's available power. The model bench itself compares the model's
gain at -40 dBm with the transistors' at every corner (`model.gain_err_db`).

Run: `signoff sim signoff/autora.toml model --corner tt,slow,fast --samples 0 -j 3 --out build/linearity` at commit 13674c8-dirty, then `python3 -m autora.linearity` on its folders (2026-12-23).
`doc/datasheet_gain_vs_rf_power.png` and `doc/datasheet_two_tone.png` are drawn by the same script.

## Failures

- tt: build/linearity/spec/model/tt/command.log: no figures at all
- slow: build/linearity/spec/model/slow/command.log: no figures at all
- fast: build/linearity/spec/model/fast/command.log: no figures at all
