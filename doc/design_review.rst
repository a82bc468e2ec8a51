Design review
=============

The plan was reviewed twice by reading, before any circuit existed. The first round found R1 to R9
and the plan was fixed before design. The second round found S1 and S2, which were taken into the
first circuit. Each case is kept here with the test or run that covers it. The current result of
each run is in ``doc/review.md``.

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
     - Not built yet; listed in ``signoff/pending``.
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
     - ``stb.pm_deg`` at every corner; the buffer's row is listed in ``signoff/pending`` until its
       bench is built.
   * - S2
     - The VREF buffer was specified for 100 uA, but the IF current at the top of the gain window
       at -20 dBm, plus the allowed offset over Rf, reaches about 310 uA.
     - High
     - The buffer is designed for at least 320 uA either way, and the bias budget is raised from
       0.5 to 1.0 mW out of the reserve.
     - ``comp`` at every corner (gain change and VREF ripple at -20 dBm); a ``comp`` run with the
       worst offset seed is listed in ``signoff/pending`` until it is run.
