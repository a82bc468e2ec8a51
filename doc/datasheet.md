# Autora: 2.44 GHz DC-coupled downconverter

Autora converts a 2.44 GHz RF signal to a DC-coupled IF for the receiver of a body-worn medical patch. It is
built on IHP SG13G2 with the 1.2 V sg13_lv devices, and its headline figure is a conversion gain of at least
12 dB at every corner with the switching quad's layout extracted.

## Description

A complementary resistive star double-balanced mixer drives a transimpedance amplifier (TIA). The quad has four
legs, each an nMOS and a pMOS in series, and all four meet at one node, the IF, which is the TIA's virtual
ground. The A legs connect RFP to the IF while LOA is high and the B legs connect RFN while LOB is high, so the
IF current is the RF balun's secondary voltage multiplied by the LO's square wave. The IF is therefore
DC-coupled and as wide as the TIA. The RF balun's centre tap returns the IF current to VREF.

The legs' gates are AC-coupled to LOA and LOB through MIM capacitors and biased near threshold through poly
resistors by a replica bias generator, which tracks each device's threshold over process and temperature. Each
phase of the LO buffer is two AC-coupled class A stages, whose pMOS gates a small replica biases, then an
AC-coupled resistive-feedback inverter and a two-stage taper, and it drives its quad gates rail to rail from a
0 dBm LO. The class A front runs from VDD and the rest from VDDLO, so the drivers' supply current cannot reach
the front's pMOS, whose gates are held to the quiet input. A weak latch between the two predrivers, one half
twice as strong as the other, holds the phases at opposite rails when no LO is applied, with an ideal
ground. With the ground through a 1 nH, 0.2 ohm bond wire, LOA and LOB oscillate rail to rail at ff and
1.32 V when the LO stops, after a 60 mV supply step, or after a 10 ns supply ramp with no LO, until an LO
is applied. The TIA is a two-stage Miller op-amp with a pMOS input pair, a 0.9 kohm poly feedback resistor
and 4 pF across it. The bias block also buffers VREF (about 0.42 VDD) and sinks 20 uA for the TIA's bias
from the 10 uA reference.

## Block diagram

```
 RF 50R -[RF balun 1:3, Lp 3 nH, k=.85, Q=10]- RFP/RFN --+          +-- Rf 0.9k (rppd) || Cf (cmim) --+
        centre tap -> VREF (IF current returns)          |          |                                  |
                                  tuning 0.3 pF each +---+--------+ |  IF  +--------------+            |
 LO 50R -[LO balun 1:1]- LOIP/LOIN -> LO         | QUAD        +--+--*-->|-  two-stage  +------------*--> IFOUT (1 pF)
          buffer (res.-fb inverters) ----------> | 4 legs N+P  |  C_IF=+  |+  Miller     |
               LOA, LOB (rail-to-rail)           | gate R, C   |   VREF-->|   op-amp     |
                                                 +-----+-------+          +--------------+
 IREF (bench) -> BIAS: replicas -> VBNA VBNB VBPA VBPB; buffered VREF; ITIA -> TIA
```

| block | file | function |
|---|---|---|
| autora_quad | `cells/autora_quad.sp` | four legs, gate coupling and bias resistors, LO neutralisers; drawn in `layout/autora_quad.py` |
| autora_rftune | `cells/autora_rftune.sp` | 0.3 pF from each RF pin, tuning the balun's half-winding; drawn in `layout/autora_rftune.py` |
| autora_lobuf | `cells/autora_lobuf.sp` | LO buffer, one chain a phase and a latch between them; drawn in `layout/autora_lobuf.py` |
| autora_bias | `cells/autora_bias.sp` | gate bias replicas, the VREF divider and its buffer, the TIA's bias current; drawn in `layout/autora_bias.py` |
| autora_tia | `cells/autora_tia.sp` | two-stage Miller op-amp and its feedback network; drawn in `layout/autora_tia.py` |
| autora_top | `cells/autora_top.sp` | the five blocks wired, with the floorplan's wire loads |

## Pins

| pin | direction | description |
|---|---|---|
| RFP, RFN | in | RF balun secondary; its centre tap goes to VREF |
| LOIP, LOIN | in | LO balun secondary, AC-coupled and unterminated inside |
| IFOUT | out | IF output, DC level VREF, drives 1 pF |
| VREF | 0.511 | 0.461 | 0.560 | | V |
| IREF | in | 10 uA reference current into the pin |
| VDD | supply | analog supply: quad bias, bias block, TIA and the LO buffer's class A front |
| VDDLO | supply | supply of the LO buffer's inverters, predrivers and drivers, kept apart so that their switching stays off the analog rail |
| VSS | supply | ground |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD, VDDLO | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| IREF | | 10 | | uA |
| LO frequency | | 2.440 | | GHz |
| LO power, 50 ohm through a 1:1 balun | | 0 | | dBm |
| RF frequency | | 2.442 | | GHz |
| RF power for the gain figures | | -40 | -20 | dBm |
| IFOUT load | | 1 | | pF |

The corners of characterisation are tt (typical MOS, 1.2 V, 27 C, typical passives), slow (ss, 1.08 V, -20 C,
wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). Four crossings of these (ss and ff against the other
supply, temperature and passives) are recorded in `doc/crossings.md`.

## Electrical characteristics

Unless a line says otherwise, every figure below is from the transistors with every block's capacitance-only
extraction, from the whole `signoff run` of `signoff/autora.toml` in `.ci/run` on a clean clone of commit
66fb871 (2026-12-24), with each bench's window and step from `doc/step_study.md`. Gain is the IF amplitude over the RF port voltage
(the balun primary), at -40 dBm and 2.442 GHz with 0 dBm of LO at 2.440 GHz and 1 pF on IFOUT. The
specification's limit is given where it has one.

| parameter | tt | slow | fast | limit | unit |
|---|---|---|---|---|---|
| IF frequency | 1.9965 | 1.9958 | 2.0006 | 1.98 to 2.02 | MHz |
| conversion gain | 17.55 | 16.43 | 17.18 | at least 12 | dB |
| gain change, -40 to -20 dBm | 0.033 | 0.035 | 0.094 | at most 1 | dB |
| DSB noise figure at 2 MHz (estimate, see below) | 10.59 | | | at most 12, tt | dB |
| IF output noise at 2 MHz (estimate) | 15.2 | | | | nV/rtHz |
| flicker corner of the IF output noise (estimate) | 280 | | | at most 100 (stretch) | kHz |
| IF -3 dB bandwidth, two tones through the switching circuit | 12.7 | 13.0 | 13.3 | at least 10 (stretch) | MHz |
| IF offset with the LO running, nominal devices | 0.3 | -0.7 | 1.9 | | mV |
| total power with the LO running | 5.81 | 4.44 | 7.29 | at most 6, tt | mW |
| of which on VDDLO (the LO buffer's inverters and drivers; its class A front is on VDD) | 2.38 | 1.79 | 3.02 | | mW |
| TIA phase margin, worst of LO states A, B and LO stopped | 91.4 | 68.1 | 80.1 | at least 55 | deg |
| VREF buffer phase margin, worst of state A and LO stopped | 65.9 | 67.5 | 64.6 | at least 55 | deg |
| VREF | 0.511 | 0.461 | 0.560 | | V |
| VREF ripple at -20 dBm, peak to peak | 4.8 | 4.4 | 5.1 | | mV |
| supply ripple, each supply through 1 nH and 0.2 ohm, peak to peak | 16.1 | 5.8 | 27.2 | at most 30 (project) | mV |
| start-up: supply ramp (LO off) or LO start, to within 1% | 6.36 | 6.27 | 5.94 | at most 10 | us |
| LO edges at the quad gates, 10-90%, the LO buffer's own bench (see below) | 65 | 89 | 51 | | ps |

The noise figure and the output noise are estimates. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the `nf` bench freezes the quad in each LO state at the gates' mean levels, runs
`.noise` with the RF side as its baseband equivalent R_eq (taken from the balun's half-winding loaded by the
quad, and split into the 50 ohm source's share and the balun's own loss), refers the source to 290 K, and scales
its contribution down by the gap between the switching circuit's conversion gain and the frozen network's,
both measured in the same deck. The IF bandwidth is a one-pole fit through the switching circuit's gains at 2 and
10 MHz of IF. The LO edges are the worst of the quad's gates in the LO buffer's own bench (`lobuf`), with the
buffer on a bonded supply driving the extracted quad, from `signoff run signoff/autora_lobuf.toml` in the same
CI run.

### Mismatch

The offset and the isolation depend on device mismatch. They are measured by `lo_only` (LO running, RF port
terminated) at tt over 20 fixed seeds of the kit's mismatch models, with every block extracted, in the same CI run,
which `doc/mismatch.md` records. Sigma is the
sample standard deviation over the seeds.

| parameter | mean | 3 sigma | worst (seed) | limit | unit |
|---|---|---|---|---|---|
| IF offset, IFOUT - VREF, before any trim | 0.78 | 1.61 | 1.77 (5) | at most 60 in magnitude | mV |
| LO-to-RF isolation, LO available power over LO power at the RF port | 62.3 | 15.7 | 54.4 (5) | at least 30 | dB |

### Schematic and extracted

With every block as its schematic (`signoff sim signoff/autora.toml conv comp stb vref_stb startup ifbw --corner
tt,slow,fast --schematic --samples 0` and `... nf --corner tt --schematic` at commit 3b454be, and the 20-seed
`lo_only` at 66ceeb0, whose cells and decks are the same), the worst figures were: gain 16.63 dB (slow), gain
change 0.077 dB (fast), noise figure 10.53 dB, isolation 45.8 dB (seed 8), offset 3.01 mV (seed 5), TIA margin
74.8 deg (slow), power 4.91 mW (tt). Against them the whole extracted core of the CI run reads 0.2 dB less
gain at slow, 8.6 dB more worst-seed isolation and 1.2 mV less worst-seed offset, and takes 0.9 mW more at tt.

### Linearity

The gain against RF power past compression comes from the behavioural model, with its parameters fitted at
each corner (`make linearity`, recorded in `doc/linearity.md` with its run). The transistors' own
compression at -20 dBm is in the table above. The model's two-tone products understate the transistors',
which read higher IM3 at tt, slow and fast, so none is given.

| parameter (model) | tt | slow | fast | unit |
|---|---|---|---|---|
| input 1 dB compression point, RF available power | -11.8 | -11.5 | -11.7 | dBm |

## Typical performance curves

Each transistor curve is at tt with every block extracted, from one `make plots` run at commit 15f1a82 that
`doc/plots.py` draws, before the LO buffer's class A front moved to VDD; they were not drawn again.
`autora/linearity.py` draws the model's gain against RF power from `make linearity`, which was not run again
on the whole extracted core. Each picture names its run in its footnote.

![gain against RF power](datasheet_gain_vs_rf_power.png)

![IF response](datasheet_if_response.png)

![IF output noise](datasheet_output_noise.png)

![TIA loop gain](datasheet_tia_loop.png)

![VREF loop gain](datasheet_vref_loop.png)

![start-up](datasheet_startup.png)

## Behavioural model

`model/autora.va` is a continuous-time Verilog-A model of the whole downconverter with the pins of
`autora_top`, for OpenVAF (`make model` writes `build/model/autora.osdi`). It covers conversion gain, LO
isolation, offset, compression and input-referred noise. Each phase's legs are a conductance that the LO
switches,

    g_a = (1 + tanh((v_lo - v_on) / v_edge)) / (2 r_pair (1 + (v_a / v_c)^2))

and g_b likewise with -v_lo, where v_lo = V(LOIP, LOIN) and v_a = V(RFP, VREF). The legs' currents flow into
the TIA's virtual ground at VREF, so that the RF balun sees the switched load, and

    IFOUT = VREF + limit(z_t (g_a v_a + g_b v_b) + v_os)

through one pole at f_if, the limit being the TIA's swing (v_up, v_down). With an ideal RF source this is
IFOUT = VREF + k v_rf s / (1 + (v_rf / v_c)^2) + v_os with k = z_t / (2 r_pair) and s = on_a - on_b, which is
tanh(v_lo / v_edge) for v_on = 0; the gain G = k a1 / 2, a1 being the LO fundamental of s, so the square wave's
2/pi enters once (design review R8). The LO couples to the RF terminals through c_leak, and white and 1/f noise
sit at the output.

The model bench (`model`, a command bench of `signoff/autora.toml`) fits every parameter to block runs at the
corner, through the same netlists as every other bench (the extracted quad): the legs' conductance over the LO
period with the LO buffer driving the quad (r_pair, v_on, v_edge), the pair at 1 mV and 200 mV (v_c), the RF
terminal's admittance with the legs off (c_rf, r_rf), the LO pins' admittance (c_lo, r_lo), the TIA's
transimpedance, offset, swing and noise with the frozen quad and R_eq as its source (z_t, f_if, v_os, v_up,
v_down, noise_white, noise_corner), and the LO at the RF port of the quad driven by its buffer (c_leak). It then
runs the model in conv's ports beside the transistors' own conv run at -40 dBm and at -12 dBm (600 ns each,
reltol=1e-3), and fits the sharpness of the model's swing limit (n_lim) to the transistors' compression at
-12 dBm. The `model_fit` bench makes the same block runs and the same model run without the transistors' run,
its swing limit at a fixed n_lim of 4, and gives the model's own gain row (`model_conv_gain`). The parameters
below are from an earlier run of the model bench, before every block was extracted, and were not updated; the
figures after them are from the CI run of 66fb871, whose `model` folders hold the parameters of the drawn core.

| parameter | tt | slow | fast | unit |
|---|---|---|---|---|
| r_pair | 81.4 | 97.5 | 75.7 | ohm |
| v_on | 0.130 | 0.223 | 0.097 | V |
| v_edge | 0.093 | 0.113 | 0.076 | V |
| v_c | 0.94 | 10 (no rise seen) | 0.90 | V |
| z_t | 894 | 975 | 804 | ohm |
| f_if | 15.0 | 13.2 | 17.4 | MHz |
| v_os | 0.75 | 1.16 | 0.83 | mV |
| v_up, v_down | 0.456, 0.502 | 0.465, 0.463 | 0.407, 0.541 | V |
| c_rf, r_rf | 0.330 pF, 2.17 k | 0.355 pF, 1.79 k | 0.304 pF, 2.71 k | |
| c_lo, r_lo | 49.5 fF, 3.13 k | 37.5 fF, 3.77 k | 56.5 fF, 3.30 k | |
| c_leak | 5.4 | 6.9 | 4.1 | fF |
| noise_white | 14.1 | 12.6 | 15.0 | nV/rtHz |
| noise_corner | 312 | 298 | 323 | kHz |

| figure | tt | slow | fast | limit | unit |
|---|---|---|---|---|---|
| model's conversion gain | 17.20 | 15.92 | 16.87 | at least 12 | dB |
| transistors' conversion gain, same bench | 17.54 | 16.51 | 17.07 | | dB |
| difference (`model_gain`) | 0.34 | 0.59 | 0.20 | at most 1 | dB |
| model's gain change, -40 to -20 dBm | 0.020 | 0.017 | 0.015 | | dB |
| model's isolation, nominal devices | 61.7 | 53.1 | 49.6 | | dB |
| model's IF offset, nominal devices | 0.71 | 0.79 | 1.25 | | mV |
| model's noise figure estimate | 11.6 | 11.2 | 12.6 | | dB |
| model's input noise, referred to the RF port | 2.09 | 2.17 | 2.32 | | nV/rtHz |

The model reads 0.20 to 0.59 dB under the transistors because it loads the RF balun a little more than the
switching quad does; its gain from the source EMF is about 1.1 dB under, so its noise figure reads about 1.1 dB
above the `nf` bench's estimate, which remains the figure of record. The model has no mismatch, so its offset
is the TIA's own offset and the self-mixing of its nominal LO leakage, and its isolation is the nominal
layout's. It takes no temperature or supply dependence of its own: a corner is a parameter set from that
corner's block runs. To use it:

    osdi build/model/autora.osdi
    .model autora_model autora r_pair=81.4 v_on=0.130 v_edge=0.093 z_t=894 ...
    ndut rfp rfn loip loin ifout vref iref vdd vddlo 0 autora_model

## Layout

Every block is drawn, DRC-clean in the kit's KLayout deck, LVS-matched, free of antenna violations in the
kit's antenna deck, and extracted for capacitance only (`make layout` at commit 39015e1, 1f31727 for the LO
buffer and f97336b for the bias block).

| block | bounding box (um) | area (um2) | extraction's wiring (fF) |
|---|---|---|---|
| autora_quad | 99.90 x 65.71 | 6564 | 251.8 |
| autora_rftune | 33.40 x 15.20 | 508 | 12.1 |
| autora_lobuf | 213.80 x 58.25 | 12454 | 378.4 |
| autora_tia | 272.22 x 171.00 | 46550 | 1682.1 |
| autora_bias | 368.80 x 356.00 | 131293 | 912.3 |
| core (floorplan box) | 649.0 x 445.5 | 289106 | |

![floorplan](autora_floorplan.png)

The floorplan (`layout/floorplan.py`) places the TIA above the quad's IF pin, the tuning cell under its RF
pins, the LO buffer under that and the bias block to the right; the wires between the blocks are not drawn,
and `autora_top` carries their estimated capacitance. The whole-circuit benches simulate the extractions of
every block.

![quad layout](autora_quad_layout.png)
![LO buffer layout](autora_lobuf_layout.png)
![TIA layout](autora_tia_layout.png)
![bias layout](autora_bias_layout.png)

## Application notes

- RF balun: a 1:3 voltage ratio, a 3 nH primary, coupling 0.85 and Q 10, as the benches' `ports.inc` models it.
  The quad's 0.3 pF from each of RFP and RFN to VSS tunes out the half-winding's leakage reactance with this
  primary, and the half-winding then reads about 172 + j12 ohm at 2.44 GHz with the quad on it. Another balun
  needs the tuning capacitors resized. Its centre tap must go to VREF, which returns the IF current.
- LO: 0 dBm from 50 ohm through a 1:1 balun with a grounded centre tap and no termination; the open secondary
  gives about 230 mV a side at the pins, and the buffer swings LOA and LOB rail to rail at every corner.
- VREF: about 0.42 VDD from a divider, buffered, with its own decoupling inside; it carries the IF current
  (about 5 mV of ripple at -20 dBm) and must not be loaded further.
- IREF: 10 uA into the pin from a reference; the bias block mirrors it into the gate replicas and the TIA's
  20 uA.
- IFOUT: DC level VREF, for a 1 pF load. The next stage must be DC-coupled to keep the IF's DC content.

## Verification

`signoff` judges every row of the specification at tt, slow and fast (`signoff/autora.toml`) and the quad's
DRC, LVS, extraction and gain (`signoff/autora_quad.toml`); `make test` runs both, and only SIGNOFF PASS is
signed off. Two planted circuit faults (the TIA's nulling resistor and its feedback resistor drawn wrong) and a
planted layout fault (a gate capacitor on the wrong phase) are caught. What is not met is listed in
`signoff/pending`: the stretch flicker corner and the plan's 40 ps LO edges, each with its best figure and
records. `signoff run signoff/autora.toml --release` at commit c778d5b read SIGNOFF PASS. The specification has
no logic block, so there is no OpenROAD flow.
