Design review
=============

The plan was reviewed before design began, by reviewers who saw only the
requirements and the plan and worked concrete cases through it. A second
reading of the plan added four cases (R2-1 to R2-4). The table keeps each
finding, the fix that the design carries, and the bench or run that covers
it. A finding whose covering part is not built yet names that part, and the
part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - Cp left out the oscillator's tune port (0.4 to 0.7 pF), so the
       wide-state margin at the fast corner fell to 41 to 45 deg.
     - Cp total of 1.0 pF counts the measured tune port; filter scaled to
       100 uA, 25 kOhm, 25 pF.
     - ``osc`` bench prints ``ctune_ff`` (506 fF typ, 475 slow, 568 fast);
       ``rz`` bench prints the pump and filter's own capacitance on vtune
       (``cp_cpf_pf``, 0.56 pF typ). Cp comes to about 1.1 pF, so no
       cap_cmim is left on vtune (pending row ``cp-total``). The margin over
       states and bands (``model.pm_min_deg``) waits for the loop model.
   * - DR2
     - serious
     - The margin budget used one Kvco, half a period of delay and no
       supply or resistor temperature terms; the wide state gave 39 deg.
     - Sampled-loop margin with measured PFD and divider delays, per band
       and state.
     - Loop model and its unit test (not built yet). The ``pfdmiss`` bench
       already prints the PFD delay (``delay_ps``).
   * - DR3
     - serious
     - The wide state slews and clips during a hop; a linear model missed
       the transistors by 44 to 96 %.
     - The model integrates the measured pump current against vtune and the
       measured f(band, vtune).
     - Loop model, its clipped-pulse test and the ``agree`` bench (not
       built yet).
   * - DR4
     - serious
     - band moved on fb's falling edge but n31 only at the counter's
       reload, a 164 ps phase step on every hop.
     - The swallow counter latches n31 and band0..3 together at its reload
       on fb's falling edge.
     - ``divider`` bench: ``latch_skew_ps`` (row ``divider_latch_skew``),
       ``ratio30`` and ``ratio31``. The logic bench's order check waits for
       the logic.
   * - DR5
     - serious
     - The logic drove the enables of bias, pump and buffer and had only a
       register reset, so start-up and reference loss hung and Icarus left
       X.
     - pd and rst_n are pins of the top level (``blocks/pll.spice``); the
       logic will drive only en_cp, hold, n31, band and bw.
     - Top-level ports; the Icarus reset test and the start-up case wait
       for the logic.
   * - DR6
     - serious
     - On reference loss dn stayed on for 64 fb cycles and drained Cz.
     - The PFD stops the pump at the first missing reference edge and
       raises refmiss.
     - ``pfdmiss`` bench, ``miss_ok`` (row ``pfd_refmiss_stop``). The logic
       cases (loss, short drop, drop during calibration, power-up without
       reference) wait for the logic.
   * - DR7
     - serious
     - A 1024-cycle count at the slow corner could store a band whose lock
       point lies outside the window.
     - 4096-cycle count, nearest band, 50 % adjacent-band overlap by design.
     - ``osc`` bench ``overlap_min_pct`` at every corner; the calibration
       case waits for the logic.
   * - DR8
     - serious
     - The whole-transistor lock run was estimated at 15 to 45 min a
       corner.
     - CPU time measured first at typical; the two-run form when over 30
       minutes.
     - ``lock`` bench; CPU times in ``doc/notes/lock-cpu-time.md``.
   * - DR9
     - serious
     - All six array gates switching at once coupled about 3.5 mV onto
       vtune at 0.3 V.
     - Transmission gates at the Cz end with half-width dummies on both
       sides, phase-aligned switch halves; Cp total 1.0 pF.
     - ``blocks/rzarray.spice``; the array alone measured in an unlisted
       run (``doc/notes/cpf-switch-charge.md``). The glitch bench over
       every transition is not built yet.
   * - DR10
     - serious
     - A class-A replica amplifier let the dummy node hit a rail in the
       wide state and dump about 25 fC at the next steering edge.
     - Class-AB replica amplifier sized for the whole wide-state leg
       current, bias switched with bw, cap_cmim reservoir.
     - ``pump`` bench: ``dummy_dev_mv`` (row ``pump_dummy``, 204 mV at typ
       against 50 mV, not met yet) and ``match_pct`` (row ``pump_match``,
       0.37 % at typ).
   * - R2-1
     - serious
     - During the band search the pump is off but the PFD still compares
       ref with an fb that runs up to 25 MHz fast, so refmiss rises on
       every trial of a fast band. Repeating every trial that saw refmiss
       never ends.
     - The logic will repeat a trial only when the synchronised reference
       toggle paused during it, and ignores refmiss while the pump is off.
     - Logic bench calibration case with a model PFD that raises refmiss
       on fb-ahead cycles (not built yet).
   * - R2-2
     - serious
     - hop_us varies only the step times, so a part whose channels lock at
       different tune voltages (up to a full band step apart) is never
       tried.
     - hop_us will also force the worst residual in both directions with
       one set of step times.
     - Loop model (not built yet).
   * - R2-3
     - serious
     - The pump's net charge per cycle sets a static phase offset of
       charge/Icp that changes at every step, which a model with only a
       per-step charge misses.
     - The pump bench will measure the net charge per cycle in all seven
       states and the model will apply it every cycle.
     - ``pump`` bench prints ``charge_err_fc`` in the wide state (78 fC at
       typ); the seven-state figure and the model wait.
   * - R2-4
     - serious
     - Band codes chosen at one temperature and supply can leave the tune
       window at the other extreme (about 0.1 V of varactor shift against
       0.09 V of margin).
     - A case that keeps codes from one extreme and requires both channels
       inside the window at the other; overlap and varactor bias sized for
       it.
     - Not built yet (an ``osc`` bench case at the crossed corners).
