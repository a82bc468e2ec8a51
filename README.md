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

RESULTS_TABLE

## Set-up, main job and tests

On a fresh machine of this kind (Debian, with ngspice, the IHP kit under `$PDK_ROOT` and `signoff`
installed), from the repository's root:

```
apt-get update && apt-get install -y make python3-pip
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

`.ci/run` installs what it uses and calls `make setup` and `make test`. Longer runs are make
targets whose results are kept in `docs/`.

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
| `docs/`, `doc/` | design failures, the review table and the design review |

## Ports of the top level

| port | direction | description |
|---|---|---|
| RFP, RFN | in | RF balun secondary; its centre tap goes to VREF |
| LOIP, LOIN | in | LO balun secondary, AC-coupled and unterminated inside |
| IFOUT | out | IF output, DC level VREF, drives 1 pF |
| VREF | out | buffered reference, about 0.42 VDD; returns the IF current |
| IREF | in | 10 uA reference current into the pin |
| VDD, VDDLO, VSS | supply | analog supply, LO buffer supply, ground |
