Design review
=============

The plan was reviewed before design began, by reviewers who saw only the
requirements and the plan and worked concrete cases through it. A second
reading of the plan added four cases (R2-1 to R2-4). The first loop and the
changed plan were then read again, which gave F1 to F12. The oscillator's
change to a two-section varactor and a tail on its own reference was read
once more by a reviewer who saw only the requirements, the plan and the
block, which gave O1 to O4. The drawn pump and filter and the glitch bench
gave L1 to L3. The drawn block, the pump and the model were then read again
together, which gave F13 to F19. P1 came from the divider at the slow and
cold crossing, and L4 from drawing the rebuilt pump. The table keeps each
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
     - ``osc`` bench prints ``ctune_ff`` (515 fF typ, 469 slow, 577 fast);
       ``rz`` bench prints the pump and filter's own capacitance on vtune
       (``cp_cpf_pf``, 0.49 pF typ). Cp comes to about 1.2 pF, so no
       cap_cmim is left on vtune (pending row ``cp-total``). The model bench
       measures Cp and uses it in ``model.pm_min_deg``.
   * - DR2
     - serious
     - The margin budget used one Kvco, half a period of delay and no
       supply or resistor temperature terms; the wide state gave 39 deg.
     - Sampled-loop margin with measured PFD and divider delays, per band
       and state.
     - ``model.pm_min_deg`` over seven states and sixteen bands with the
       measured delays (57.1 deg at typ, model). Unit tests: the published
       GSM filter gives 46.4 deg, and the sampled margin tends to the
       continuous one as the reference rate grows.
   * - DR3
     - serious
     - The wide state slews and clips during a hop; a linear model missed
       the transistors by 44 to 96 %.
     - The model integrates the measured pump current against vtune and the
       measured f(band, vtune).
     - The model integrates the measured pump tables against vtune; unit
       tests of a clipped pump pulse, of the filter's step response and of
       both pulses on at a rail. The ``agree`` bench compares the wide-state
       step with the transistors (pending rows ``agree_settle`` and
       ``agree_peak``).
   * - DR4
     - serious
     - band moved on fb's falling edge but n31 only at the counter's
       reload, a 164 ps phase step on every hop.
     - Superseded by F8: n31 at the reload, band at the next compare edge.
     - ``divider`` bench ``hop_step_ps`` (row ``divider_hop_step``); the
       logic bench counts hops in which the logic moved an output off its
       edge.
   * - DR5
     - serious
     - The logic drove the enables of bias, pump and buffer and had only a
       register reset, so start-up and reference loss hung and Icarus left
       X.
     - pd and rst_n are pins of the top level (``blocks/pll.spice``); the
       logic will drive only en_cp, hold, n31, band and bw.
     - Icarus reset test ``benches/logic_reset.sh`` (``logic.reset_unknown``
       = 0); cold and preset start-up runs in ``tests/rtl/run.sh``; logic
       bench start-up case.
   * - DR6
     - serious
     - On reference loss dn stayed on for 64 fb cycles and drained Cz.
     - The PFD stops the pump at the first missing reference edge and
       raises refmiss.
     - ``pfdmiss`` bench, ``miss_ok`` (row ``pfd_refmiss_stop``). Logic
       bench and ``tests/rtl/run.sh`` cases: reference loss after exactly 16
       fb cycles and return, a 10-cycle drop, a drop during a search trial
       (that trial repeated), power-up without reference.
   * - DR7
     - serious
     - A 1024-cycle count at the slow corner could store a band whose lock
       point lies outside the window.
     - 4096-cycle count, nearest band, 50 % adjacent-band overlap by design.
     - ``osc`` bench ``overlap_min_pct`` at every corner (47 to 51 %);
       logic bench calibration case against the model's measured band
       table.
   * - DR8
     - serious
     - The whole-transistor lock run was estimated at 15 to 45 min a
       corner.
     - CPU time measured first at typical; the two-run form when over 30
       minutes.
     - ``lock`` bench in its two-run form; CPU times in
       ``doc/notes/lock-cpu-time.md`` and ``doc/notes/ci-time.md``.
   * - DR9
     - serious
     - All six array gates switching at once coupled about 3.5 mV onto
       vtune at 0.3 V.
     - Transmission gates at the Cz end with half-width dummies on both
       sides, phase-aligned switch halves; Cp total 1.0 pF.
     - ``rz`` bench prints the worst single step's charge toward vtune
       (``switch_q_fc``, -0.98 fC at typ); the model bench measures
       ``step_q`` of every transition the sequencer makes. The ``glitch``
       bench covers every transition at 0.3 V, vmid and vdd - 0.3 V (row
       ``step_glitch``) and misses 3 mV at every corner because of the
       pump's replica amplifier (``doc/notes/cp-replica-tail-glitch.md``).
   * - DR10
     - serious
     - A class-A replica amplifier let the dummy node hit a rail in the
       wide state and dump about 25 fC at the next steering edge.
     - Class-AB replica amplifier sized for the whole wide-state leg
       current, bias switched with bw, cap_cmim reservoir.
     - ``pump`` bench: ``dummy_dev_mv`` (row ``pump_dummy``, 40.0, 36.1 and
       42.9 mV at typ, slow and fast with an 84 pF reservoir) and
       ``match_pct`` (row ``pump_match``, 0.35 % at typ). Switching that
       bias with bw puts the input pairs' gate charge on vtune at every step
       (``glitch`` bench, pending row ``dipra:spec:step_glitch``).
   * - R2-1
     - serious
     - During the band search the pump is off but the PFD still compares
       ref with an fb that runs up to 25 MHz fast, so refmiss rises on
       every trial of a fast band. Repeating every trial that saw refmiss
       never ends.
     - The logic repeats a trial only when the synchronised reference
       toggle paused during it, and ignores refmiss while the pump is off.
     - Logic bench case ``search_trial_with_refmiss``: the model PFD raises
       refmiss on every extra fb edge and the search ends without extra
       trials; Icarus testbench case with 172 refmiss pulses.
   * - R2-2
     - serious
     - hop_us varies only the step times, so a part whose channels lock at
       different tune voltages (up to a full band step apart) is never
       tried.
     - hop_us also forces the worst residual in both directions with the
       nominal step times.
     - ``model`` bench (``model.hop_us``). At typ the forced hop takes
       11.86 us against 6 us (model, pending row ``hop_time``);
       ``doc/notes/hop-residual.md`` gives the oscillator range and pump
       net charge that bring it to 3.88 us.
   * - R2-3
     - serious
     - The pump's net charge per cycle sets a static phase offset of
       charge/Icp that changes at every step, which a model with only a
       per-step charge misses.
     - The pump bench and the model bench measure the net charge per cycle
       in all seven states, and the model applies it every cycle.
     - ``pump`` bench ``qnet0_fc`` to ``qnet6_fc`` from the PFD at zero
       phase error (-1.4 to -22.9 fC at typ); model bench ``pump_qnet``;
       model unit test ``qnet``.
   * - R2-4
     - serious
     - Band codes chosen at one temperature and supply can leave the tune
       window at the other extreme (about 0.1 V of varactor shift against
       0.09 V of margin).
     - A case that keeps codes from one extreme and requires both channels
       inside the window at the other; overlap and varactor bias sized for
       it.
     - ``bandtemp`` bench, ``margin_mv`` (row ``band_temperature``). It
       missed at every corner (-214 mV at typ) while the tail followed the
       bias block's ivco, because the pairs' capacitance follows the tail
       current (``doc/notes/bandtemp-drift.md``). The tail now has its own
       threshold reference; hand runs of the bench's method give 175.8,
       21.4 and 58.3 mV (``doc/notes/vco-tail-filter.md``). Only one
       diagonal of the temperature and supply corners is judged (pending row
       ``bandtemp-other-diagonal``).
   * - F1
     - serious
     - The oscillator's start-up loop gain was about 1.2 at ss, 1.14 V and
       -40 C, with 44 mV across the tail; no start-up transient had run.
     - NMOS gates AC-coupled and biased 0.2 V above the tank's common mode,
       pairs 200 and 400 um. Loop gain 2.29 or more at every crossing then;
       with the tail later on its own reference (107 units), 2.06 or more,
       lowest at ff with wcs passives, 1.14 V and 100 C (hand AC runs,
       schematic, ``doc/notes/vco-startup-gain.md``).
     - ``startup`` bench from rest with the prescaler dividing, rows
       ``osc_startup_amp``, ``osc_startup_time`` and ``osc_startup_divides``
       at -40 C and 100 C at every corner.
   * - F2
     - serious
     - A pump leg was enabled at its source gate from the 10 uA reference:
       1.69 us to reach its current, and the legs already on dropped to
       almost nothing meanwhile.
     - Every source and sink stays biased and a disabled leg's current is
       steered to the dummy node; the amplifier's tails have their own bias
       lines. The nominal-state supply rose from 0.37 to 7.5 mA.
     - ``pump`` bench rows ``pump_enable`` (1.04, 1.38, 1.01 ns) and
       ``pump_enable_disturb`` (0.08, 0.71, 0.12 %) at typ, slow and fast;
       the model bench measures ``pump_enable``.
   * - F3
     - serious
     - The settling run's oscillator stand-in used 156 fF of tune port where
       the osc bench reads 506 fF, so Cp was about 30 % low.
     - The lock bench takes the tune port the osc bench's way, at its preset
       band, and uses it in both runs.
     - ``lock`` bench prints ``ctune_ff`` (512 fF typ, 467 slow, 575 fast);
       the agree bench prints the value its stand-in uses
       (``doc/notes/lock-ctune.md``).
   * - F4
     - moderate
     - ``lock_sign`` missed at slow: the hold opened inside the first checked
       period's charge window.
     - Pump enable and hold switch on fb's falling edge after the PFD's stop,
       one fb period before the first checked period.
     - ``lock.sign_err`` 0 of 10 at typ, slow and fast
       (``doc/notes/lock-sign-hold.md``).
   * - F5
     - serious
     - Rz times the square root of Icp moved 11.6 % at slow (own limit
       5 %); the branch switches are weakest near vdd/2 at ss and R0 had none.
     - R0 runs through an always-on copy of the branch switch, sized per
       1/R0, so every state carries the same switch share; branch switches
       and dummies unchanged.
     - ``rz`` bench, row ``rz_tracking`` at every corner (0.28, 0.61,
       0.39 %); ``rz.switch_q_fc`` unchanged (-0.98, -0.80, -1.18 fC);
       fault ``rz_swapped_branches``. The ``glitch`` bench runs; its misses come
       from the pump, not the array.
   * - F6
     - serious
     - Equal up and down pulses left 78 fC a period in the wide state and
       the dummy node moved about 200 mV.
     - 84 pF reservoir on the dummy node; up switch pull-up resized so the
       wide state's net charge at zero phase error is small.
     - ``pump`` bench ``dummy_dev_mv`` and ``qnet0_fc`` to ``qnet6_fc``;
       the model applies the model bench's ``pump_qnet`` every period.
   * - F7
     - serious
     - Sign-off took about 207 CPU-minutes, 54 of them in each corner's
       lock bench.
     - Lock bench parts side by side, settling run cut to the settling it
       needs, pass one without PFD and pump, KLU, xtrtol 7.
     - ``doc/notes/ci-time.md`` records every bench of the last whole run.
   * - F8
     - serious
     - band and n31 changed together at the reload, with the swallowed
       cycle before the compare edge: about 172 ps of phase step on every
       hop.
     - n31 at the reload with the swallowed cycle after the compare edge;
       band written at the compare edge from a copy taken at the reload.
       The logic moves n31 and band just after fb rises and bw, en_cp and
       hold on fb's falling edge; the model's divider does the same.
     - ``divider`` bench row ``divider_hop_step`` (14.3, 16.9, 11.5 ps at
       typ, slow and fast); model unit test of the divider's timing; logic
       bench checks of the output edges.
   * - F9
     - serious
     - The CPU budget did not add up once the model, agree bench and faults
       were priced at three corners.
     - One limit of 200 CPU-minutes for the whole CI run; each block
       measured once in the model bench; faults on short benches.
     - ``doc/notes/ci-time.md``.
   * - F10
     - serious
     - With the logic in the lock run, a band search would add about
       0.5 ms of simulated time.
     - The logic's register reset values are parameters; the lock bench
       presets cal_done, the band and the step times at elaboration.
     - ``lock`` bench with the logic through d_cosim; logic bench case
       ``preset_over_spi`` (the same contents written over SPI give the same
       hop).
   * - F11
     - moderate
     - A swallow counter reset through the fb synchroniser would stop the
       clock that releases it.
     - The counter takes rst_n from the pin; the logic alone goes through
       the synchroniser; the model's divider stops while rst_n is low.
     - ``divider`` bench mid-run reset (``reset_to_fb_ns``); logic bench
       case ``reset_mid_hop``; model unit test ``reset``.
   * - F12
     - serious
     - The mod-15 ring had no self-correction, so an upset or a restart
       without rst_n could leave a wrong N.
     - Self-starting feedback: every ring state reaches the counting cycle
       within 11 clocks (all 256 states enumerated).
     - ``divider`` bench row ``divider_wrong_state`` (about one fb period at
       every corner).
   * - O1
     - serious
     - The tail gate hung straight on the reference diode's node, whose
       noise the pairs' capacitance turns into frequency noise: an
       estimated 3.3 ps rms of jitter from that path alone at typ.
     - A 16 kHz rhigh and cap_cmim low-pass on the tail gate, with the pd
       pull-up on the filtered node. The estimate falls to 0.57 ps at typ
       and 1.38 ps at ss, 1.14 V, -40 C. The tail then takes 25 to 77 us
       after a pd release (pending row ``vco-pd-wake``).
     - ``.noise`` estimates in ``doc/notes/vco-tail-filter.md``; the jitter
       bench is not built yet (pending row ``jitter``).
   * - O2
     - moderate
     - At ss, 1.14 V, -40 C the tail and the reference's mirror leave
       saturation, so the tail current rises 22 % and the band falls about
       60 MHz from 1.14 V to 1.26 V.
     - None yet. Widening the tail, its diode and the reference stack
       restored the mirror but cost the band-temperature margin at typ
       (``doc/notes/vco-headroom.md``).
     - Pending row ``vco-headroom-ss``.
   * - O3
     - moderate
     - The tune slope collapses below about 0.15 V of vtune (8 to 37 MHz/V
       from 0 to 0.1 V), where a hop can drive the loop.
     - None yet; a third varactor section biased from the ladder's diode was
       proposed.
     - The model bench measures the tune curves from 0 V to vdd, so
       ``model.hop_us`` and ``model.pm_min_deg`` carry the slope as it is;
       pending row ``vco-tune-bottom``.
   * - O4
     - minor
     - The oscillator takes 6.6 mW at typ against its planned 5 mW.
     - None yet.
     - Pending row ``vco-power``.
   * - L1
     - serious
     - Every bw move switches the replica amplifier's tails, and the gate
       charge of its input pairs, whose gates sit on vtune, lands there:
       the glitch bench read 52.2, 58.1 and 42.3 mV at typ, slow and fast
       against 3 mV (schematic).
     - The amplifier's input stage no longer follows bw (F13).
     - ``glitch`` bench, row ``step_glitch``; pending row
       ``dipra:spec:step_glitch``.
   * - L2
     - serious
     - The drawn pump's switch gate lines carried 220 to 390 fF of wiring,
       so on the extracted pump the wide state's net charge at zero phase
       error was +846 fC at typ against -22.9 fC on the schematic.
     - Driver nodes on short jogs, input buffers at the driver rows and the
       slow off sized on the drawn line gave -9.8 fC extracted; not landed,
       since the schematic then read -342 fC and the model bench failed on
       it (``doc/notes/layout-cp.md``); superseded by F15.
     - Pending rows ``layout`` and ``cpf-wire-estimates``.
   * - L3
     - moderate
     - The drawn cpf put 1.46 pF on vtune against 0.47 pF on the
       schematic (1.54 pF on the present drawing), most of it along the
       pump's output line, on top of the planned Cp of 1.0 pF.
     - None yet; the output line's wiring fell from 1027 to 564 fF by
       feeding it from the middle of the unit rows.
     - ``rz`` bench on the extracted cpf (``cp_cpf_pf``, by hand); pending
       rows ``layout-cp-out-wiring`` and ``cp-total``.
   * - F13
     - serious
     - The replica amplifier's input pairs have their gates on vtune and
       their tails switched with bw, so their gate charge lands on vtune at
       every step: the glitch bench read 42 to 58 mV on the schematic.
     - One always-on input stage on fixed 315 uA tails; bw switches only
       the class-AB output, one segment a leg, whose gates park at their off
       rail (``doc/notes/cp-design.md``). That left 6.35, 5.54 and 5.96 mV
       at typ, slow and fast, all of it in the one-step from 6 to 0, whose
       charge came mostly from the Rz array's six switches. Slower off
       edges, 0.43-wide tap PMOS dummies and a small capacitor from each tap
       to cz brought the row to 2.78, 2.51 and 2.98 mV on the schematic
       (``doc/notes/glitch-one-step-charge.md``), worst at the hop at
       vdd - 0.3 V, where the pump's joining legs put about 1.2 fC on vtune;
       with the pump's steering buffers it reads 2.80, 2.49 and 2.99 mV.
     - ``glitch`` bench, row ``step_glitch``, which prints the tail nodes'
       excursion at each move; pending row ``glitch-margin`` (0.01 mV of
       margin at fast) and ``cpf:spec:step_glitch`` for the drawn cpf.
   * - F14
     - serious
     - At a free tune node the wide state delivers a small share of its
       6.4 fC per ps of phase offset, so the model's margin and hop rows
       rest on a gain that the pump does not give.
     - Not fixed after three recorded attempts. The dummy node now follows
       vtune within 2.9 to 6.4 ns, and that changed nothing: the two sides switch 30 to 40 ps apart, the
       resulting ripple of about 100 mV within each pulse takes the pump out
       of compliance at the window ends, and at vmid the switched drain
       capacitance and the sources' output conductance take the rest
       (``doc/notes/cp-free-node-gain.md``). The model's margin now takes
       each state's gain at a free node, which brings ``phase_margin`` below
       45 deg at typ and fast. The third attempt made the steering switches
       the sources' cascodes on bias lines and reached 56 % at typ and 30 %
       at fast, but broke the enable rows at slow and drifted the model
       bench's charges through its bias lines, so it was not landed
       (``doc/notes/cp-saturated-steering.md``).
     - ``pump`` bench row ``pump_gain`` (pending row
       ``dipra:spec:pump_gain``); ``model`` bench ``pm_min_deg`` (pending
       row ``dipra:spec:phase_margin``); ``agree`` bench, fourth attempt.
   * - F15
     - serious
     - The drivers' timing hangs on the switch gate lines, so the drawn
       pump's wide state carried +846 fC a period at zero phase error.
     - One make-before-break cell with a final driver local to each leg
       kept every state within 30 fC on the schematic, but moved the legs
       already on by up to 1.13 % at slow and moved the wide state's charge
       by 78 fC with 400 fF on leg 6's gate lines; not landed
       (``doc/notes/cp-driver-timing.md``). The same cell with the
       saturated-steering pump brought both sides within 6 ps but left 83 fC
       at typ; not landed either. The third attempt (equal final drivers on
       both sides, make-before-break leg enables) met the row at 8.3, 20.8
       and 7.1 fC with every other pump row held and 6.2 fC of move for
       400 fF, but turned the free-node gain negative, which took the margin
       to 41.5 deg and the hop to 4.16 us at slow; not landed.
     - ``pump`` bench row ``pump_qnet_max``; pending row
       ``dipra:spec:pump_qnet_max``.
   * - F16
     - serious
     - The glitch bench trimmed its offsets at a held node and left each
       state after two compare edges, so part of its worst case was its own
       drift.
     - Each state's offset is trimmed at a free tune node in the run until
       its drift is under 2 fC a period, each state is held until it has
       settled, and a glitch is read against the old state's trajectory
       with the new time constant's decay taken out. About 12 mV of the old
       52.2 mV at typ came from the bench.
     - ``glitch`` bench; ``tests/meas/test_glitch_meas.sh`` (drift with a
       change of time constant reads no glitch, glitches of known size and
       sign in both orders).
   * - F17
     - serious
     - The lock bench preset 20 fb cycles a step while the product reset
       to another schedule, and the model's one-step figure was taken over
       two hops only.
     - One schedule: RESET_T0 to RESET_T6 (56, 15, 65, 1, 15, 18, 19) feed
       the model's nominal schedule and the logic bench's preset, and the
       lock bench runs the logic on them. The values come from the source
       paper's zero-crossing rule and a search over the three corners
       (``doc/notes/hop-step-times.md``). ``hop_onestep_us`` walks the same
       4378 cases as ``hop_us``.
     - ``model`` bench (``hop_us`` against ``hop_onestep_us``); ``lock``
       bench; model unit test ``figure cases``.
   * - F18
     - serious
     - The extracted cpf runs 4 to 6 times slower and must go into every
       bench, with CI held under 200 CPU-minutes.
     - Belongs to the drawn-block work: the pump is drawn as its schematic
       now is, but signoff/dipra.toml still simulates the schematic cpf,
       and the lock bench's settling run took about four times as long on
       the extracted cpf.
     - ``doc/notes/ci-time.md``; pending rows ``layout`` and ``ci-cpu``.
   * - F19
     - moderate
     - Every leg stays biased with a disabled leg's current sent to the
       dummy node, about 9 mW in the nominal state.
     - Not fixed. The fixed input stage's bias lines were cut to 105 uA;
       cutting a disabled leg in its drain path was not tried, because the
       drain's move at an enable would kick icp by an estimated 17 mV for
       leg 6.
     - ``lock`` bench ``power_mw`` at typ; pending row ``pump-power``.
   * - P1
     - serious
     - icml on rhigh fell to 32 uA at ss, 1.14 V, -40 C, wcs; no fb
       edge at 3.10 GHz.
     - icml from an rppd reference, as the loads; 43 uA there.
     - ``divider_top`` rows at slow, -40 C.
   * - L4
     - serious
     - Drawn pump's lines (up to 400 fF) left a dead zone: no phase
       control in the nominal state.
     - Lines run straight from driver to units; kit inv_8 buffers drive the
       steering lines; leg 3's sink pull-up doubled; every leg switches at
       every corner.
     - signoff/cpf.toml LVS, ``switch_well_tie_on_vdd``, row
       ``phase_step``; pending rows ``layout``, ``cpf:spec:step_glitch``.
