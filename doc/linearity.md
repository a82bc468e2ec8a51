# Linearity from the behavioural model

Every figure here comes from the Verilog-A model (`model/autora.va`), not from the transistors. Its
parameters are the ones that the model bench fitted to the block runs at each corner, and the model runs
in the conv bench's ports (the 1:3 RF balun, 0 dBm LO). Gain is IFOUT over the RF port voltage, as
`conv` takes it; power is the source's available power. The model bench itself compares the model's
gain at -40 dBm with the transistors' at every corner (`model.gain_err_db`).

Run: `signoff sim signoff/autora.toml model --corner tt,slow,fast --samples 0 -j 3 --out build/linearity` at commit c0f43ff, then `python3 -m autora.linearity` on its folders (2026-12-23).
`doc/datasheet_gain_vs_rf_power.png` and `doc/datasheet_two_tone.png` are drawn by the same script.

## Summary

The model's two-tone products understate the transistors', which read higher IM3 at tt, slow and fast, so
none is given in the datasheet. The IM3 and IIP3 figures here are the model's alone.

| corner | gain at -50 dBm (dB) | input 1 dB point (dBm) | IM3 at -25 dBm a tone (dBc) | IIP3 read there (dBm) | TIA swing up / down (V) |
|---|---|---|---|---|---|
| tt | 17.16 | -11.8 | -63.6 | 6.8 | 0.456 / 0.502 |
| slow | 15.78 | -11.5 | -70.6 | 10.3 | 0.465 / 0.463 |
| fast | 16.88 | -11.7 | -60.4 | 5.2 | 0.407 / 0.541 |

The model's distortion comes from the TIA's swing, which it limits sharply, and from the legs' v_c, so
its third-order products rise faster than 3 dB for each dB of tone power once they leave the numerical
floor (about 1 uV), and an intercept read from them falls with the power at which it is read. The table
of two tones gives every power.

## Gain against RF power

| RF power (dBm) | tt | slow | fast |
|---|---|---|---|
| -50 | 17.163 | 15.782 | 16.882 |
| -48 | 17.161 | 15.780 | 16.879 |
| -46 | 17.160 | 15.779 | 16.877 |
| -44 | 17.159 | 15.778 | 16.875 |
| -42 | 17.158 | 15.778 | 16.874 |
| -40 | 17.157 | 15.777 | 16.873 |
| -38 | 17.157 | 15.777 | 16.872 |
| -36 | 17.156 | 15.776 | 16.871 |
| -34 | 17.156 | 15.776 | 16.870 |
| -32 | 17.155 | 15.776 | 16.870 |
| -30 | 17.155 | 15.775 | 16.869 |
| -28 | 17.154 | 15.775 | 16.868 |
| -26 | 17.154 | 15.775 | 16.868 |
| -24 | 17.152 | 15.775 | 16.866 |
| -22 | 17.150 | 15.774 | 16.864 |
| -20 | 17.144 | 15.771 | 16.857 |
| -18 | 17.124 | 15.758 | 16.836 |
| -16 | 17.057 | 15.710 | 16.765 |
| -14 | 16.837 | 15.537 | 16.544 |
| -12 | 16.258 | 15.044 | 16.010 |
| -10 | 15.186 | 14.056 | 15.043 |
| -8 | 13.709 | 12.641 | 13.664 |
| -6 | 11.986 | 10.968 | 12.002 |
| -4 | 10.121 | 9.155 | 10.169 |

## Two tones

Tones at 2.442 and 2.443 GHz of equal power (the IF at 2 and 3 MHz, third-order products at 1 and 4 MHz).

| corner | tone power (dBm) | wanted IF (mV) | IM3 (uV) | IIP3 (dBm) |
|---|---|---|---|---|
| tt | -45 | 11.619 | 0.060 | not reached |
| tt | -40 | 20.662 | 0.139 | not reached |
| tt | -35 | 36.742 | 0.593 | not reached |
| tt | -30 | 65.330 | 3.908 | 12.2 |
| tt | -25 | 116.064 | 76.638 | 6.8 |
| tt | -20 | 202.276 | 2929.498 | -1.6 |
| tt | -15 | 300.984 | 32773.485 | -5.4 |
| slow | -45 | 10.833 | 0.228 | not reached |
| slow | -40 | 19.265 | 0.240 | not reached |
| slow | -35 | 34.258 | 0.255 | not reached |
| slow | -30 | 60.919 | 0.543 | not reached |
| slow | -25 | 108.278 | 31.972 | 10.3 |
| slow | -20 | 189.815 | 1616.725 | 0.7 |
| slow | -15 | 286.798 | 25027.428 | -4.4 |
| fast | -45 | 11.028 | 0.440 | not reached |
| fast | -40 | 19.610 | 0.568 | not reached |
| fast | -35 | 34.871 | 1.032 | 10.3 |
| fast | -30 | 62.003 | 4.735 | 11.2 |
| fast | -25 | 110.134 | 105.583 | 5.2 |
| fast | -20 | 191.391 | 3942.973 | -3.1 |
| fast | -15 | 289.828 | 36805.022 | -6.0 |
