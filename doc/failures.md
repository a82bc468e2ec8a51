# Design failures

Each failure met while designing, with its cause and the fix. Block figures come from the block decks
that were run while sizing; whole-circuit figures name their signoff run.

## autora_tia

| what failed | cause | fix |
|---|---|---|
| Z_T 12% below Rf in the first cut | the 1 kohm feedback loads the output stage to a gain of about 6, and the plain nMOS mirror (Early voltage about 2 V) held the first stage near 27, so the DC loop gain in states A and B was only 10 to 13 | cascoded mirror, its gate set by a replica of the mirror plus a 7.3 kohm rppd; first-stage gain is now about 80 |
| input noise 2.26 nV/rtHz and an 890 kHz flicker corner | the mirror at L = 0.5 um made as much noise as the pair | mirror at L = 1 um and gm/ID 11.5, pair kept at L = 0.5 um |
| operating point collapsed at fast (IFOUT at 35 mV, offset -44 mV) | the cascode-bias pMOS had one finger and carried 10 uA, so the mirror went into triode | two fingers, 20 uA |
| systematic offset of -0.9 to -1.3 mV at fast | the first-stage output sat below the mirror's diode node and squeezed the output cascode | narrower output driver, so that node sits about 35 mV above the mirror VGS; systematic offset is now at most 0.3 mV |
| phase margin 45 to 47 degrees with the LO stopped, at tt and fast | lag between the C_IF pole and the Rf Cf zero, and a nulling zero that moves with the corner; a larger Rz put the slow crossover above the zero (15 to 30 degrees), a smaller one left fast near 45 | Cc 13 pF, output stage at 540 uA, Rz about 410 ohm; at least 61 degrees in the block bench at every corner |
| the D1 trunk of the first TIA layout stopped at the lower cascode row, leaving half of xm3c open | first cut of the drawing | LVS caught it; the trunk runs through both rows |
| two layout builds at once broke each other (a fault run beside another block's build) | the kit's PCell library writes and deletes its preprocessed modules under fixed names in the temporary folder | `layout/kit.py` draws each block's kit cells in a temporary folder of its own |
| the planted resistor faults, drawn in the layout alone, stopped at LVS and never reached their rows | signoff's LVS compares an rppd's w and l ("xamp/xrz is rppd W=4 L=6.3 in the schematic and W=4 L=63 in the layout") | each resistor fault patches the layout and the schematic together, so the extraction carries it |
| the extracted TIA lost 7 degrees of loop margin at slow (67.8 against 75.0 degrees on the schematic) | most likely the pair drains' Metal1 coupling to the tail node (about 147 fF each on X and D1); not tested | none needed: 12.8 degrees of margin remain |

## autora_quad

| what failed | cause | fix |
|---|---|---|
| R_leg 214 ohm at slow with Wn = 14 um (170 ohm at tt) | VBP clamps at 0 V at slow, so the pMOS gets about 0.19 V less bias than its replica asks for and only the LO swing turns it on; a table estimate had also put the gate load 12% high, which pushed the width down | gate swing ratio raised to 0.92, the gate load measured as the charge drawn per LO edge, Wn widened to 15.2 um: 196 ohm at slow, 144 fF worst load |
| LO load measured from the source's energy read about 30 fF | a pulse source with 30 ps edges into 20 ohm charges the caps almost without loss and takes most of the energy back | the load is the charge drawn per rising edge over VDD, which is what an inverter takes from its supply |
| the first neutraliser (1.5 ratio (Cp - Cn)) left -42 dBm of LO at RF at tt, and one that nulls tt leaves 2.5 mV at slow and 1.7 mV at fast of opposite sign | the mid-node path was overestimated, and the MIM follows the capacitor corners while the gate coupling follows the MOS corners | sized to leave equal LO at RF at slow and fast (2.1 mV each) |
| an extracted quad with every finger as a device of its own (Magic's output) ran `conv` at tt in 20 minutes against 9.4 on the schematic | 104 finger devices in place of 8 transistors | `layout/fingers.py` joins each transistor's fingers into one device with ng fingers and the summed junction areas, keeping every extracted capacitor; `signoff/*.toml` simulate that netlist (`extracted`) |
| layout DRC: pSD.b between a dummy and its switch, M2.b at two resistor pads, TM1.b between the neutralisers' via stacks, Pin.e on the bias bars | first cut of the drawing | one pSD over the whole pMOS row, pads raised 0.2 um, via stacks moved out to 2 um either side, pins 0.2 um wide |
| the neutralisers sized on the schematic left the LO at RF in phase with LOA at every corner once the quad was extracted (+0.61 mV at tt, +1.25 at slow, +0.34 at fast; 42.0 dB at tt without mismatch) | the drawn LO sheets and wiring couple more LO into RF than the schematic's estimate, which acts as extra neutralisation | `lo_only` without mismatch at three sizes in one tree (2.8, 2.32 and 1.9 um: +1.42, +0.59 and +0.04 mV at tt), and 1.8 um taken, which leaves the LO at RF near zero at tt and centred between slow and fast |

## autora_bias

| what failed | cause | fix |
|---|---|---|
| VREF Zout of 28 to 53 ohm in a Miller-style first cut | with the pMOS AC-coupled only the nMOS drives below about 400 kHz, and the first-stage gain was low | first-stage gain set by a 40 kohm rppd, and the large VREF capacitance as the dominant pole |
| buffer phase margin 33 degrees with that capacitance | the pole at the first-stage output (about 0.25 pF of the wide pair's drains) sat below the crossover | 15 ohm rppd in series with the decoupling, a zero near the crossover |
| VREF noise 5.2 nV/rtHz | flicker noise of the nMOS loads at L = 0.5 um | loads at L = 1 um (4.5 nV/rtHz); the pair is now the limit |
| buffer phase margin 55.0 degrees at fast with the LO stopped, once measured with its whole load (TIA input, centre tap, quad and the TIA loop) in `vref_stb` | with 59 pF the crossover sat near 200 MHz, where the first-stage pole adds its lag; the block bench had only a lumped load | decoupling raised to 74 pF: at least 62.6 degrees at every corner (`signoff sim signoff/autora.toml vref_stb --corner tt,slow,fast`); a larger series resistor (20 ohm) was tried first and lowered tt to 54.5 degrees |
| ITIA ran 8 to 27% above 20 uA over the corners | the TIA's diode set the mirror's VDS (0.57 to 0.96 V) against the reference diode's 0.29 to 0.41 V; L = 4 um at the same density still gave +14% at tt | cascode on the mirror, its gate from a 10 uA replica stack of the reference diode and half the cascode: -0.9 to +2.9% over the corners (`startup`, which reads xm8's current) |
| the first cascode stack, with 2 um devices at 5 uA, still read +4 to +8% | the stack's own devices did not match the reference | full-size copies of the reference diode at 10 uA |
| latch-up tie distance (LU.a), 9 errors in the first drawing | the 20 um pMOS fingers were over 20 um from a single row of well ties | well ties beside the tail and the pMOS sources and between the pair halves |
| latch-up tie distance (LU.b): the far 3 um of the nMOS switch replica (xmrn) more than 20 um from a substrate tie, seen by a check of each part of N+ Activ outside NWell; the kit's deck and signoff's DRC passed it | the replica stands above the mirror row, 18 to 23 um from the mirror's p-tap, and the kit's deck flags only a device that no tie's reach touches at all | a 1 x 2 um p-tap beside the replica, joined to VSS on Metal2: the replica is now within 3 um of a tie, and no part of N+ Activ in the block is over 20 um from one |
| antenna rule Ant.b on the output pMOS's gate (pg) at Metal5, TopMetal1 and TopMetal2 | pg reaches only gates and xcob's 37 um Metal5 plate, about 350 times the gate area against 200, and the deck counts the area cumulatively | a protection diode on pg |
| the start-up ramp stalled at 0.3 us (VDD near 0.36 V) with that diode to VSS (dantenna) | pg dips under ground in the ramp, and the diode's model, made for reverse bias, stalls the simulator there | the diode is a dpantenna to VDD in the output pMOS's own well: the same ramp runs 2 us in 8 s |
| with the bias block's extraction in the whole circuit the start-up ramp crawled (about 1 us of the 10 us in 3 minutes at tt) | not the bias block: the LO buffer of 39015e1 oscillates rail to rail at about 337 MHz with the LO off once VDD is up, and the time step falls to about 1.5 ps; the bias schematic crawls the same way with that buffer, and the 8 s figure came from the earlier buffer | none in the bias block; with a buffer that is quiet with the LO off, the 10 us ramp takes 20 s on the extraction against 16 s on the schematic, and the whole circuit now simulates the bias block's extraction |

## autora_lobuf

| what failed | cause | fix |
|---|---|---|
| LOA and LOB swung 0.48 to 0.62 V only at slow | a self-biased inverter sits at VGS = VDD/2 = 0.54 V, about Vth at ss and -20 C, so its gain at 2.44 GHz is 1.0 to 1.3, and the 115 mV a side of a terminated 1:1 balun was never amplified | no termination (the open secondary gives twice the swing) and a first stage twice the second; rail to rail at every corner and at ss, 1.08 V, 85 C |
| cross-coupled inverters between the phases latched | their loop gain beats the weak self-biased stages at slow | not used; LOA and LOB are complementary within 1.2 ps without them |
| a 2/4 um front stage reached only 0 to 0.36 V at slow | the second stage then drove the taper at a fanout of 2.25 | larger first stage instead |
| extra DC-coupled taper stages missed the 3 dB LO margin check (skew 28.6 ps, duty 43%) | trip-point offsets build up along a chain with no self-bias | two-stage taper after the AC-coupled stages |
| a 4.5/9 um first stage missed the 3 dB LO margin check (swing 23 to 93%) | too little gain at slow | 6/12 um |
| a p:n of 2.4 in the last stage gave no net gain | more power, fall slower than rise | p:n of 2 kept |
| the LO buffer's short bench first read 0.80 dB of gain lost at -3 dBm on the old buffer, against 1.08 dB in `conv` | the source resistance was put in series with the legs' instantaneous conductance, but the tuned RF terminal holds a sine, so it acts on the mean conductance | the gain lost is taken from G1 / (1 + 170 ohm G0), which reads 1.00 to 1.10 dB on the old buffer |
| smaller front stages lost 5.5 to 6.7 dB at slow with a 3 dB weaker LO | the chain skipped LO periods: each stage gains only about 1 to 1.7 at 2.44 GHz at ss | a large first stage |
| a driver with p:n 2.36 left LOA near a rail at rest, and the quad's gates were unsettled after 50 ns | the DC-coupled stages' trip points no longer sat mid-rail | p = 2n in every DC-coupled stage |
| five inverters a phase (three DC-coupled) lost 4 to 18 dB at slow on the extraction | an odd count of DC-coupled stages keeps the slow corner's rise and fall skew in the LO's duty (LOA high about 65 %) | six inverters a phase, four of them DC-coupled |
| VDDLO oscillated at slow with the LO at -3 dBm (223 mV peak to peak at 1.6 GHz) | the bond wire and the decoupling rang with a Q near 11, and the chains' supply current falls as VDD rises | a 5.6 ohm rppd in series with the decoupling's rail (Q about 1.3) |
| DRC: MIM.g on one decoupling capacitor, an M1.b notch on phase A | a single MIM is capped at 5625 um2, and the phases' offsets were not mirrored | two 54 um MIMs, mirrored offsets |
| the extraction added 13.7 fF on oa1 and 10.4 fF on oa2 | 40 um runs from the stage outputs back to the feedback resistors | each resistor's near end takes the stage output and the long run goes on the gate side (9.5 and 5.8 fF) |
| the drawn buffer still lost 2.33 dB at slow with the LO at -3 dBm (clean-clone run of 39015e1; 0.29 dB in an earlier run of the same netlist) | a self-biased inverter sits at VGS = VDD/2, near Vth at ss and -20 C, and gains about 1.3 at 2.44 GHz, so the chain sat at the edge where it skips LO periods | the first two stages of each phase are class A with split gates, each pMOS gate held by a small replica and the nMOS gate self-biased, so the current follows a resistor and each stage gains about 2 at slow: 0.008 dB lost at slow, 2.73 mW at tt |
| a resistively loaded nMOS differential pre-amplifier on both balun sides lost 2.6 to 7 dB at slow on schematics | the pair did not fully limit at -3 dBm, and its output could not drive the next inverter at slow without 0.4 to 0.6 mA | class A split-gate stages instead |
| the first split-gate layout with straight 40 um feedback resistors lost 1.26 dB at slow after extraction | 40 um gate tracks at a 1.1 um pitch and caps about 20 um from the stages added 15 to 19 fF on each gate and output node | feedback resistors folded beside their stages, the bias resistors on the inner side, the caps moved in |
| DRC TM1.b on the plate stacks, an antenna error on the split nMOS gates, LU.b on one diode | top plates closer than 1.64 um; a 0.39 um2 gate under a 100 um2 top plate; a diode over 20 um from a p-tap | stacks moved out, antenna diodes on the nMOS gates |
| with the LO off, the buffer of 39015e1 oscillated rail to rail at about 340 MHz on LOA and LOB, in phase; the start-up bench (LO off for the ramp) then ran at a 1.5 ps step and timed out after 30 minutes at every corner, which failed CI | with no LO the chain rests mid-rail with a gain in the thousands; two loops closed round it, the drivers' current through the 5.6 ohm supply resistor (the schematic alone oscillates, and not with the resistor shorted) and, on the extraction, about 1 fF from ia to oa2 and to oa4 | a latch of two 0.75/1.5 um inverters between the predrivers' outputs holds the phases at opposite rails with no LO; the start-up bench settles in 5.9 to 6.4 us at every corner, and the LO overrides the latch with 0.075 dB lost at slow at -3 dBm and 3.04 mW at tt |
| a keeper inverter (1.5/3 um) from each driver's output back to its predriver's output, tried first | it fights the predriver for a driver delay at every edge | 3.11 mW at tt and 44.6 ps edges against 2.73 mW and 40.6 ps without it; the latch between the phases instead |
| the latch does not hold the buffer at fast with the LO off and a 60 mV step on the bonded supply: LOA and LOB oscillate in phase at about 2.1 GHz, 1.29 V peak to peak (`lobuf_lo_off_quiet`) | not found; the step starts a common-mode oscillation, which a latch between the phases does not oppose; latches of 1.0/2.0 and 1.5/3.0 um read 1285 and 1279 mV, and a 0.75/1.5 um keeper in each phase 1301 mV | open in `signoff/pending` |
| the class A buffer's antenna diodes to the substrate (dantenna) stalled the supply ramp (0.5 us not done in 6 minutes, 1.1 s without them) | the kit's diode model is made for reverse bias only and stalls the simulator near zero bias, as pg's did in the bias block | dpantenna diodes in the class A pMOS's well to the buffer's rail: the 3 us ramp in 4.3 s |
| the class A buffer of 0f76756 without its latch oscillated with no LO (earlier work, not rerun here) | the chain has no rest state of its own, as in 39015e1 | the latch between the predrivers |
| design review W1: with no LO, LOA and LOB grew in phase to 1.29 V peak to peak near 2.1 GHz at fast, at ff 85 C with wcs passives and at ff -20 C 1.32 V (`lobuf_lo_off_quiet`; 1293 mV on the schematic too) | each class A pMOS gate is held by its 0.15 pF cap to the quiet input (LOIP, or oa1) while its source rides vddi, so oa1 follows vddi with a gain near 1.5; the chain is non-inverting in common mode, the drivers' current returns into vddi (about 16 ohm at -64 deg above the bond wire's resonance with the 8.8 pF), and the latch sees only common mode | fixed by the class A front on the analog rail (the rows after the crossing below); before it, the attempts below, each a schematic run of the bench (`signoff sim signoff/autora_lobuf.toml lobuf --schematic`) unless it says extracted; the best is on branch `lobuf-w1-wip` |
| all four class A pMOS caps' far plates on vddi (the review's fix): quiet at fast (0.20 mV), but at slow LOA swung 19 mV at 0 dBm | a pMOS held as a current source makes each class A stage single-sided: 1.33 and 0.68 at slow against 1.85 and 1.39 split | not kept |
| only the second stage's pMOS caps on vddi | the first stage still senses the rail: 1287 mV at fast | not kept |
| only the first stage's pMOS caps on vddi (the second keeps its split gates) | quiet at every fast and slow crossing and at 1.45 V (at most 0.6 mV), and 0.50 dB lost at slow; an nMOS of 6 um (4 fingers) 0.17 dB, and one pMOS replica for both phases gives back 0.05 mW at tt (2.81 mW) | the branch's design, with the two rows below |
| with the rail loop gone, matched latch halves left the phases at the symmetric point at ss -20 C bcs (50 mV still swinging 50 ns after the step) and resolved late elsewhere (39 ns at slow) | at the symmetric point the latch's loop gain is near one, against the predrivers' output conductance | phase b's latch pMOS twice phase a's (3 um, 2 fingers): latched from the operating point or within 9 ns of the step at every corner and crossing |
| with the latch now resting at a rail from the operating point, the LO-on copies read 0.7 ps slower edges and 6 % less conversion at tt in the 60 ns bench | the quad's gate bias (VBNA) starts off its LO level and settles in about 30 ns | the bench runs to 120 ns, the off copy's step at 60 ns (0.15 ps left at tt) |
| the branch's buffer drawn and extracted (DRC, LVS and antenna clean; 2.91 mW and 41.1 ps at tt, LO off 0.0003 mV): at slow the chain did not switch at 0 dBm (LOA 84 mV peak to peak), against 0.12 dB lost on its schematic | the nMOS-only first stage gains 0.72 at slow on the schematic and 0.55 on the extraction (14 fF of wire on oa1), against 1.49 with split gates on the old extraction, and the doubled latch pMOS holds a weak chain | not kept on main |
| on that extraction (netlist edited): a matched latch, a 0.3/1 um pMOS leaker on oa4 for the rest state and 1.5 or 2 times the first stage's current | 3.2 dB and 0.84 dB lost at slow; twice the current takes 3.14 mW at tt | not kept |
| the first stage's pMOS cap split between the input and vddi (half, and 65 % to the input) | at 65 % the loop oscillates again at fast (1281 mV); at half it is quiet but loses 0.53 to 0.69 dB at slow on the edited extraction | attenuating the path is not removing it: not kept |
| the second stage's pMOS gate fed from the other phase's input, so that the nMOS-only stage drives one gate: quiet at fast, ff -20 C and 1.45 V, 0.024 dB at slow on the schematic | on the edited extraction the first stage still gains only 0.62 at slow and LOB swings 0.77 V at 0 dBm | not drawn |
| a third class A split stage after the nMOS-only one: quiet at every fast crossing and 0.002 dB lost at slow | 3.08 mW at tt on the schematic (2.96 mW with a 19.4 kohm replica resistor, about 3.04 mW extracted) and edges of 43.3 to 43.6 ps | not drawn: over the 3.0 mW and the 41.6 ps |
| a single split stage as the front (the first stage left out, the inputs swapped to keep LOA's polarity) | the first stage senses the rail again: 1311 mV at fast | not kept |
| the planted open latch with the rail path gone | the chain then rests mid-rail without oscillating (0.3 mV at fast, 1.0 mV at tt, 11 to 13 mV at slow only from a slow settle), so `lobuf_lo_off_quiet` no longer catches it robustly; the open latch's cost is the drivers' crowbar current at rest (3.9 mA against 2.4 mA at fast) | a row on the rest current or on LOA and LOB at a rail would catch it |
| a self-biased inverter as the third stage replaced by a class A split stage | 0.24 dB at slow and no less power at tt (2.84 mW), and with no LO both phases rested at the same rail | not kept |
| at the crossing ff, 1.32 V, 85 C, wcs passives, `startup` did not settle within 10 us (`make crossings` at 15f1a82) | with the LO off the LO buffer oscillates rail to rail there (LOA and LOB 0.004 to 1.299 V from 3 us on, in a run of the same deck that saved them) and moves the quad's gate biases by 40 to 70 mV: the rest-state fault of design review W1, here without the bond wire | the front on the analog rail, below |
| the fix kept: both class A stages and their replicas moved to VDD through a new port VDDA, the rest left on vddi; with matched latch halves the schematic rested at fast, tt and slow (0.21, 0.20 and 2.2 mV) and at six crossings, but at ss -20 C bcs the phases sat at the latch's symmetric point and swung 77 mV 50 ns after the step | the pMOS's source no longer rides the rail that carries the drivers' current, so the common-mode loop is open; at the symmetric point the latch's loop gain is near one | phase b's latch pMOS twice phase a's: 0.18 mV at ss -20 C bcs on the schematic, and on the extraction 0.0004, 0.0007 and 0.005 mV at tt, slow and fast with the phases 0.99 VDD apart |
| on that extraction the buffer took 3.11 mW at tt in its own bench (3.04 before), and the whole circuit 5.84 mW against 5.77 | the front now sits at the full 1.2 V instead of vddi, and the wiring of its new rail | the replicas' resistors from 24.7 to 27.5 um (13 to 14.5 kohm); see the figures of the CI run |
| with the 14.5 kohm replica resistors the whole circuit took 5.810 mW at tt in the clean-clone CI run of d1fbe24, so the buffer takes about 3.005 mW (5.810 less the other blocks' 2.805 mW of the d4ad087 run), against its 3.0 mW | the front's current at the full 1.2 V and the skewed latch | a longer replica resistor does not fit its column: at 28.5 um its upper contact met the p-tap row above it (LVS), at 28 um its metal1 came 0.18 um from that row's (M1.b); left at 27.5 um, in `signoff/pending` |
| the planted open latch on the repaired buffer | the chain rests mid-rail without oscillating (0.13 mV at fast, 1.1 mV at tt, 13 mV at slow on the extraction), so the LO-off row catches it at slow only, from a slow settle | a project row, `lobuf_lo_off_rest`: LOA and LOB at least 0.9 VDD apart 50 ns after the step; the open latch reads at most 0.0013 of VDD at every corner |
| in the clean-clone CI run of 1f31727 conv's one-period fit read the IF at 1.9876 MHz at slow (1.9965 to 2.0005 MHz over the corners before the repair), inside the row's 1.98 to 2.02 MHz, and 1.9847 MHz at ss 85 C wcs in `make crossings` at 2baa005 | the quad's gate bias was still moving after conv's 100 ns settle, as in the LO buffer's own bench, now that the operating point latches the phases, and the fit took it as drift | every whole-circuit bench that runs the LO from the start (conv, comp, ifbw, lo_only, nf's transient, the model's transistor runs) holds LOA and LOB at VDD/2 in its operating point: 1.9958 MHz at slow and 1.9924 MHz at ss 85 C wcs, the gain 0.006 dB higher at slow (`signoff sim` of conv at 1f31727 with the change) |
| with the skewed latch the 60 ns bench read the LO-on copies' edges about 0.8 ps slow (42.70 ps at tt against 41.91 ps in a 120 ns variant of the bench on the extraction), and in the clean-clone CI run of d1fbe24 the model's agreement read 2.23 dB at slow (at most 1) | the operating point now holds the phases at opposite rails, and the quad's gate bias then takes tens of ns (over 100 ns at slow) to reach its level with the LO running; the model's block run reads the LO path from 50 ns, and 100 ns still left 1.03 dB; a .nodeset at the latch's balance point did not hold it there | the LO copies of both benches start from an operating point with LOA and LOB held at VDD/2 (.ic), their mean with the LO running: agreement 0.33, 0.59 and 0.19 dB at tt, slow and fast, and 41.8 ps at tt in the 60 ns bench; the settled edge is 0.2 ps over the 41.6 ps before the repair, in `signoff/pending` under `lobuf_edges`; a weaker latch (phase a's pMOS 0.75 um, phase b's 1.5 um) read the same edges in the 120 ns variant and was not drawn |

## Whole circuit

| what failed | cause | fix |
|---|---|---|
| total power 5.99 mW at tt against 6 mW, once the LO buffer took 2.2 mW (`signoff sim ... conv --corner tt`, rf ratio 2) | the TIA's 1.45 mA tail had been sized for 2 nV/rtHz at an RF balun ratio of 2 | RF balun ratio 3, which cuts the op-amp's share of F - 1 by 4/9, and the TIA tail cut to about 1 mA with the output driver scaled to keep the systematic offset: 5.31 mW at tt |
| NF 11.45 dB at tt with the 1:2 RF balun (the 12 dB limit, 10 dB target) | the op-amp's noise dominates: (pi en/(sqrt2 k n es))^2 is about 9 at n = 2 | balun ratio 3: NF 8.7 dB before the tail cut, 9.3 dB after (both before the R_eq split below) |
| the loop gain with the LO stopped read 0.009 at fast, and later 0.32 at slow in a clean-clone CI run | after the bench altered the other copies' bias sources, the operating point of the LO-stopped copy converged to a false solution (an RF node at 2.1 V) | the LO-stopped copy takes its gate levels from its own bias block, and its loop is measured from the first operating point, before anything is altered; the same in `vref_stb` |
| NF 9.24 dB at tt in the first whole run, from a frozen bench whose R_eq counted all of Re Z_half as source noise | about 37% of Re Z_half is the balun's own winding loss, which is noise but not the source's | R_eq split into the 50 ohm source's share (by reciprocity, the half-winding's transfer to the primary) and the loss: NF 11.27 dB at tt |

## Noise figure on the T1 figure (at most 12 dB at tt, aim 10.5)

Each attempt is an `nf` run at tt (`signoff sim signoff/autora.toml nf --corner tt --samples 0`), judged on
`nf.nf_dsb_db`, the figure with the source referred to 290 K and scaled by the gap between the switching
circuit's gain and the frozen network's.

| attempt | what failed | cause | fix or next step |
|---|---|---|---|
| 0, the first circuit on the T1 figure (1:3 balun, 6.5 nH primary, Rf 1.1 kohm) | 13.10 dB (frozen 11.66 dB, gain gap 1.38 dB) | the half-winding reads about 95 + j117 ohm: its leakage reactance, not its resistance, limits the signal current into the legs, and the frozen network, which takes only the real part, overstates the gain | a higher ratio, or tuning |
| 1, balun ratio 4 and 5 | 12.42 dB at 1:4 (gap 2.40 dB), 12.13 dB at 1:5 (gap 3.19 dB) | the leakage reactance grows with n squared, so the switching circuit gains less than the op-amp term falls, and the gap grows | ratio kept at 3 |
| 2, shunt capacitors on RFP and RFN, 6.5 nH primary | 12.79 dB with 0.15 pF, 12.88 dB with 0.25 pF | a shunt capacitor alone cannot cancel the series reactance of a 6.5 nH primary at 1:3 without moving the real part away from the legs | smaller primary |
| 3, 3 nH primary and 0.4 pF | 13.68 dB; the gain to the source EMF rose 1.3 dB, yet R_eq read 38.7 ohm | the bench took R_eq from the balun with its RF terminals open, without the quad's own load, so the frozen network's source was not the one that the switching circuit sees | `nf` takes R_eq from the half-winding loaded by the quad (legs off) in the same run |
| 4, 3 nH primary and 14 um x 14 um cap_cmim (about 0.3 pF) from each RF node to VSS inside the quad, R_eq with the quad's load | met: 10.18 dB at Rf 1.1 kohm (gap 0.83 dB) but 19.1 dB of gain, above the plan's 18 dB window; 10.55 dB at Rf 0.9 kohm with 17.5 dB (gap 0.83 dB; 10.11 dB at slow and 11.56 dB at fast) | the half-winding reads 172 + j12 ohm at tt with the quad on it, and 77% of its real part is the source's | kept: Rf 0.9 kohm; the balun's primary inductance and the on-chip tuning go into the application notes |

## Flicker corner (stretch, at most 100 kHz at tt)

Each attempt is an `nf` run at tt and an `stb` run at tt, slow and fast at 06d0772 with the extracted quad
(`signoff sim signoff/autora.toml nf --corner tt --samples 0` and `... stb --corner tt,slow,fast --samples 0`),
judged on `nf.fc_khz`, with `nf.nf_dsb_db` and `stb.pm_deg` held to their rows. The shares are of the IF output
noise power in LO state A, read from the `onoise_` vectors of `nf.raw`. No attempt was kept, so the cells are
as they were, and `conv`, `vref_stb` and `startup` were not run on any of them.

| attempt | what failed | cause | fix or next step |
|---|---|---|---|
| 0, the circuit as it is (pair 2400/0.5 um, mirror 200/1 um) | 280 kHz, with NF 10.55 dB and a worst margin of 74.9 degrees (slow, LO stopped) | at 10 kHz the pair makes 35% of the output noise, the mirror 30% and the VREF buffer 24%. At 100 kHz the VREF divider's thermal noise, low-passed at 180 kHz, makes 28%, as much as the pair, and reaches IFOUT with a gain of about 1 because the TIA's + input and the source return both sit at VREF. Taking every flicker term out of the spectrum leaves the divider alone holding the corner at 144 kHz (a subtraction in the simulated spectrum, not a simulation) | attempts on the pair, then on the reference path |
| 1, pair at L = 1 um and W = 4400 um (gm/ID 20.7, 3.7 times the area) | 244 kHz and NF 10.50 dB, but 48.1 degrees at fast with the LO stopped (52.1 degrees with xcif removed) | the pair's flicker fell 3.5 times, and its gates (27 pF a device against 8 pF) moved the C_IF pole further below the Rf Cf zero, so the LO-stopped crossover fell from 51 to 33 MHz into that lag. The mirror (40% at 10 kHz) and the VREF path (49% at 100 kHz) now lead | not kept; a smaller pair area |
| 2, pair at L = 0.5 um and W = 4800 um (twice the area) | 265 kHz, NF 10.03 dB, 61.7 degrees at fast | the pair's flicker halved, but its white noise fell too (gm/ID 24), so the white floor fell from 15.3 to 14.5 nV/rtHz and the corner moved little. The VREF divider makes 33% of the noise at 100 kHz | this pair, and work on the mirror and the divider |
| 3, attempt 2's pair, the mirror at 300/1.5 um (2.25 times the area, replica xm9 at 8.25/1.5 um) and the VREF divider at a quarter of its resistance (6.1 kohm and 48 uA, corner 720 kHz with the same 44 pF) | 204 kHz, NF 10.09 dB, 56.1 degrees at fast | the VREF buffer's flicker is now the largest term at 10 kHz (39%) and the pair the largest at 100 kHz (28%). The mirror's larger gates cost 5.6 degrees at fast, so neither the pair nor the mirror can grow further without new compensation | the row is left missed. A noiseless VREF would give 83 kHz, and a VREF buffer with a quarter of its flicker and a divider with a quarter of its noise about 109 kHz; the buffer has 7 degrees of margin to spare, and at a fixed start-up time the divider's noise falls only with more filter capacitance (its 44 pF already takes about 29,400 um2 of MIM) |

## Behavioural model

Each attempt is the model bench (`signoff sim signoff/autora.toml model --corner CORNER --samples 0`), judged on
`model.gain_err_db` against the transistors' own 650 ns conv run in the same bench.

| what failed | cause | fix |
|---|---|---|
| the model's gain from the RF terminals, z_t / (pi r_pair) with the frozen pair resistance, read 2.8 dB above the transistors' at tt | the terminal voltage is the balun's average over both LO states, while the legs conduct only in one; a linear input impedance cannot say which | the legs are written as switched conductances into the TIA's virtual ground, so the balun in the model's bench sees the switched load |
| a switching function tanh(v_lo / v_edge) could not fit the live legs' conductance (a 4.4 mS rms residual) | the live conductance is a pulse of about 43% duty, because the gates sit near threshold and each edge leaves a gap with both phases off; its fundamental over its mean is 1.48, above the 4/pi of any symmetric tanh | an offset v_on in each phase's tanh, fitted with r_pair and v_edge to the live conductance over the LO period (2.8% rms residual of the peak at tt) |
| the model's first runs at slow read 17.58 dB against the transistors' 18.14 dB, both wrong | the model decks kept their own `.param vdd=1.2` after the corner's header, which overrode the header's 1.08 V | no supply parameter in the model decks; the header's stands |
| the model compressed 1.19 dB at -20 dBm at slow (the transistors 0.03 dB) | a tanh limit for the TIA's swing bends early, and it sat before the IF pole, where the legs' RF current still flows | a limit flat to 0.01 dB at half the swing, after the pole: 0.004 to 0.011 dB at -20 dBm |
| the model's gain is 0.26 to 0.54 dB under the transistors', and its gain from the source EMF about 1.1 dB under (so its noise figure reads about 1.1 dB above the nf bench's 10.55 dB at tt) | the model loads the balun more than the switching quad: the primary reads 37 + j15 ohm against 41 + j13 ohm at tt. A live measurement of the RF terminal's admittance (about 6.1 + j5.9 mS with the LO running, against 5.4 + j5.1 mS in the model) did not close the gap when put into the model (33 + j11 ohm) | kept as it is: the row holds with 0.46 dB to spare at worst; the noise figure of record stays the nf bench's |
| the model with a fitted swing-limit sharpness put no LO at its RF port at all, even with the coupling capacitance set | `pow` with a real exponent takes a logarithm, which at a zero base gave a NaN that stalled the whole model's stamps | the base is floored at 1e-9 |
| the model bench failed in a clean copy near compression ("no tone at 2 MHz ... 19.9 dB over the residual") | at -12 dBm the IF's own harmonics count against the tone's 20 dB signal-to-residual floor | runs near compression are fitted with five IF harmonics |

## LO edges at the quad gates (the plan's 40 ps)

Each attempt is a 50 ns transient of the LO buffer on its own supply driving the extracted quad, wired as
`live_quad` wires them, with a 2 ps step (a 1 ps step moved no edge by more than 0.1 ps at tt). Edges are
10-90% of each node's own swing over the last 10 LO periods at LOA, LOB and the gates gna1, gpa1, gnb1 and
gpb1. The total power is the 5.08 mW of `conv` at tt less the buffer's 2.27 mW plus the new buffer's, and the
one variant run through `conv` read 6.242 mW against 6.24 mW so estimated. No cell was changed.

| attempt | what failed | cause | fix or next step |
|---|---|---|---|
| 0, the buffer as drawn, on the extracted quad | 57.9 to 66.4 ps at tt (52.1 to 58.0 ps in the same deck with the quad's schematic), 85 to 95 ps at slow, 46 to 49 ps at fast; 2.27 mW at tt | the driver takes 1.24 mW of the 2.27 mW, switching about 176 fF a phase, and the extraction's wiring adds 6 to 8 ps | a wider driver |
| 1, driver twice as wide (21/42 um a phase) | 49.9 to 53.6 ps at tt with 2.78 mW (5.59 mW in all) | under twice the load the predriver's own edge slows from 69/50 to 116/101 ps, and the driver follows its input | a wider predriver |
| 2, predriver twice as wide (9/18 um) | 53.6 to 63.1 ps at tt with 2.48 mW (5.29 mW in all) | the predriver's edge is now 47/40 ps, but the driver alone is too weak for the quad | both together |
| 3, predriver and driver each twice as wide, then trimmed | 39.8 to 45.2 ps at tt with 3.01 mW (5.82 mW in all), and 64 to 71 ps at slow; the best under 6 mW, the driver's p:n at 2.4, gives 41.6 to 43.2 ps (5.96 mW) | the rise is always the slower edge, from the pull-up; at slow the second self-biased stage cannot drive the larger predriver (112 to 116 ps at its output) | 40 ps at every gate and at LOA and LOB at tt needs a 3x predriver and a 2.43x driver (35.8 to 40.9 ps, 3.43 mW in the buffer, and `conv` reads 6.24 mW and 18.00 dB at tt) or 3x and 3x (35.3 to 39.5 ps, 6.53 mW). Both miss the 6 mW limit, so the buffer stays as drawn and the figure stays listed as out of reach within the power |

The phases never overlap, in the drawn buffer or in any attempt: each LO edge leaves a short gap with both
phases' legs off (4.7 ps at tt, 28 ps at slow from the clamped pMOS bias, 1.8 ps at fast). What 40 ps would buy
is small, about 0.5 dB of gain at tt, which is already inside the plan's window.

## Benches

| what failed | cause | fix |
|---|---|---|
| `startup` ramped from a full-VDD operating point | ngspice takes a source's dc value for the operating point | the dc values follow the ramp parameter, and IREF ramps too |
| a dead or latched node passed `startup` | each final value came from the run itself | every final value is held to its operating window at the corner |
| the LO-start settle read 0 us | IFOUT moves only 2.4 mV when the LO starts, inside its 1% band | read at the quad's gate nodes, whose mean the LO's start moves (84 to 109 ns at tt and fast) |
| a tanh-shaped test wave left 0.2 mV of ripple in the LO average and moved a 1 mV-band settle time by 6 ns | the test wave, not the circuit | sine test waves; the real gate averages are smooth to 0.03 mV |
| `nf`'s half-winding impedance read 21 ohm in place of 172 once the quad was part of it | the operating point taken after the transient started from the transient's last state and converged to a false solution | `reset` after the transient in `nf` and `ifbw` |
| `vref_stb` at slow found its state-A operating point only through ngspice's transient fallback (a note in the whole signoff run after the 0.9 kohm Rf) | the live copy that sets the gate levels had the bias block's ITIA sink open, so ITIA sat at 0 V and the solver wandered | the live copy loads ITIA with the TIA's bias diode: ITIA at 0.58 to 0.96 V, no fallback, phase margin unchanged (62.1 to 64.3 degrees) |
| the planted nulling-resistor fault's `stb` at slow hung in ngspice's transient operating point (more than 20 minutes); `vref_stb`'s state A at fast had settled on a second solution (its loop gain 26 dB against 45.6 dB with the LO stopped) | the operating point after the gate-level transient started from the transient's last state; gmin and source stepping failed from there, and the transient fallback of an unstable loop does not settle | `reset` after the transient in `stb` and `vref_stb`, as in `nf` and `ifbw`: no fallback at any corner, state A's loop gain 45.6 dB at every corner, and the planted fault reads -33 degrees at slow in a minute |
| `conv` over one IF period read 2.0147 MHz at slow (2.0007 MHz over 2.2 periods) and 0.07 dB low | over one period a free frequency trades against the drift of the mean level and the IF's second harmonic (about 45 dB down) | the gain is fitted at the known IF, and both fits take the second harmonic and a straight line: 1.9966 to 2.0004 MHz, gain within 0.02 dB of the 2.2-period figure |
| the halves check of a one-period window called a settled tone unsettled (3 to 5 % between halves) | a slope fitted over half a period cannot be told from the tone | each half is fitted with an offset and the tone alone; a 10 % growth in amplitude still fails |
| `lo_only` at reltol=1e-3 with a 20 ps cap read 1.1 dB less isolation on one seed | the small LO residue at the RF port needs a short step | the step is capped at 6 ps when the Newton tolerance is loose |
| the LO start of `startup` at reltol=1e-3 did not settle within 300 ns at tt | the pMOS gates settle into a 1 mV band near 0 V, which a loose tolerance spreads | the ramp runs at 1e-3 and the LO start at 3e-4 |
| `nf` failed on KLU ("Noise simulation is not (yet) supported with 'option KLU'"), also with `option sparse` and a `reset` before the noise runs | ngspice keeps the solver that the circuit was set up with | `nf` stays on the default solver, and the model's noise runs are a deck of their own |
| three seeds of `lo_only` failed the offset row as "not printed in mV" (1.75 mV against 60 mV) | signoff takes a figure under about a thirtieth of its limit for one printed without its prefix | the bench lists `if_offset_mv` in `as_printed`; the 20-seed run of c4d19f7 had passed only because its worst seed read 2.31 mV |
