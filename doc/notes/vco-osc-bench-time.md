# Osc bench: run time

A first version of the osc bench started a fresh transient for every band and tune level
(48 runs of 17 ns). With the prescaler and output buffer as loads each run took about 25 s,
which put the bench near 20 minutes a corner against a limit of 10.

The bench now runs one transient per band. vtune steps from 0.3 V to vdd/2 and to vdd-0.3 V
inside the run, and each level is measured over six periods, 3.5 ns after its step. The
tune-port capacitance has a run of its own with a ramp. At typ the whole bench took 7 min 49 s
in an ad hoc run and 6 min 53 s under signoff sim.

Two errors are left in the frequencies. The varactor gates relax with a time constant near
6 ns, which leaves under 1 MHz at the end of a window. Trapezoidal integration at 6 ps
steps (50 a period at the top band) reads about 2 MHz low at 2.86 GHz compared with 1.5 ps
steps. Both are small against the 20 to 29 MHz band step.

The first full run printed its figures as `osc.f_low_ghz = ...`, and signoff read none of
them, because it adds the bench name itself. The bench now prints bare names such as
`f_low_ghz`.

With the core of the start-up repair the bench took 259 s of CPU at typ, 246 s at slow and
307 s at fast under `signoff sim`.

For the tuning slope outside the window each band's transient now also holds vtune at 0 V
before the window and at vdd after it. To keep the cost down the tune levels are 4.9 ns
apart, each measured over four periods from 3 ns after its step, and the run is 27.5 ns. The
slope error of the shorter wait is about 1 MHz at a level, small against the 20 MHz or more
between levels. With the two-section varactor the bench took 346, 291 and 360 CPU-seconds at typ, slow
and fast under `signoff sim`, while other simulations shared the machine, against
259, 246 and 307 s for the three-level bench on the old core.

## Shorter waits and windows

In the sign-off run of revision 5df0220 the bench took 7.9, 7.4 and 8.0 CPU-minutes at typ,
slow and fast under the full load of CI. Nearly all of it is device evaluation. In an ad hoc
150 ns run (relax_typ, build/work/cpu_osc) the matrix load took 100 s of 112 s, at 3.2 Newton
iterations a time point, and the step stays at its 6 ps limit. The CPU time therefore follows
the simulated time, which was 464.5 ns a corner (16 band runs of 27.5 ns and the 24.5 ns
capacitance run).

relax_typ holds each level for 15 ns, band 7 from 0 V up to vdd and then band 8 from vdd down
to 0 V. After a 0.3 V step the frequency is within 0.6 MHz of its 3 ns value after 1.5 ns,
and then it keeps creeping for 10 ns and more as the varactor gates and the other bias nodes
of the tank relax. The 3 ns wait did not resolve that either. In band 7 the old bench read the
stepped levels 1.2 to 1.8 MHz below their values 13 ns after the step. Periods in a settled
stretch scatter by 0.04 to 0.08 MHz (one standard deviation of the per-period frequency) and
show no even-odd pattern from the prescaler, so two periods resolve the frequency as well as
four.

Carrying the tank over from one band to the next was ruled out. The change from band 7 to
band 8 in relax_typ left the frequency 5 MHz low 4 ns later and still 1.7 MHz low 13 ns
later, because the plates of the switch that opens are pulled up only through their small
DC-path devices. A fresh start from the kick is within 0.2 MHz of its 12 ns value by 6 ns at
every corner in bands 0 and 15 (runs start_CORNER_BAND). So every band keeps its fresh start.

Every band still needs all five levels. The overlap reads vlo, vmid and vhi of every band, the
edge gain v0, vlo, vhi and vdd of every band, and the tuning plot in the README all 80 points.

### What changed

A window now counts two periods instead of four. It starts at the first rising crossing after
its start time, so it can take three periods (1.08 ns at 2.77 GHz, the slowest band at slow),
and the next step comes 1.15 ns after the start time. Four periods needed 1.9 ns for the same
reason, which left no slack in the old 4.9 ns spacing (run A below failed there). The first
window is at 6.33 ns and the levels are 4 ns apart, each measured from 2.85 ns after its step.
A band run is 23.48 ns and the bench simulates 400.2 ns a corner, 14 % less. KLU halves the
matrix factor and solve time, which is about 5 % of a run (ad hoc runs k_sparse and k_klu,
same frequencies to 0.01 MHz).

The fast corner is what limits the wait. There the edge gain and the overlap move by 4 to 5
points for each MHz that one level moves, because band 1 rises only 12 MHz from 0 V to 0.3 V
and the band step near the top is 27 MHz. A 2.35 ns wait (run E) moved no frequency by more
than 0.8 MHz, but the edge gain by 1.6 points and the overlap by 2.9 points at fast. Part of
the overlap's move may be the late crossing described next, since E ran without the repair.

The crossing that `meas ... when` finds in the time step right after `td` comes out up to
0.2 ps late (band 11 at fast, level 3, run b11_fast), which reads two periods 0.9 MHz high.
A window's first crossing is therefore found once from the start time and then taken again,
with the last crossing, from 0.1 ns before it. The old bench measured the same way, so it
can carry the same fault at half the size in MHz wherever a window's start fell in that time
step. Its runs were not checked for it window by window.

### Attempts

Run E ran under `signoff sim`, the others as ad hoc decks, all schematic. The move is the largest change of a band
frequency against the sign-off run of revision 5df0220 at the same corner. The CPU time is
user plus system on a machine shared with other simulations, at the load average given, and
scatters by 10 % or more.

| Run | Corner | Wait (ns) | Periods | Spacing (ns) | Band run (ns) | Move (MHz) | Overlap change | Edge gain change | CPU (s) | Load |
|---|---|---|---|---|---|---|---|---|---|---|
| A | typ | 3 | 4 | 4.5 | 25.5 | no figures | | | 324 | 10 to 11 |
| B | typ | 2 | 4 | 3.9 | 23.5 | -0.60 | -0.32 | +0.22 | 323 | 11.5 |
| C | typ | 1.5 | 4 | 3.4 | 21.5 | -0.81 | -0.10 | +0.74 | 309 | 11 |
| D | typ | 2 | 2 | 3.15 | 19.75 | -0.83 | -0.21 | +0.44 | 239 | 9 |
| E | typ | 2.35 | 2 | 3.5 | 21.15 | -0.68 | -0.15 | +0.57 | 297 | 9.5 |
| E | slow | 2.35 | 2 | 3.5 | 21.15 | -0.56 | -0.71 | +0.43 | 270 | 10 to 12 |
| E | fast | 2.35 | 2 | 3.5 | 21.15 | -0.80 | -2.91 | -1.59 | 310 | 11 to 12 |
| G1 | fast | 3.33 | 2 | 4.48 | 25.4 | +0.93 | +0.42 | -3.81 | 400 | 10 to 11 |
| G2 | fast | 2.85 | 2 | 4 | 23.48 | -0.56 | -0.58 | -0.54 | 368 | 10 to 11 |

Runs A to E started their first window at 6 ns, G1 and G2 at 6.33 ns, and none of them had
the crossing repair. G1 put the two-period windows where the four-period ones had
been, and its edge gain fell on the late crossing of band 11, level 3. G2 ran at the same time
as G1.

### Results

The bench as it stands ran under `signoff sim signoff/dipra.toml osc --corner CORNER`
(schematic). The old bench is the sign-off run of revision 5df0220 in CI, under full load, and
the same deck run here, under `signoff sim` at typ and as ad hoc decks (orig_CORNER) with the
same netlist and corner lines, which gave the sign-off figures exactly.

| Corner | CI, revision 5df0220 | Old bench here | This bench |
|---|---|---|---|
| typ | 474 | 379 (load 0.8 to 7.5), 447 (load 4.3 to 4.7, orig_typ) | 322 (load 9.2 to 6.0), 369 (load 4.3 to 5.0, H2_typ) |
| slow | 444 | 355 (load 7 to 8, orig_slow) | 296 (load 6.0 to 8.1) |
| fast | 480 | 460 (load 4.4 to 7, orig_fast) | 318 (load 8.1 to 10.1) |

CPU-seconds, user plus system, at the load average given. The simulated time fell by 14 %
and KLU saves about 5 % more. The one fair pair is H2_typ and orig_typ, run back to back at
about the same load, which gives 17 % less. The rest of the table scatters by 15 % or more
from run to run, even for the same deck (322 and 369 s for H_typ and H2_typ).

| Figure | typ before | typ now | slow before | slow now | fast before | fast now |
|---|---|---|---|---|---|---|
| `osc.f_low_ghz` | 2.82925 | 2.82913 | 2.78396 | 2.78389 | 2.86064 | 2.86045 |
| `osc.f_high_ghz` | 3.21166 | 3.21146 | 3.18773 | 3.18756 | 3.22043 | 3.22009 |
| `osc.overlap_min_pct` | 59.39 | 58.71 | 49.39 | 48.89 | 73.94 | 73.36 |
| `osc.edge_gain_min_pct` | 66.72 | 66.03 | 66.16 | 65.99 | 65.38 | 64.84 |
| `osc.ctune_ff` | 405.4 | 405.3 | 393.0 | 393.2 | 430.7 | 431.2 |
| Tune gain, least to most (MHz/V) | 61.5 to 75.6 | 61.1 to 75.6 | 64.6 to 82.3 | 64.3 to 82.3 | 59.5 to 71.8 | 59.2 to 71.5 |
| Largest band frequency move (MHz) | | -0.48 | | -0.33 | | -0.56 |

Before is the sign-off run of revision 5df0220, now is runs H_typ, H_slow and H_fast. The
stepped levels read 0.17 to 0.27 MHz lower than before on average (up to 0.56 MHz), and the
fresh-start level moved by 0.11 MHz at most. Every row is still met at every corner.

The bench still takes 5 to 6 CPU-minutes a corner here, against the 4 planned for it. What
is left is 16 fresh starts of 6.33 ns, 64 tune steps 4 ns apart and the 24.5 ns capacitance
run. The wait after a step is set by the edge gain and the overlap at fast, and no cheaper
schedule was found that keeps them within a point of the sign-off run.

## Solver settings and an earlier first window

We looked again for time in the band runs, with ad hoc decks made from the bench's deck as
`signoff sim` wrote it for typ at revision 46a6562 (schematic), cut down to bands 1 and 11
(ad hoc runs under build/spurosc/oscx). A band run has 3978 accepted and 7 rejected time points,
every step at the 6 ps cap, and 3.27 Newton iterations a point. Matrix load is 88 % of the
analysis time. The iterations do not follow the tolerances, so loosening them buys nothing:

| Run | Change | Iterations in band 11 | CPU for both bands (s) |
|---|---|---|---|
| base | none | 12991 | 25.4 |
| rt2 | reltol 2e-3 | 12664 | 26.3 |
| at9 | abstol 1e-9 | 12403 | 22.9 |
| vn4 | vntol 1e-4 | 12962 | 24.3 |
| sv | only the five vectors the bench reads are saved | | 24.2 |

The CPU times were taken on a machine loaded to 12 to 14 and scatter by about 10 %.

A kick ten times larger (10 mA for 50 ps) starts the tank sooner, so we tried the first window
earlier. From 4.83 ns (run k10, 1.5 ns earlier, 6 % less simulated time) the stepped levels
moved by 0.1 MHz at most, but the 0 V level of band 11 read 0.19 MHz higher. From 3.33 ns
(k10b) the 0 V level rose by 0.30 MHz in band 1 and 0.57 MHz in band 11. The 0 V level falls
as the start settles, so an earlier window moves it away from its settled value, and at fast
the edge gain moves by 4 to 5 points for each MHz of one level. Neither was taken.

The bench is unchanged. Under `signoff sim` it took 221, 200 and 214 CPU-seconds at typ, slow
and fast (user time of the whole call, runs spurosc-osc-old-typ, -slow and -fast at revision
46a6562, loads of 7 to 14 for typ and 5 to 8 for the others), with the same figures as runs
H_typ, H_slow and H_fast above. That is under the 4 CPU-minutes planned, against 5.7 to 5.9 in
the CI run of revision 4b02bce under its full load, so the CPU time of this bench follows the
load of the machine more than anything left in the deck.
