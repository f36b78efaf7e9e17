# Dipra

Dipra is an integer-N charge-pump PLL for IHP SG13G2 at 1.2 V. It makes a
3.00 or 3.10 GHz clock from a 100 MHz reference (N = 30 or 31) for an
RF-sampling converter that hops between the two rates. For a hop the loop is
widened eightfold, to about 8 MHz, and brought back to its nominal 1 MHz in
six binary steps of pump current (64, 32, 16, 8, 4, 2, 1 units of 100 uA).
While the current steps down, a switched array of zero resistors keeps Rz
times the square root of the pump current constant, so the damping holds and
the bandwidth follows that square root.

```
            ref 100 MHz
                 |
              +-----+  up/dn  +--------------- cpf ---------------+ vtune +-----+ tp/tn +--------+
              | pfd |-------->| cp (7 states) -> Rz array, Cz, Cp |------>| vco |------>| outbuf |--> clkp/clkn
              +-----+ refmiss | hold switch to vmid               |       +-----+   |   +--------+
                 ^      |     +-----------------------------------+          ^      |
                 | fb   |         bw1..bw6  en_cp  hold            band0..3   |    coil (pi model, Q 10)
            +---------+ |   +-------+                                         |      |
            | swallow |<----| presc |<----------------------------------------+------+
            +---------+ mc  +-------+
              n31 taken at fb's falling edge, band0..3 at fb's rising edge
                 | fb         |
            +---------------------------------------------------------------+
            | logic (rtl/): start-up and band search, lock and reference-   |
            | loss detect, bandwidth-step sequencer, SPI registers          |
            +---------------------------------------------------------------+
              drives en_cp, hold, n31, band_in0..3, bw1..bw6; rst_n and pd are pins
            bias: pump and buffer references (vdd/2)/R on rhigh, CML reference on rppd, oscillator tail, vmid
```

Every analog block is a hand-written ngspice subcircuit on the PDK's devices
in `blocks/`; `blocks/pll.spice` only wires them and carries the estimated
wire loads between them. The coil is a pi model outside every block. The
logic is synthesisable SystemVerilog in `rtl/`, clocked by fb, with its
register map in `doc/registers.md`. The loop model in `model/` is an
event-driven C++ program around the Verilated logic.

## Results

All figures are from the sign-off run of revision 3697507 (`.ci/run` on a
clean clone, which runs the whole sign-off of signoff/dipra.toml, every bench
at the three corners, and of signoff/cpf.toml). They come from schematic
netlists except the rows marked extracted layout, which are the glitch and
phase-step benches on the drawn cpf in signoff/cpf.toml. The last column names the bench: typ is tt, 1.2 V, 27 C; slow is ss, 1.14 V, 100 C
with high-R and high-C passives; fast is ff, 1.26 V, -40 C with low-R and
low-C passives. Rows marked "model" are
loop-model figures on block parameters that the model bench measured on the
schematic at that corner.

The lock figures come from the lock bench's two runs. In the settling run the
bias, PFD, pump and filter are transistors and the logic (`dipra_ctrl`, run
through ngspice's d_cosim) drives bw, en_cp, hold, n31 and band, while the
oscillator and divider are behavioural and fitted to the transistor
oscillator at that corner, tune port included. The logic starts from preset
registers (cal_done, the preset band and the channel) and keeps its reset step
times (56, 15, 65, 1, 15, 18 and 19 fb cycles), which the bench reads back
from the logic and times in its probe run. vtune and Cz start at the lock
point of the fitted curve, the hold opens in the wide state with fb 0.7 ns
late, and the loop steps down to nominal. The last 1 us, which holds the
judged periods, runs at a tight reltol, because at the default the pump's
edges wander by a picosecond or two from period to period. With the earlier
reset values (40, 40, 6, 8, 11, 15, 22) the slow corner did not settle within
the run, because the static phase error that the pump's net charge sets
differs from state to state (`doc/notes/lock-step-times.md`). The
ten-period run has every block on transistors, starts near lock with 0.2 ns
of phase error in the nominal state, and drives the converter's clock load.
The whole-transistor form of the lock run would take hours a corner
(`doc/notes/lock-cpu-time.md`), so it is a make target (`make lock-full`)
that has not been run to its end.

| Figure (bench.name) | Limit | typ | slow | fast | Run |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.3 V (`osc.f_low_ghz`) | at most 3.00 GHz | 2.829 | 2.784 | 2.860 | osc bench |
| Highest frequency, band 15 at vdd - 0.3 V (`osc.f_high_ghz`) | at least 3.10 GHz | 3.211 | 3.188 | 3.220 | osc bench |
| Least adjacent-band overlap (`osc.overlap_min_pct`) | at least 20 % | 58.9 | 48.6 | 73.9 | osc bench |
| Tune-port capacitance (`osc.ctune_ff`) |  | 405 fF | 393 fF | 431 fF | osc bench |
| Slope beyond the window, share of the slope inside (`osc.edge_gain_min_pct`) | at least 50 % (ours) | 66.5 | 65.9 | 64.4 | osc bench |
| Start-up amplitude from rest, -40 and 100 C (`startup.amp_mv`) | at least 400 mV (ours) | 823, 755 | 795, 749 | 848, 759 | startup bench |
| Start-up time, -40 and 100 C (`startup.time_ns`) | at most 8 ns (ours) | 4.16, 4.84 | 5.67, 5.67 | 3.40, 4.06 | startup bench |
| Phase error at the start (`lock.perr_start_ps`) | at least 500 ps | 675 | 660 | 672 | lock bench, settling run |
| Phase error, peak to peak, last 32 cycles (`lock.perr_pp_ps`) | at most 10 ps | 0.27 | 0.30 | 0.18 | lock bench, settling run |
| Frequency error, last 32 cycles (`lock.ferr_ppm`) | at most 10 ppm | 0.51 | 0.23 | 0.48 | lock bench, settling run |
| Tune port of the settling run's oscillator (`lock.ctune_ff`) |  | 402 fF | 394 fF | 427 fF | lock bench, fit at the preset band |
| Count error over ten periods (`lock.count_err`) | 0 | 0 | 0 | 0 | lock bench, ten periods on transistors |
| Periods of wrong pump sign, of ten (`lock.sign_err`) | 0 | 0 | 0 | 0 | lock bench, ten periods on transistors |
| Locked power, nominal state, buffer loaded (`lock.power_mw`) | at most 35 mW (typ) | 24.8 | 20.3 | 30.5 | lock bench, ten periods on transistors (judged at typ) |
| Hop time, worst of 4374 spread hops and four forced residuals (`model.hop_us`) | at most 6 us | 3.78 | 3.46 | 3.26 | model bench, model |
| One-step hop (`model.hop_onestep_us`) | printed | 4.48 | 5.52 | 4.87 | model bench, model, same cases |
| Least phase margin, 7 states and 16 bands (`model.pm_min_deg`) | at least 45 deg | 45.9 | 49.0 | 37.7 | model bench, model with the free-node gain, not met at fast |
| Tune-node glitch, worst of 14 bw moves at three tune levels (`glitch.peak_mv`) | at most 3 mV | 2.80 | 2.45 | 2.98 | glitch bench |
| Tune-node glitch on the drawn cpf (`glitch.peak_mv`, signoff/cpf.toml) | at most 3 mV | no figure | no figure | no figure | glitch bench, extracted layout, sign-off run of revision 3697507 (see Layout); not met: states on the drawn pump do not settle within 20 pulses |
| Phase step taken out in the nominal state, drawn cpf (`phasestep.rest_gap_ps`, signoff/cpf.toml) | at most 10 ps (ours) | 9.1 | | | phasestep bench, extracted layout, sign-off run of revision 3697507 |
| Reference spur, nominal state, worst of ten mismatch samples (`spur.ref_dbc`) | at most -42 dBc (stretch -45) | -81.9 | -77.8 | -86.3 | spur bench |
| Settling time, model against transistors (`agree.settle_err_pct`) | at most 20 % | 20.5 | 20.0 | 21.1 | agree bench, not met (lower bounds: each run ends at the first period out of tolerance after 1.25 times the model's settling) |
| Peak frequency error, model against transistors (`agree.peak_err_pct`) | at most 20 % | no figure | no figure | no figure | agree bench, not met: no transistor trace settled |
| Logic bench misses and cases (`logic.failures`, `logic.cases_run`) | 0, at least 6 | 0, 12 | | | logic bench around the model |
| Outputs unknown after reset (`logic.reset_unknown`) | 0 | 0 | | | Icarus reset test |
| Divide ratio, n31 low and high (`divider.ratio30`, `ratio31`) | 30, 31 | 30.000, 31.000 | 30.000, 31.000 | 30.000, 31.000 | divider bench |
| First-period error around a hop (`divider.hop_step_ps`) | under 20 ps (ours) | 14.2 | 16.2 | 11.7 | divider bench |
| Tank cycles a period, n31 high, 3.10 GHz from a tank-like source, at -40 C (`divider_top.ratio_channel`) | 31 (ours) | | 31.000 | | divider_top bench, slow corner at -40 C only |
| The same at 3.25 GHz, above the top of band 15 (`divider_top.ratio_top`) | 31 (ours) | | 31.000 | | divider_top bench, slow corner at -40 C only |
| fb periods to count right from a wrong ring state (`divider.wrong_state_periods`) | at most 3 (ours) | 1.00 | 1.08 | 0.98 | divider bench |
| Missing reference stops the pump (`pfdmiss.miss_ok`) | 1 (ours) | 1 | 1 | 1 | pfdmiss bench |
| Pump up/down match (`pump.match_pct`) | at most 2 % (ours) | 0.35 | 0.44 | 0.34 | pump bench |
| Dummy-node excursion, wide state (`pump.dummy_dev_mv`) | at most 50 mV (ours) | 41.0 | 36.2 | 44.1 | pump bench |
| Leg enable time (`pump.enable_ns`) | at most 20 ns (ours) | 1.06 | 1.42 | 0.99 | pump bench |
| Move of the legs already on (`pump.enable_disturb_pct`) | at most 1 % (ours) | 0.07 | 0.80 | 0.04 | pump bench |
| Pump current within 1 % after a pd release (`pump.pd_start_us`) | at most 5 us (ours) | 3.09 | 4.19 | 2.20 | pump bench |
| Wide-state charge per ps of offset at a free tune node, share of 6.4 fC/ps, worst of three levels (`pump.gain_pct`) | at least 90 % (ours) | 4.39 | 6.60 | 1.73 | pump bench, not met |
| Largest net charge a period at zero phase error, seven states (`pump.qnet_max_fc`) | at most 30 fC (ours) | 50.7 | 61.2 | 44.6 | pump bench, not met |
| Dummy node's time constant (`pump.dummy_tau_ns`) |  | 3.67 ns | 6.37 ns | 2.85 ns | pump bench |
| Rz times the square root of Icp, worst error (`rz.track_err_pct`) | at most 5 % (ours) | 0.30 | 0.63 | 0.40 | rz bench |
| Array charge toward vtune, worst single bw step (`rz.switch_q_fc`) |  | +0.23 fC | +0.32 fC | +0.25 fC | rz bench |
| Codes chosen at -40 C and 1.26 V, least lock-point margin at 100 C and 1.14 V, and the reverse (`bandtemp.margin_mv`) | at least 0 mV (ours) | 178.0 | 22.0 | 58.3 | bandtemp bench |

Rows marked "ours" are design checks that the project adds beside the
specification's. The preset band of the lock bench is the one whose
mid-window frequency is nearest 3.00 GHz at that corner. The agree bench
gives a settling error as a lower bound, and no peak error, where the
transistor step had not settled to 100 ppm by the end of its run; its
transistor step runs at reltol 1e-4 (`doc/notes/agree-bench.md`).

The oscillator now keeps its tuning slope beyond the tune window, with a
varactor in two sections whose C-V steps sit low and high in the range
(`doc/notes/vco-tune-range.md`), and its tail runs from its own threshold
reference through a 16 kHz filter rather than from the bias block's current,
whose temperature drift moved the bands by about 60 MHz
(`doc/notes/bandtemp-drift.md`, `doc/notes/vco-tail-filter.md`). That
brought the hop time within its row in the model.

The prescaler's CML current now comes from its own (vdd/2)/R reference on
rppd, the resistor of its loads, so the latches keep their swing over
passives and temperature. On the rhigh reference it fell to 32 uA at ss,
1.14 V and -40 C with high-R passives, and the divider gave no fb edge above
about 3.05 GHz with n31 high. The divider_top rows hold that case at the
slow corner at -40 C, and the divider counts up to 3.35 GHz there in hand
runs (`doc/notes/presc-cml-reference.md`). The spur bench's figures moved by
0.9 to 2.6 dB against the run before with the pump unchanged; the new
reference's devices are in its mismatch samples too, which most likely
changed the other devices' draws (not checked). The output
buffer, whose current stays on rhigh, does not switch at that condition
(pending row `outbuf-cold`, `doc/notes/crossings.md`).

The pump's replica amplifier now has one always-on input stage, so a bw move
no longer puts the input pairs' gate charge on vtune; that took the glitch
from 42 to 58 mV down to 5.5 to 6.4 mV, all of it in the one-step move from 6
to 0 (`doc/notes/cp-design.md`). Most of that move's charge came from the six
Rz switches opening at once. Slower off edges, narrower PMOS dummies on the
taps and a small capacitor from each tap to cz bring the row within 3 mV at
every corner (`doc/notes/glitch-one-step-charge.md`). The worst move is now
the hop at vdd - 0.3 V, where the pump's joining legs put about 1.2 fC on
vtune, and the margin at fast is 0.02 mV. The tap capacitors raise Cp in the
nominal state by about 60 fF, which moved the margin and hop rows by under
0.4 deg and 0.06 us.

At a free tune node the wide state still delivers only a few percent of its
6.4 fC per ps of phase offset at the window ends (`doc/notes/cp-free-node-gain.md`).
Three attempts are recorded. The third made the steering switches the
sources' cascodes and reached 56 % at typ, but broke the enable rows at slow
(`doc/notes/cp-saturated-steering.md`). The largest net charge at zero phase
error has three attempts too: equal final drivers with make-before-break
enables met it at 8 to 21 fC, but turned the free-node gain negative and took
the margin and hop rows out at slow (`doc/notes/cp-driver-timing.md`). The
margin takes each state's gain at a free node, which is why `pm_min_deg`
misses at typ and fast, and the agree rows stay open for the same cause
(`doc/notes/agree-bench.md`).

![Tuning curves at typ](doc/plots/tuning_typ.png)

![Lock transient at typ](doc/plots/lock_typ.png)

![Hop at typ, model](doc/plots/hop_typ.png)

The tuning and lock plots are made by `doc/plots/plots.sh` from the osc and
lock benches of this revision's sign-off run at typ (schematic). The hop plot
is made by `doc/plots/hop.sh` from the parameter file that the model bench
wrote at typ in the same run (model figures on schematic block measurements);
`make hop-plot` makes it from the logic bench's older typ file.

## Blocks

| Block | File | Function | Power at typ |
|---|---|---|---|
| bias | `blocks/bias.spice` | (vdd/2)/R references, on rhigh for the 10 uA pump, 100 uA oscillator and 50 uA buffer currents and on rppd, the prescaler loads' resistor, for the 50 uA CML current; vmid | about 0.20 mW (0.18 mW measured before the CML reference's 14 uA were added, 0.31 mW then with its sunk outputs) |
| pfd | `blocks/pfd.spice` | tristate PFD of kit flip-flops, 175 ps reset delay, stop on a missing reference edge (refmiss) | 0.09 mW |
| cpf | `blocks/cpf.spice` with `cp`, `rzarray`, `lfcaps` | current-steering pump of 1, 1, 2, 4, 8, 16, 32 units of 100 uA, every leg biased and a disabled leg steered to the dummy node; replica amplifier with one always-on input stage and a class-AB output in one segment a leg, 101 pF reservoir; Rz array of rhigh with transmission gates and dummies, R0 through an always-on copy of the switch; Cz of 25 pF; hold switch | about 9 mW nominal |
| vco | `blocks/vco.spice` | NMOS/PMOS cross-coupled LC with AC-coupled NMOS gates biased about 0.15 V above the tank, sg13_lv_nmos varactors in two sections (the upper one on a source follower of vtune) that tune from rail to rail, tail on its own threshold reference through a 16 kHz filter, 4-bit cap_cmim bank | 6.6 mW |
| coil | `blocks/coil.spice` | pi model, 1 nH, Q of 10 at 3.05 GHz | |
| presc | `blocks/presc.spice` | CML divide-by-2/3 with CMOS output | 2.25 mW |
| swallow | `blocks/swallow.spice` | TSPC pulse-swallow counter, P = 15, self-starting ring, n31 at fb's falling edge with the swallowed cycle after the compare edge, band at fb's rising edge | 0.44 mW |
| outbuf | `blocks/outbuf.spice` | CML buffer, CML-to-CMOS, drivers into 300 fF a side | 6.4 mW at 3.1 GHz |
| logic | `rtl/*.sv` | start-up sequencer and band search, lock and reference-loss detect, bandwidth-step sequencer (t0..t6 of 56, 15, 65, 1, 15, 18, 19 fb cycles at reset), SPI registers | |

The block powers come from each block's own schematic runs at typ (its bench
or the runs named in its notes in `doc/notes/`).

## Layout

cpf (pump, Rz array, Cz and hold switch) is the one drawn block. `make
layout` draws it with KLayout from the kit's PCells and standard cells
(`layout/cpf.py`, which calls `layout/cp.py` for the pump) into
build/gds/cpf.gds, and `signoff run signoff/cpf.toml` checks it: DRC in the
kit's deck, LVS against `blocks/cpf.spice`, extraction (capacitance only) and
the glitch row on the extracted block. The pump's 64 leg units sit in two
rows of 32 in a common-centroid order with the replica at the centre, each
switch next to its own source or sink; the Rz branches, their switches and
dummies sit together beside the pump's output, the taps' capacitors in a
row above the array's inverters, and Cz is four cap_cmim units
(`doc/notes/layout-cp.md`, `doc/notes/layout-cpf.md`). Each leg's enable,
driver and switch lines run straight up from its group to its units, and
four kit inv_8 at the pump's top edge take the PFD's lines and drive the
steering lines to the drivers. The block is 675.7 by 706.6 um
(cpf.area_um2 = 477,484, extracted layout), set by the pump cell, and its
extraction holds 12,258 fF of wiring (cpf.wiring_fF).

![cpf layout](doc/plots/layout.png)

The drawing matches blocks/cpf.spice (DRC clean, LVS match with 521 devices
and 226 nets), but the benches of signoff/dipra.toml still simulate cpf's
schematic (`signoff/pending`, row `layout`). On the drawn block (switch gate
lines 24 to 305 fF, the PFD's lines 51 to 57 fF) every leg switches on the
PFD's pulse at zero phase error at every corner: every sink line rises to
0.995 V or above, leg 3's now that the fast-on pull-up of its 102 fF line is
doubled, and every source line falls to 0.37 V or below (hand runs of the
zero-phase case in state 6, extracted layout, `doc/notes/layout-cp.md`). In
the nominal state a closed loop on it takes out a 300 ps reference step
either way: runs started 300 ps late and early rest 9.1 ps apart after 2 us
(phasestep bench, extracted layout, typ, sign-off run of revision 3697507; 598.8
ps apart on the drawing of revision 5889aa6). The drivers' slow-off edges
still follow the drawn lines, so the drawn pump's net charge at zero phase
error reads -133 to +208 fC from state to state and corner to corner (hand
runs, extracted layout) against at most 61.2 fC on the schematic, and the
glitch bench on the extracted cpf gives
no figure: its trims converge, but some states still move vtune by about
1 mV a period after 20 pulses (`doc/notes/glitch-bench.md`, Drawn cpf).

## Loop model

The loop model (`model/`, `build/bin/dipra_model`) integrates the filter
between PFD events with the measured up and down pump currents against vtune
and the measured f(band, vtune), so the wide state's slewing and clipping are
in it. It adds the measured step charge and leg enable time at each bw move,
the oscillator's transient at each band change, and the pump's net charge at
zero phase error every reference period. The drain-node charge sharing is
measured in every state. The phase margin takes each state's pump gain from
the charge per ps of phase offset that the pump delivers at a free tune node
(`doc/notes/model-free-gain.md`), while the hops still integrate the DC
tables (pending row `model-hop-free-gain`). Its divider follows the hop timing
above and stops while rst_n is low. `model/params.md` and `model/cli.md` give
the parameter file and command line, and `doc/notes/hop-step-times.md` the
nominal step times. The logic bench (`doc/notes/model-logic-bench.md`)
closes the Verilated logic around the model in twelve self-checking cases.

## Commands

| What | Command |
|---|---|
| Build and run the whole sign-off (every bench at every corner, and the drawn cpf) | `make signoff` |
| Unit tests of the logic, the model and the measurement code | `make test` |
| One bench at one corner | `signoff sim signoff/dipra.toml BENCH --corner typ` |
| Draw cpf (build/gds/cpf.gds) | `make layout` |
| DRC, LVS, extraction, the glitch row and the phase-step check of the drawn cpf | `signoff run signoff/cpf.toml` |
| Each block's shortest bench at the crossed corners | `make crossings` |
| Hop plot from the model | `make hop-plot` |
| Behavioural loop at the planned numbers | `make behav` |

The sign-off tool `signoff` must be installed; it is not part of this
project. Verilator and Icarus Verilog build the logic for the model, the
lock bench's d_cosim run and the logic's tests. Only a run whose last line reads SIGNOFF PASS is signed off. Until
then, every row or part that is not met or not built stands in
`signoff/pending` with its reason, and a run ends in SIGNOFF OPEN.
