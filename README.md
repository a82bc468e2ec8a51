# Autora

Autora is a DC-coupled 2.44 GHz downconverter for the receiver of a body-worn medical patch, on
IHP SG13G2 (sg13_lv devices, 1.2 V). A complementary resistive star double-balanced mixer feeds a
shunt-feedback transimpedance amplifier (TIA). All four switch legs, each an nMOS and a pMOS in
series, meet at one node, which is the IF, so the IF is DC-coupled and wide. The gates are biased
near threshold by replicas of the switches, and a resistive-feedback inverter buffer drives them
from the LO.

```
 RF 50R -[RF balun 1:3, k=.85 Q=10]- RFP/RFN --+          +-- Rf (rppd) || Cf (cmim) --+
        centre tap -> VREF (IF current returns) |          |                           |
                                          +-----+------+   |  IF  +--------------+     |
 LO 50R -[LO balun 1:1]- LOIP/LOIN -> LO  | QUAD       +---+--*-->|-  two-stage  +-----*--> IFOUT (1 pF)
          buffer (res.-fb inverters) ---> | 4 legs N+P |  C_IF=+  |+  Miller     |
               LOA, LOB (rail-to-rail)    | gate R, C  |   VREF-->|   op-amp     |
                                          +-----+------+          +--------------+
 IREF (bench) -> BIAS: replicas -> VBNA VBNB VBPA VBPB; buffered VREF; ITIA -> TIA
```

## Results

Every figure is from the transistor schematics of all four blocks (no layout is drawn yet), in the
whole `signoff run signoff/autora.toml` of `.ci/run` on a clean clone of commit 9a3c0c7
(2026-12-22, 988 s on 8 cores). Corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives),
fast (ff, 1.32 V, 85 C, bcs passives). The mismatch rows take 20 fixed seeds at tt.

| row | limit | worst | unit | where | range over the runs | status |
|---|---|---|---|---|---|---|
| IF tone at typical (downconverts_tt) | 1.98 to 2.02 | 2.0004 | MHz | tt | 2.0004 | met, schematic |
| IF tone at every corner | 1.98 to 2.02 | 2.0004 | MHz | tt | 2.0002 to 2.0004 | met, schematic |
| conversion gain, -40 dBm | at least 12 | 14.69 | dB | slow | 14.69 to 15.53 | met, schematic |
| gain change from -40 to -20 dBm | at most 1 | 0.034 | dB | slow | 0.004 to 0.034 | met, schematic |
| DSB noise figure at 2 MHz (estimate, frozen switches) | at most 12 | 11.27 | dB | tt | 11.27 | met, schematic |
| LO-to-RF isolation, 20 seeds | at least 30 | 48.6 | dB | tt seed 8 | 48.6 to 67.4 | met, schematic |
| IF offset, 20 seeds | at most 60 | 3.52 | mV | tt seed 7 | 0.05 to 3.52 | met, schematic |
| TIA phase margin, states A, B and LO stopped | at least 55 | 65.3 | deg | slow | 65.3 to 89.1 | met, schematic |
| total power at tt | at most 6 | 5.31 | mW | tt | 5.31 | met, schematic |
| start-up settle | at most 10 | 6.34 | us | tt | 5.94 to 6.34 | met, schematic |
| model gain against transistors | at most 1 | | dB | | | open: no model yet |
| IF -3 dB bandwidth (stretch) | at least 10 | 9.50 | MHz | slow | 9.50 to 12.46 | missed, schematic |
| flicker corner (stretch) | at most 100 | 243 | kHz | tt | 243 | missed, schematic |
| VREF buffer phase margin (the project's own row) | at least 55 | 61.6 | deg | fast | 61.6 to 64.9 | met, schematic |

At tt the LO buffer takes 2.20 mW of the 5.31 mW. The NF estimate may be optimistic: see
`nf_reference_check` in `signoff/pending`, which lists everything not met or not built yet.

## Set-up, main job and tests

On a fresh machine of this kind (Debian, with ngspice, the IHP kit under `$PDK_ROOT` and `signoff`
installed), from the repository's root:

```
apt-get update && apt-get install -y make
make setup
```

The main job simulates the whole circuit at typical and prints the IF frequency, the gain and the
power:

```
make run
```

The tests (pytest on the measurement code, then `signoff run` on every configuration in
`signoff/`, then the pending list):

```
make test
```

`.ci/run` installs what it uses, calls `make setup` and `make test`, and prints its wall time.
Runs too long for CI (the corner crossings) are listed in `signoff/pending` until they are make
targets with recorded results.

## Sign-off

`signoff` is a tool that this project needs and does not contain: it is the project's sign-off, and
`make test` runs it whole on `signoff/autora.toml`. Its last line decides. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI
prints, with the reason for each row.

`signoff/autora.limits.toml` is an exact copy of the specification's locked rows.
`signoff/autora.toml` adds the blocks and the benches.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: `autora_quad`, `autora_bias`, `autora_lobuf`, `autora_tia`, and `autora_top`, which wires them |
| `sizing/` | gm/ID tables made with ngspice (`gmid.py`) and one sizing script a block |
| `benches/` | plain ngspice decks, one a bench, with the lumped baluns and 50 ohm ports in `ports.inc` |
| `autora/` | the measurement module that reads each deck's raw file and prints its figures |
| `tests/` | pytest on the measurement module; inputs written by the project are in `tests/cases/` |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | design failures, the design review and its results |

## Ports of the top level

| port | direction | description |
|---|---|---|
| RFP, RFN | in | RF balun secondary; its centre tap goes to VREF |
| LOIP, LOIN | in | LO balun secondary, AC-coupled and unterminated inside |
| IFOUT | out | IF output, DC level VREF, drives 1 pF |
| VREF | out | buffered reference, about 0.42 VDD; returns the IF current |
| IREF | in | 10 uA reference current into the pin |
| VDD, VDDLO, VSS | supply | analog supply, LO buffer supply, ground |
