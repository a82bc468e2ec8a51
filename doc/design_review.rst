Design review
=============

The plan was reviewed twice by reading, before any circuit existed. The first round found R1 to R9
and the plan was fixed before design. The second round found S1 and S2, which were taken into the
first circuit. A third round read the first whole circuit's netlists, benches and measurement code
and found T1 to T3. Later reviews of the drawn quad and the model (U), of plan v4 (V), of the whole drawn
core (W), of plan v5 (X) and of the documents (Y) are kept the same way. Each case is kept here with
the test or run that covers it. The current result of each run is in ``doc/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The LO buffer's switching power alone (two phases of 0.35 pF at 2.44 GHz) took the total
       to 7 to 8 mW against 6 mW.
     - High
     - Gate load at most 0.15 pF a phase, buffer budget 2.0 mW, balun ratio 2.
     - ``conv.power_mw`` at tt, with the buffer's own supply printed as ``conv.lobuf_power_mw``.
   * - R2
     - The gain equation was written against the source EMF; the real port gain at Rf = 5 kohm was
       31 to 35 dB and -20 dBm clipped.
     - High
     - Gain referred to the RF port voltage, Rf about 1 kohm, and a 12 to 18 dB window so that
       -20 dBm stays inside the output range at slow.
     - ``conv.gain_db`` and ``comp.gain_dev_db`` at every corner.
   * - R3
     - The op-amp offset reaches the output with a DC gain of 1 + Rf/R_dc (about 13), so the
       offset budget did not close.
     - High
     - A large pMOS pair and mirror with no systematic offset; sigma(Vos) near 1 mV or less.
     - ``lo_only.if_offset_mv`` over 20 seeds at tt.
   * - R4
     - The IF current returns through VREF, which a filtered divider cannot carry.
     - High
     - VREF is a buffered output of the bias block, and the centre tap and the TIA's + input meet
       at one point.
     - ``comp.vref_ripple_large_mv`` at every corner; VREF's noise is inside ``nf``.
   * - R5
     - With AC-coupled gates, the operating point is the same whatever DC sits on LOA and LOB, so
       a frozen bench could not freeze.
     - High
     - Per-phase bias ports on the quad. Frozen benches drive them to the on and off gate levels
       that a running LO gives at the same corner, and print the leg resistances.
     - ``nf``, ``ifbw`` and ``stb``; a freeze whose off legs are under 100 times the on legs fails
       the bench.
   * - R6
     - At 2 MHz the lumped balun is nearly a short, so a frozen bench loses the source noise and
       misplaces the op-amp's noise gain.
     - High
     - Each RF terminal returns to VREF through a noisy R_eq = (8/pi^2) Re Z_half(2.44 GHz),
       computed from the balun model in the same run.
     - ``nf`` (prints the source-referred gain for comparison with ``conv``), and a pytest on a
       resistor divider with a known noise figure.
   * - R7
     - A DFT over one IF period reads 2.000 MHz for any drift, so a dead mixer passed.
     - High
     - Sine fit over 2.2 IF periods after removing a line, a 20 dB tone-to-residual floor, and a
       settle check between the two halves of the window.
     - pytest: a 1.97 MHz tone reads 1.97, and drift with no tone fails.
   * - R8
     - The model applied the square wave's 2/pi twice and read 3.9 dB low.
     - Medium
     - Model core K v_rf tanh(v_lo/V_lo) with K = 2G/a1.
     - pytest on the compiled model: 1 mV at 2.442 GHz gives G x 1 mV at 2 MHz; ``model_gain`` at
       every corner.
   * - R9
     - A start-up transient with the LO running, and separate isolation and offset benches, broke
       the CI time.
     - Medium
     - One ``startup`` deck (supply ramp with the LO off, then the LO starts), and one ``lo_only``
       bench for isolation and offset over the same seeds.
     - ``startup`` at every corner; CI wall time printed by ``.ci/run``.
   * - S1
     - The VREF buffer is inside the TIA loop, since the source impedance returns to VREF, and its
       own loop was never shown stable; a loop-gain bench with an ideal VREF would pass while the
       circuit rings.
     - High
     - ``stb`` runs with the real bias block driving VREF and the centre tap, and the VREF
       buffer's own loop gets a phase-margin row at every corner with its real load.
     - ``stb.pm_deg`` at every corner, with the real bias block driving VREF and the centre tap,
       and the project's own row ``vref_phase_margin`` on ``vref_stb`` at every corner.
   * - S2
     - The VREF buffer was specified for 100 uA, but the IF current at the top of the gain window
       at -20 dBm, plus the allowed offset over Rf, reaches about 310 uA.
     - High
     - The buffer is designed for at least 320 uA either way, and the bias budget is raised from
       0.5 to 1.0 mW out of the reserve.
     - ``comp`` at every corner (gain change and VREF ripple at -20 dBm), and one ``comp`` run at tt
       with the mismatch draw of the worst ``lo_only`` offset (seed 7), recorded in
       ``doc/review.md``.
   * - T1
     - The noise figure passed on an estimate that its own cross-check contradicted. The frozen
       network implied a gain 2.5 dB above the switching circuit's, the freeze took the peak gate
       level, and ``.noise`` counted the source at 300 K.
     - High
     - ``nf`` runs the switching circuit in the same deck and fits its conversion gain over one IF
       period. Both gains are referred to the source EMF, and where the frozen gain is the higher
       the source term is scaled down by the square of their ratio. The source is referred to
       290 K, and the quad is frozen at each gate's mean over its on and its off half period.
     - ``nf.nf_dsb_db`` (the judged figure), ``nf.gain_gap_db`` and ``nf.nf_frozen_db`` at tt;
       pytest on a resistor network with a known gain gap (2.5 dB multiplies F - 1 by 1.78).
   * - T2
     - Start-up passed a dead or latched circuit, because each final value was taken from the run
       itself, and the LO-start part read 0 us.
     - High
     - Every final value is held to its expected operating window at the corner (VREF against the
       divider, IFOUT - VREF against the offset limit, the bias ports and ITIA), and the LO-start
       part reads the quad's gate bias nodes, which the LO's start moves.
     - ``startup`` at every corner; pytest: a flat-zero trace and a trace that follows the ramp
       both fail.
   * - T3
     - Isolation and offset passed with a weak or dead LO, since ``lo_only`` never showed the quad
       switching.
     - High
     - ``lo_only`` saves LOA and LOB and fails any run whose swing falls under 80 % of VDD.
     - ``lo_only`` over the 20 seeds at tt; pytest: a weak LO on either phase fails.
   * - U1
     - With the LO 3 dB short (-3 dBm) the gain fell 1.1 dB at slow, and about twice that where the
       LO buffer had least gain, because its self-biased stages sit near threshold at ss and -20 C.
     - Medium
     - The LO buffer's first two stages are class A, each pMOS gate held by a small replica and the
       nMOS gate self-biased, so the current follows a resistor and each stage gains about 2 at slow.
     - The LO buffer's own row on ``lobuf``: at most 0.5 dB of conversion gain lost at -3 dBm LO at
       every corner, with one ``conv`` run at -3 dBm and 0 dBm at slow as its cross-check.
   * - U2
     - There was no supply decoupling on the chip: 1 nH and 0.2 ohm in each supply moved VDDLO by
       about 165 mV peak to peak at tt.
     - Medium
     - cap_cmim decoupling inside the drawn LO buffer (VDDLO) and bias block (VDD).
     - The project's row ``supply_ripple`` on ``supply``: the whole circuit on one bond wire in each
       of VDD, VDDLO and VSS, at most 30 mV peak to peak on each rail at every corner.
   * - U3
     - The model's 1 dB point was optimistic: the transistors compress 1.19 dB at -12 dBm at tt,
       and the model's sharp swing limit put its 1 dB point at -11.7 dBm.
     - Low
     - The swing limit's sharpness (``n_lim``) is fitted at each corner to a transistor run at
       -12 dBm inside the model bench.
     - ``model.tran_comp_db`` and ``model.n_lim`` at every corner; ``doc/linearity.md`` gives the
       transistors' compression and 1 dB point beside the model's.
   * - U4
     - Isolation lost 6.8 dB to the extraction, because the neutralisers were sized on the
       schematic.
     - Medium
     - Neutralisers sized again with the quad's extraction (1.8 um for 2.32 um).
     - ``lo_only`` over 20 seeds at tt on the whole extracted core, aim 45 dB; ``make mismatch``.
   * - U5
     - The stretch IF bandwidth row was judged on the frozen quad.
     - Low
     - Two RF tones (2 and 10 MHz of IF) in one transient of the switching circuit, and a one-pole
       fit through their gains.
     - ``ifbw.bw_mhz`` at every corner; pytest on known gains and a known pole.
   * - V3
     - The RF tuning capacitors sat inside the quad, so two quads on one balun would carry twice the
       tuning.
     - Medium
     - The tuning is a cell of its own (``autora_rftune``) that the top places at the RF pins.
     - LVS of both cells; the tuning cell's own row on ``tune``; ``conv`` at every corner.
   * - V5
     - The LO buffer's budget ignored the LO wiring and the four-port tie.
     - Medium
     - The floorplan's wire loads are in ``autora_top``, and the buffer's power is set with them.
     - ``conv.lobuf_power_mw`` and ``conv.power_mw`` at tt on the whole extracted core.
   * - W1
     - With no LO the LO buffer oscillated in common mode near 2.1 GHz wherever ff met 1.32 V: the
       class A pMOS gate was held to the quiet input by its coupling capacitor while its source rode
       the buffer's rail, and the drivers' current closed the loop through that rail.
     - High
     - The rail-sensing path is removed, not filtered: the class A front and its replicas run from the
       analog rail through a new port VDDA, and only the inverters, predrivers and drivers stay on the
       buffer's own rail. Phase b's latch pMOS is twice phase a's, so the latch has no symmetric rest.
     - ``lobuf_lo_off_quiet`` at every corner and at the crossings (``make lobuf-crossings``,
       ``doc/lobuf_crossings.md``); a patch that puts the front back on the buffer's rail, caught by that
       row; the planted open latch, caught by the project's rest-level row ``lobuf_lo_off_rest``, since
       with the loop gone an open latch rests mid-rail without oscillating.
   * - W2
     - Sign-off took about 25 000 core-seconds and 66 to 70 minutes on 8 cores, so it could not take
       the quadrature mode.
     - High
     - Each bench simulates only the window its figures need, KLU where no ``.noise`` runs (``nf``'s
       transient in a deck of its own), a step setting per bench from a study against reltol=1e-4, the
       model bench split, and core counts that sum to ``nproc``.
     - ``doc/step_study.md``; the core-seconds table ``doc/core_seconds.md`` and the wall time of
       ``.ci/run``.
   * - W4
     - The README's sign-off section and the datasheet's block table and curves lagged the drawn core.
     - Low
     - Both follow the final CI run: every configuration with its verdict, every planted fault with
       what catches it, five blocks, curves on the whole extracted core.
     - README and ``doc/datasheet.md`` against the CI run they name.
   * - X1
     - The CPU budget did not close: one-IF-period runs at about 600 core-seconds each already passed
       10 000 with the 20 seeds and the quad's row.
     - High
     - The budget is set bench by bench from a measured table, with the step study part of it.
     - ``doc/core_seconds.md`` from the final CI run, at most 8 000 core-seconds for the 50 % mode.
   * - Y1
     - The documents gave the LO buffer's quiet rest with no LO, which holds only with an ideal ground,
       and the model's IM3, below the transistors'.
     - Low
     - Both statements name their limits; the datasheet gives no IM3.
     - README and ``doc/datasheet.md``.
