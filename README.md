# Autora

Autora is a DC-coupled 2.44 GHz downconverter for the receiver of a body-worn medical patch, on
IHP SG13G2 (sg13_lv devices, 1.2 V). A complementary resistive star double-balanced mixer feeds a
shunt-feedback transimpedance amplifier (TIA). All four switch legs, each an nMOS and a pMOS in
series, meet at one node, which is the IF, so the IF is DC-coupled and wide. The gates are biased
near threshold by replicas of the switches, and a resistive-feedback inverter buffer drives them
from the LO.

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

## Results

Every row is judged on the whole extracted core: the quad, the tuning cell, the LO buffer, the TIA and the
bias block are each simulated from their layout's capacitance extraction. The extracted columns are from
the whole `signoff run` of every configuration in `.ci/run` on a clean clone of commit 66fb871
(2026-12-24, 1499 s on 8 cores and 10 788 core-seconds, on a machine that ran the benches unchanged since
1f31727 22 to 60 % slower than that commit's run of 1102 s and 8170 core-seconds), where
`signoff/autora.toml` reads 14 of 14 rows met. The core-seconds table, `doc/core_seconds.md`, is from the
clean-clone run of 24b2792, whose benches are those of 66fb871 with the bias block's one added p-tap in its
extraction: 1301 s on 8 cores and 9779 core-seconds, every configuration SIGNOFF PASS, with the
gain, noise figure, power and model agreement of the 66fb871 run. Each bench's window and step are those
of `doc/step_study.md`, which compares them with the longer runs at reltol=1e-4 that earlier CI runs made. The schematic column is the same
benches with every block as its schematic, before those windows: `signoff sim signoff/autora.toml conv comp stb vref_stb
startup ifbw --corner tt,slow,fast --schematic --samples 0` and `... nf --corner tt --schematic` at
commit 3b454be, and `... lo_only --corner tt --schematic` (the 20 seeds) at commit 66ceeb0; the IF
bandwidth's schematic figure there is from the frozen quad's AC sweep, which the switching circuit's
two-tone run replaced. Corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives), fast (ff,
1.32 V, 85 C, bcs passives). The mismatch rows take 20 fixed seeds at tt. Worst is over the corners (or
seeds) that the row names.

| row | limit | unit | schematic: worst (where) | whole extracted core: worst (where) | extracted: range | status |
|---|---|---|---|---|---|---|
| IF tone at typical (`downconverts_tt`) | 1.98 to 2.02 | MHz | 1.9998 (tt) | 1.9965 (tt) |  | met |
| IF tone at every corner | 1.98 to 2.02 | MHz | 1.9998 (tt) | 1.9958 (slow) | 1.9958 to 2.0006 | met |
| conversion gain, -40 dBm, referred to the RF port | at least 12 | dB | 16.63 (slow) | 16.43 (slow) | 16.43 to 17.55 | met |
| the same row in `signoff/autora_quad.toml` (`quad_extracted_gain`, only the quad extracted, reltol=3e-4) | at least 12 | dB | | 16.69 (slow) | 16.69 to 17.61 | met |
| gain change from -40 to -20 dBm | at most 1 | dB | 0.077 (fast) | 0.094 (fast) | 0.033 to 0.094 | met |
| DSB noise figure at 2 MHz (estimate, frozen switches, T1 figure) | at most 12 | dB | 10.53 (tt) | 10.59 (tt) |  | met |
| LO-to-RF isolation, 20 seeds | at least 30 | dB | 45.77 (seed 8) | 54.44 (seed 5) | 54.44 to 77.07 | met |
| IF offset, 20 seeds | at most 60 | mV | 3.01 (seed 5) | 1.77 (seed 5) | 0.09 to 1.77 | met |
| TIA phase margin, states A, B and LO stopped | at least 55 | deg | 74.8 (slow) | 68.1 (slow) | 68.1 to 91.4 | met |
| total power | at most 6 at tt | mW | 4.91 (tt) | 5.81 (tt) |  | met |
| supply ripple on VDD and VDDLO through bond wires (the project's row `supply_ripple`) | at most 30 | mV | | 27.2 (fast) | 5.8 to 27.2 | met |
| start-up settle | at most 10 | us | 6.33 (tt) | 6.36 (tt) | 5.94 to 6.36 | met |
| model gain against transistors (`model_gain`) | at most 1 | dB | | 0.59 (slow) | 0.20 to 0.59 | met |
| model's own gain (the project's row `model_conv_gain`, bench `model_fit`) | at least 12 | dB | | 15.92 (slow) | 15.92 to 17.20 | met |
| IF -3 dB bandwidth, two tones through the switching circuit (stretch) | at least 10 | MHz | 13.06 (slow) | 12.71 (tt) | 12.71 to 13.28 | met |
| flicker corner (stretch) | at most 100 | kHz | 279 (tt) | 280 (tt) |  | missed |
| VREF buffer phase margin (the project's own row) | at least 55 | deg | 62.1 (fast) | 64.6 (fast) | 64.6 to 67.5 | met |

At tt the chip takes 5.81 mW, of which the LO buffer takes about 3.005 mW (2.38 mW on VDDLO and its class A
front on VDD; the figure is the total less the other blocks' 2.805 mW in the run of d4ad087), 0.2 % over its
3.0 mW (`signoff/pending`). Each block's own row is in the Layout table below. The LO buffer's row for a 3 dB
weaker LO reads 0.072 dB at slow, and with no LO its phases rest at opposite rails (0.99 VDD apart at worst)
and swing at most 0.0044 mV 50 ns after a 60 mV supply step with an ideal ground; with VSS through a 1 nH
bond wire they oscillate rail to rail at ff and 1.32 V.

The noise figure is an estimate from `.noise` with the switches frozen in each LO state, referred to
a 290 K source and scaled down by the gap between the switching circuit's conversion gain and the
frozen network's, both measured in the same deck (design review T1). Offset and isolation over the
seeds, as mean and 3 sigma, are in `doc/mismatch.md` (the 20 seeds of the same CI run). The corner crossings
(ss and ff against the supply, the temperature and the passives) are in `doc/crossings.md`, from
`make crossings` at commit 951069e (the benches of 66fb871) on the whole extracted core: every row holds at every
crossing, the start-up at ff, 1.32 V, 85 C with wcs passives included (8.1 us). The LO buffer's own rows at seven
crossings are in `doc/lobuf_crossings.md` (`make lobuf-crossings`, same commit), every one met.
`doc/crossings_schematic_1c9ac3f.md` keeps
the same run on the schematics of commit 1c9ac3f. `signoff/pending` lists everything not met.

### Behavioural model and datasheet

`model/autora.va` is a Verilog-A model of the whole downconverter for OpenVAF, with the pins of
`autora_top`. The `model` bench fits its parameters at each corner to block runs (the legs' conductance
with the LO buffer driving the extracted quad, the TIA with the frozen quad as its source, the RF and LO
pins' loads, the LO leakage) and compares its conversion gain with the transistors' in the same run:
0.26 to 0.54 dB under them, against the 1 dB limit. Gain against RF power to past the 1 dB point
(about -11.7 dBm at the RF port's available power) comes from the model; the model's two-tone products
understate the transistors' and are not given (`make linearity`, recorded in `doc/linearity.md`). The
datasheet, `doc/datasheet.md`, has the figures at each corner, the model's parameters, the main curves and
the application notes.

### Layout

Every block is drawn by one gdstk script in `layout/` (the kit's PCells drawn once each by KLayout's
Python module through `layout/kit.py`), is DRC-clean in the kit's KLayout deck, matches its schematic in
LVS, has no violation in the kit's antenna deck (`layout/antenna.py`), and is extracted for capacitance
only (`make layout`). Each has a configuration of its own in `signoff/` with one row on that block alone.
The areas and the wiring capacitance of each extraction (the `Cw` lines of
`build/extracted/autora_<block>.joined.spice`, `make layout` at commit 0f76756, at 1f31727 for the LO
buffer and at f97336b for the bias block) are:

| block | configuration and its row | bounding box (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|
| `autora_quad` | `autora_quad.toml`: conversion gain at every corner (locked) | 99.90 x 65.71 | 6564 | 251.8 |
| `autora_rftune` | `autora_rftune.toml`: the half-winding's \|X/R\| at 2.44 GHz at most 0.25 | 33.40 x 15.20 | 508 | 12.1 |
| `autora_lobuf` | `autora_lobuf.toml`: gain lost with a 3 dB weaker LO at most 0.5 dB; LOA and LOB quiet with no LO, and (the project's row) at opposite rails | 213.80 x 58.25 | 12454 | 378.4 |
| `autora_tia` | `autora_tia.toml`: TIA loop phase margin at least 55 deg | 272.22 x 171.00 | 46550 | 1682.1 |
| `autora_bias` | `autora_bias.toml`: VREF buffer loop phase margin at least 55 deg | 368.80 x 356.00 | 131293 | 912.3 |
| all five | | core box 649.0 x 445.5 | 197368 in the blocks, 289106 in the box | |

![floorplan](doc/autora_floorplan.png)

The wires between the blocks are not drawn. `layout/floorplan.py` places the blocks' bounding boxes
(the TIA above the quad's IF pin, the tuning cell under its RF pins, the LO buffer under that, the bias
block to the right), takes each wire as the half-perimeter of its pins, and gives its capacitance to the
substrate from the area and fringe terms of the kit's Magic extraction rules; `cells/autora_top.sp`
carries those loads (7.7 fF on each LO phase, 11 to 12 fF on each RF pin, 22.6 fF on VREF). The picture
is that script's (`python3 layout/floorplan.py --plot doc/autora_floorplan.png` at commit 0f76756).

![quad layout](doc/autora_quad_layout.png)

The quad (`layout/autora_quad.py`) has four LO ports, one for each gate group (LONA, LOPA, LONB, LOPB),
so that a 25 % top can drive the A legs' pMOS with the complement of their own phase; the 50 % top ties
LONA with LOPB to LOA and LONB with LOPA to LOB. The legs' columns run A B B A, the nMOS row below the
channel and the pMOS row above it, dummies at the row ends, the IF trunk on Metal5 with equal branches
to every leg, each gate's cap_cmim and rppd mirrored between the phases, and the neutralisers beside
their legs. The RF tuning capacitors left the quad for `autora_rftune`.

![LO buffer layout](doc/autora_lobuf_layout.png)
![TIA layout](doc/autora_tia_layout.png)
![bias layout](doc/autora_bias_layout.png)

The LO buffer's two chains are mirrored about its vertical axis with equal wire from each driver to its
pin, the latch between the predrivers crosses the axis on Metal4 over the decoupling, and its VDDLO
decoupling is inside the block. Its class A front sits in n-wells of its own on VDDA (a Metal3 spine in
each chain, joined over the decoupling), so that the drivers' current on VDDLO cannot reach the front's
pMOS sources. The TIA's input pair is common-centroid in two rows
with dummies, the mirror and cascodes are matched the same way, and Rf, Cf and C_IF sit at the input
node. The bias block's VREF divider is interleaved from equal rppd units, its buffer's pair is
common-centroid, and its filter, decoupling and 29.4 pF of VDD decoupling are MIM arrays that no other
net crosses. `layout/plot.py` draws every picture from `build/gds/<block>.gds` (`make layout` at commit
39015e1, at f97336b for the bias block, and at 1f31727 for the LO buffer).

### Application notes

- RF balun: 1:3 voltage ratio, 3 nH primary, coupling 0.85 and Q 10, as the benches' `ports.inc`
  models it. The quad's 0.3 pF from each of RFP and RFN to VSS tunes out the half-winding's leakage
  reactance with this primary: the half-winding then reads about 172 + j12 ohm at 2.44 GHz with the
  quad on it. The tuning is its own cell, `autora_rftune`, placed at the RF pins; another balun, or
  two quads on one balun, needs it resized.
- LO: 0 dBm from 50 ohm through an unterminated 1:1 balun; the buffer swings LOA and LOB rail to rail.
- VREF: about 0.42 VDD, buffered, returns the IF current through the RF balun's centre tap.
- IREF: 10 uA into the pin.

## Set-up, main job and tests

On a fresh machine of this kind (Debian, with ngspice, OpenVAF, KLayout's Python module, Magic, the
IHP kit under `$PDK_ROOT` and `signoff` installed), from the repository's root, two commands set
everything up (the Python packages, the gm/ID tables, every block's layout and its extraction, the
compiled model):

```
apt-get update && apt-get install -y make
make setup
```

`make run` and `make test` each do the part of this set-up that they need, so on a machine with
`make` they can also be typed first. The main job simulates the whole circuit at typical, with the
drawn blocks extracted, and prints the IF frequency, the gain and the power (about 5 minutes):

```
make run
```

The tests: pytest on the measurement code, the kit's KLayout antenna deck on every drawn block
(`layout/antenna.py`, the project's own check, since signoff runs no antenna rules), then `signoff run`
on every configuration in `signoff/`, then the pending list. The whole circuit's configuration runs on all
cores but two, and the five blocks' own configurations follow one another on the other two
(`SIGNOFF_SIDE`), so that the core counts sum to `nproc`:

```
make test
```

`.ci/run` installs what it uses, calls `make setup` and `make test`, and prints the core-seconds of every
run by configuration, bench and corner (`autora/cost.py`, recorded in `doc/core_seconds.md`) and its wall
time. Each bench's window, step and solver come from a study against reltol=1e-4 (`doc/step_study.md`),
whose reference `make step-reference` runs again. Runs too long for CI are make targets whose results are
recorded in `doc/`, failures too:
`make crossings` (each block's shortest bench at four corner crossings, `doc/crossings.md`),
`make lobuf-crossings` (the LO buffer's own bench at seven crossings, `doc/lobuf_crossings.md`),
`make mismatch` (the 20-seed `lo_only` run at tt, mean and 3 sigma of offset and isolation,
`doc/mismatch.md`), `make linearity` (the model's gain against RF power and two tones at each corner,
`doc/linearity.md` and one of the datasheet's curves) and `make plots` (the datasheet's transistor
curves at tt, `doc/datasheet_*.png`).

## Sign-off

`signoff` is a tool that this project needs and does not contain: it is the project's sign-off, and
`make test` runs it whole on every configuration in `signoff/`. Its last line decides. Only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints
with the reason for each row. In the CI run that the results name (clean clone of 66fb871, 1499 s on 8 cores), the configurations read:

| configuration | kind | what it judges | verdict |
|---|---|---|---|
| `autora.toml` | models | the whole circuit with every block extracted: every row of the specification, the VREF loop, the model's own gain and the supply ripple | SIGNOFF PASS |
| `autora_quad.toml` | analog | the quad: DRC, LVS, extraction and the locked conversion gain at every corner with the quad extracted | SIGNOFF PASS |
| `autora_rftune.toml` | analog | the tuning cell: DRC, LVS, extraction and the half-winding's \|X/R\| | SIGNOFF PASS |
| `autora_lobuf.toml` | analog | the LO buffer: DRC, LVS, extraction, the 3 dB LO margin and the rest state with no LO | SIGNOFF PASS |
| `autora_tia.toml` | analog | the TIA: DRC, LVS, extraction and its loop's phase margin | SIGNOFF PASS |
| `autora_bias.toml` | analog | the bias block: DRC, LVS, extraction and the VREF loop's phase margin | SIGNOFF PASS |

The planted faults are patches in `tests/faults/`, each a slip that a designer could make, which signoff
applies to a copy:

| fault | configuration | caught by |
|---|---|---|
| the TIA's nulling resistor drawn a decade too long | `autora.toml`, `autora_tia.toml` | the TIA phase-margin row |
| the TIA's feedback resistor drawn twice as wide, which halves the transimpedance that the model fits | `autora.toml` | the model's own gain row (`model_fit`), 11.2 dB at tt |
| a quad gate capacitor wired to the wrong phase | `autora_quad.toml` | LVS |
| the tuning cell's RFN pin labelled on the RFP capacitor, shorting the pins | `autora_rftune.toml` | LVS |
| the strap between the halves of the LO buffer's first feedback resistor left out | `autora_lobuf.toml` | LVS |
| the LO buffer's latch left open | `autora_lobuf.toml` | the project's rest-level row `lobuf_lo_off_rest`: with no LO the phases rest mid-rail instead of at opposite rails |
| the LO buffer's class A front put back on the buffer's own rail vddi | `autora_lobuf.toml` | the LO-off row `lobuf_lo_off_quiet`: the chain oscillates at fast with no LO |
| the TIA mirror's D1 trunk stopped short of the upper cascode row | `autora_tia.toml` | LVS |
| the ESR in series with the VREF decoupling drawn shorted | `autora_bias.toml` | LVS |

`signoff/pending` holds the rows not met: the stretch flicker corner and the plan's 40 ps LO edges (41.8 ps),
each out of reach with its best figure and records named; the LO buffer's 3.0 mW budget, over by 0.2 %;
sign-off's core-seconds, 8170 at best against 8000; and the specification's quadrature pair, not built yet. Every
configuration reads SIGNOFF PASS and every planted fault is caught.

`signoff/autora.limits.toml` and `signoff/autora_quad.limits.toml` are exact copies of the specification's
locked rows; the other limits files are the project's own. The release bars were last run on commit c778d5b
(`signoff run signoff/autora.toml --release`, SIGNOFF PASS), before the other blocks were drawn; they were not
run again. The specification has no logic block, so the project has no OpenROAD flow.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: `autora_quad`, `autora_rftune`, `autora_bias`, `autora_lobuf`, `autora_tia`, and `autora_top`, which wires them with the floorplan's wire loads |
| `sizing/` | gm/ID tables made with ngspice (`gmid.py`) and one sizing script a block |
| `layout/` | one gdstk script a block with their shared helpers (`kit.py`), the extraction's configuration, the finger joiner for Magic's netlist, the antenna check, the floorplan and the pictures' script |
| `benches/` | plain ngspice decks, one a bench, with the lumped baluns and 50 ohm ports in `ports.inc`; `blocks.inc` includes every block |
| `model/` | the Verilog-A behavioural model |
| `autora/` | the measurement module that reads each deck's raw file and prints its figures, the model bench, and the records of the long runs |
| `tests/` | pytest on the measurement and record code; inputs written by the project are in `tests/cases/`, the planted faults in `tests/faults/` |
| `signoff/` | the signoff configurations, the locked limits and the pending list |
| `crossings/` | the configurations of the corner crossings that `make crossings` and `make lobuf-crossings` run |
| `doc/` | the datasheet and its curves, design failures, the design review and its results, the step study, the records of the long runs, the layout pictures and the floorplan |

## Ports of the top level

| port | direction | description |
|---|---|---|
| RFP, RFN | in | RF balun secondary; its centre tap goes to VREF |
| LOIP, LOIN | in | LO balun secondary, AC-coupled and unterminated inside |
| IFOUT | out | IF output, DC level VREF, drives 1 pF |
| VREF | out | buffered reference, about 0.42 VDD; returns the IF current |
| IREF | in | 10 uA reference current into the pin |
| VDD, VDDLO, VSS | supply | analog supply (also the LO buffer's class A front), the supply of the LO buffer's inverters and drivers, ground |
