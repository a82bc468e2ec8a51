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
