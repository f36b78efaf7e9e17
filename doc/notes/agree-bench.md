# Agree bench: model against transistors on the wide-state step

The agree bench (`bash benches/model.sh agree`) runs the 100 MHz step in wide
mode twice, once in the loop model and once in ngspice, and compares the two.
The loop stays in state 6 throughout and N goes from 30 to 31 in the band that
stores the 3.10 GHz channel. The step starts locked, with vtune at the window
edge away from the band's 3.10 GHz lock point, so the loop has to cross the
whole window.

## What it measures

The bench measures only what the step uses, at its own corner:

| Run | What it gives |
|---|---|
| `osc_ac` | small-signal resonance of the 16 bands at vdd/2 |
| `osc_probe` | the band nearest 3.10 GHz in `osc_ac`, at vdd/2 in transient, which gives the large-signal offset there and so the band that stores 3.10 GHz |
| `osc_bandN` | that band's tune curve from 0 V to vdd, tune port, prescaler delay |
| `pump_seq` | `pfd_delay`, from one period at zero error and one with the reference 1 ns early |
| `pump_share` | wide-state net charge, `pfd_reset`, and the drain-node sharing of `doc/notes/model-drain-sharing.md`, from the model bench's run (two periods at zero error from the operating point, then the two tune steps) |
| `pump_dc` | wide-state pump tables and cpf's own capacitance |
| `rz_ac`, `div_swallow` | Rz and Cz, counter delay |

The other states' tables and charges and the other bands' rows are not
measured, and the parameter file says so. The band is picked with the
probed band's offset for every band, so near a tie it can differ from the
band that the model bench picks with its four measured curves.

## Transistor run

Bias, PFD, pump and filter are transistors (`benches/agree_step.cir`). The
oscillator and divider are stand-ins, fitted in the same bench at that
corner:

| Stand-in | Fitted from |
|---|---|
| tune port | a capacitor of the measured value |
| f(vtune) | the band's nine transient levels from 0 V to vdd, linear between them |
| divider | fb rises `div_delay` after the oscillator's phase passes 30 cycles, then every 31 |

The divider follows the timing contract, so the period from 10 ns to 20 ns
is the first with 31 cycles, as in the model. fb and the reference reach the
PFD through the same kit buffer and load. The divider's delay already holds
fb's wire, and the 40 fF that the deck used to put on fb alone set fb 15 ps
behind the reference, a phase offset that the model does not have. The run
starts at zero phase error, with the oscillator edge that made the first fb
edge one `div_delay` before it, which is how the model starts too.

The trace is the oscillator's mean frequency over each reference period,
read from the stand-in's phase at the compare edges. Both traces go through
the model's own `dipra_model stepfig`, so the settling time (last period more
than 100 ppm off 3.10 GHz) and the peak error after the first crossing come
from one measurement.

The run pauses to read the periods that it has finished
(`benches/agree_trace.ctl`) and ends as soon as the row is decided. It pauses
only where a decision can first come: 15 periods after the last period out of
tolerance, and at every period from a quarter more than the model's settling
time on. Before this it paused every 50 ns, so a run went on for up to 50 ns
after its row was decided.

| The run ends | because |
|---|---|
| once the trace has stayed within 100 ppm for 15 periods (0.15 us) | the loop has settled, and both figures are final |
| at the first period more than 100 ppm off after a quarter more than the model's settling time | a loop that settles that late misses the 20 % row anyway |
| at a quarter more than the model's settling time and 0.15 us, at most 3 us | that is the latest it can settle and still be seen to hold |

The piece checks its three inputs (tref0_value, tstop_value and
fail_from_value) before the run. Without that check a deck that left one out
ran to its end and returned 0, because ngspice's `let` reports an unknown
vector and goes on, so the bench would have judged a run that ended by the
wrong rule. Its tests now include both a missing and a negative
fail_from_value, and each must fail.

When the transistor trace has not settled by its end, the bench prints the
settling error that the end of the run gives, which is a lower bound, says so
in its log, and prints no peak error. A run that ends at a period out of
tolerance after the model's settling time plus a quarter gives a lower bound
of at least 20 %. A run that stops before its next pause (a time-step failure,
for example) fails the bench, because ngspice's `resume` would start the
transient again from the operating point.

## Tolerance

The transistor run uses a reltol of 1e-4 with KLU. At the default of 1e-3
the PFD's up and dn edges came about 10 ps apart although both paths are the
same, and the gap jumped by 1 to 2 ps from period to period, which in the
wide state is 6 to 13 fC a period on vtune (`doc/notes/char-pump-qnet.md`).
That put 100 to 330 ppm of wander on the transistor trace, about the size of
the tolerance that decides the settling time.

We compared settings on the bench's own deck and parameter file at typ
(ad hoc runs on the pump before its rebuild, schematic, revision 7268966,
load average 12 to 18 on 8 cores):

| Setting | First 0.30 us | First 0.45 us | 120 ns from the lock point |
|---|---|---|---|
| reltol 1e-3, Sparse, 100 ps cap (the old deck) | | 213 CPU-s, 7540 points | 75 CPU-s, 1956 points |
| reltol 1e-4, KLU, 100 ps cap | 282 CPU-s, 12013 points | | |
| reltol 1e-4, KLU, 200 ps cap | 243 CPU-s, 11160 points | | |
| reltol 1e-4, KLU, 500 ps cap | 269 CPU-s, 10840 points | 320 CPU-s, 16140 points | 95 CPU-s, 3809 points |
| trtol 1, KLU, 500 ps cap | | | 92 CPU-s, 3297 points |
| reltol 3e-4, KLU, 500 ps cap | | | 76 CPU-s, 2258 points |

Over the first 0.30 us the three step caps at 1e-4 gave the same trace within
12 ppm, while the default reltol moved it by up to 258 ppm (the sixth period)
and mostly by 10 to 100 ppm. The last column starts at the 3.10 GHz lock
point, where the pump's drain nodes are not yet at rest, so the loop rings
by about 3000 ppm. There trtol 1 left 256 ppm between two periods of its
trace and that of reltol 1e-4, and reltol 3e-4 one period 650 ppm off.

A whole step at 1e-4, KLU and the 500 ps cap stopped at 0.70 us with a time
step too small (node hold), so the deck went back to the 100 ps cap. A 200 ps
cap with abstol 1e-10 and vntol 1e-5 later kept the trace within the spread
of a tighter reltol and took a tenth off the Newton iterations, but it
stopped the fast corner the same way, so the deck keeps the 100 ps cap and
the default abstol and vntol (see CPU time below).

## Results

All figures are from the agree bench's own runs (schematic blocks, model
figures beside transistor figures).

| Run | Band, start | Model settling | Transistor settling | Model peak | Transistor peak |
|---|---|---|---|---|---|
| typ, last revision's sign-off | 11, 0.9 V | 0.56 us | 0.90 us | 3605 ppm | 3706 ppm |
| typ, net charge and fb load mended, before the sharing model | 11, 0.9 V | 0.40 us | over 0.65 us | 4513 ppm | not reached |
| typ, sharing model, an earlier oscillator of this revision | 13, 0.3 V | 0.84 us | over 1.2 us | 3825 ppm | not reached |
| the same transistor run at a reltol of 1e-4 (ad hoc) | 13, 0.3 V | 0.84 us | 1.17 us | 3825 ppm | 3210 ppm |
| typ, sharing model, oscillator before its last two changes | 12, 0.3 V | 0.78 us | 1.03 us | 3026 ppm | 2444 ppm |
| slow, the same | 13, 0.3 V | 0.90 us | 0.98 us | 3159 ppm | 2262 ppm |
| fast, the same | 11, 0.3 V | 0.94 us | over 1.32 us | 3571 ppm | not reached |
| typ, pump before its rebuild, revision 7268966 | 11, 0.3 V | 0.88 us | over 1.25 us | 4211 ppm | not reached |
| typ, rebuilt pump, reltol 1e-4, revision 47f7a5e | 11, 0.3 V | 1.25 us | over 1.57 us | 3997 ppm | not reached |
| slow, the same | 12, 0.3 V | 1.45 us | over 1.82 us | 3511 ppm | not reached |
| fast, the same | 10, 0.3 V | 1.79 us | over 1.94 us, stopped by the time limit | 2799 ppm | not reached |

At typ the bench gives `settle_err_pct = 24.3` and `peak_err_pct = 23.8`, at
slow 8.2 and 39.7, and at fast a lower bound of 28.8 on the settling error
and no peak error, since the transistor trace still swung between -280 and
+224 ppm from 1.05 us to the end of its run at 1.32 us. So only the settling row at
slow is met, though every figure is far closer than before.

The second row led to the sharing model (`doc/notes/model-drain-sharing.md`).
Before it, the model's mean frequency fell from 7948 ppm to 2456 ppm over
the first two periods where the transistors' fell to 6999 ppm, because the
model lacked the charge that pulls vtune back towards the dummy node after
each large pulse. With it the two traces keep together through the slew and
the first crossing. They still part in the overshoot: at typ on the
oscillator before its last two changes the transistor loop crosses 3.10 GHz at about 0.13 us and peaks at
2444 ppm near 0.30 us, while the model crosses at about 0.20 us and peaks at
3026 ppm near 0.45 us. So on transistors the wide state still slews faster
early in the step than in the model. We have not found which part of the
pump's behaviour under large pulses the model still lacks. The sharing is
taken as two fixed capacitances against a dummy node that follows vtune with
one time constant, which is a first-order picture of a class-AB amplifier
driving an 84 pF reservoir.

On the rebuilt pump (one always-on input stage for the replica amplifier,
bw switching only its class-AB output segments, twelve reservoir units) the
bench reads more sharing than before: 4.67 pF below and 5.28 pF above the
dummy node with a time constant of 13.9 ns at typ (1.98 pF, 3.05 pF and
23.2 ns on the pump before it), 4.47 pF, 5.05 pF and 24.9 ns at slow, and
4.85 pF, 6.58 pF and 8.6 ns at fast. So the model slews more slowly than
before and settles later, in 1.25, 1.45 and 1.79 us. The two traces still
agree over the first 50 ns (typ: -9464 ppm in the model, -9447 ppm on
transistors) and part in the next 50 ns, where the transistor loop climbs
to -3685 ppm against the model's -6508 ppm. The transistor loop crosses
3.10 GHz 50 to 80 ns earlier at every corner:

| Corner | First crossing, model / transistors | Overshoot, model / transistors | Undershoot, model / transistors |
|---|---|---|---|
| typ | 290 / 210 ns | 3997 ppm at 0.68 us / 3727 ppm at 0.51 us | -1350 ppm at 0.86 us / -3095 ppm at 0.90 us |
| slow | 350 / 280 ns | 3511 ppm at 0.88 us / 3478 ppm at 0.70 us | -1177 ppm at 1.09 us / -4527 ppm at 1.23 us |
| fast | 320 / 270 ns | 2799 ppm at 0.75 us / 3744 ppm at 0.75 us | -1162 ppm at 1.15 us / -3818 ppm at 1.23 us |

After its overshoot the model falls back within about 100 ns and then
settles with little ringing, while the transistor loop swings nearly as far
below 3.10 GHz as it went above it (at slow and fast further) and rings on:
at typ its extremes are 3727, -3095, 1188 and -726 ppm at 0.51, 0.90, 1.21
and 1.45 us. So near lock the transistor loop is far less damped than the
model. That fits the pump bench's free-node gain on the rebuilt pump, 3.8 %
of the nominal 6.4 fC/ps at typ (`doc/notes/pump-gain-bench.md`): the model
takes the loop's gain from the DC pump tables, and near lock the transistor
pump delivers only a small part of it. Since the transistor loop's largest
error after the first crossing can only grow, the traces already put the
peak error at over 22.4 % at slow and over 26.7 % at fast (the figures above,
read off the bench's traces, not printed by the bench).

These figures were taken before the sharing fit began to take each state's
own net charge out of the charges after the tune steps
(`doc/notes/model-drain-sharing.md`), so the merged model reads other
sharing values, and the agree bench has not been run on it yet.

Up to revision 7268966 the transistor run used the default reltol. In the
earlier run of the table (band 13) its wander kept the trace from settling by
the end of its 1.2 us, where the same step at 1e-4 settled at 1.17 us (ad hoc
run, 844 CPU-s).

## CPU time

The CPU time is the user and system time of the whole `signoff sim` call,
on a machine shared with other runs.

| Run | Load average | Characterisation | Transistor step | Whole bench |
|---|---|---|---|---|
| typ, pump before its rebuild, reltol 1e-3, revision 7268966 | 12 to 15 | 164 CPU-s | 590 CPU-s for 1.25 us | 12.5 min |
| typ, the same at reltol 1e-4 with KLU and a 500 ps cap | 15 to 18 | about 160 CPU-s | 1280 CPU-s for the first 0.85 us | stopped |
| typ, rebuilt pump, revision 47f7a5e | 4 to 7 | 107 CPU-s | 1284 CPU-s for 1.57 us | 23.2 min |
| slow, the same | | 114 CPU-s | 1420 CPU-s for 1.82 us | 25.7 min |
| fast, the same | | 107 CPU-s | about 1720 CPU-s for the first 1.94 us (wall time) | stopped at 30 min |

The tight tolerance takes the step from 0.47 CPU-s a simulated ns (first
row) to 0.78 to 0.82 on the rebuilt pump, about 380 time points and 1400
Newton iterations a reference period (1.5 CPU-s a ns in the second row, at a
heavier load). On the rebuilt pump the model also settles later, and the
longest run grows with it.
Ending the run once the row is decided saves the most where the loop settles
early, and the rest of the run where it settles too late. Here it ended the
typ and slow runs 0.14 us short of their longest, which is far from enough to
bring the bench back to its 11 CPU-minutes a corner. At fast the longest run
is 2.39 us, and the bench overran the 30 minutes that signoff/dipra.toml gave
it then. With 60 minutes the CI run of revision 4b02bce finished it (33.1
CPU-minutes, `doc/notes/ci-time.md`).

### Where the time goes

We profiled the step in hand runs of its own deck at typ (schematic, revision
07d0197). ngspice's counters put 93 % of the transient's time in loading the
matrix, that is in device evaluations, 3 % in factoring it and 1 % in
solving. The oscillator and divider are B-sources in this deck, as they
should be, so every device evaluation belongs to the blocks on transistors:

| Block | PSP transistors |
|---|---|
| pump (cp) | 384 |
| PFD | 170 |
| Rz array | 74 |
| bias | 20 |
| hold switch and the two kit buffers | 14 |

Each of them is evaluated at every Newton iteration whether it switches or
not, so the step's cost goes with its Newton iterations, about 5.8 ms each at
a load average of 10. Near lock a reference period takes about 280 accepted
and 90 rejected time points at 3.7 iterations a point (150 ns from the
3.10 GHz lock point, reltol 1e-4, 100 ps cap):

| Part of the period, from the compare edge | Accepted points | What happens there |
|---|---|---|
| 0 to 1.5 ns | about 130 | the reference edge (a source breakpoint), the PFD's 0.39 ns reset pulse, the slow-off edges of the drivers in all seven legs |
| 4.7 to 5.5 ns | about 45 | the falling edges of the reference and fb through the kit buffers into the PFD's flip-flops |
| 9.75 to 10 ns | about 10 | fb's rising edge |
| the remaining 7 ns | about 70 | nothing but the 100 ps step cap |

So only the quiet part at the cap is cheap to cut. The rest is the PFD and
pump switching, which is what the tight tolerance is for. The rejected points
are rejected on their truncation error, since allowing 40 Newton iterations a
point in place of 10 changed their number by nothing.

### Settings compared

We ran the same 150 ns from the lock point with other settings and compared
each trace with the deck's (hand runs, typ, schematic, revision 07d0197, load
average 8 to 12). At that load the CPU time moves by 20 % from run to run,
so the Newton iterations are the measure.

| Setting | Newton iterations | Points accepted / rejected | CPU-s | Largest trace difference |
|---|---|---|---|---|
| reltol 1e-4, KLU, 100 ps cap (the deck) | 20507 | 4250 / 1304 | 112 | |
| reltol 5e-5 | 25127 | 5171 / 1763 | 150 | 6 ppm |
| trtol 20 | 15208 | 3151 / 767 | 79 | 75 ppm |
| Gear integration | 26492 | 5515 / 1902 | 126 | 16 ppm |
| 500 ps cap, rshunt 1e12 | 20056 | 3406 / 1324 | 98 | 219 ppm |
| 200 ps cap | 19475 | 3715 / 1332 | 124 | 6 ppm |
| abstol 1e-10, vntol 1e-5 | 19891 | 4257 / 1311 | 96 | 2 ppm |
| 200 ps cap, abstol 1e-10, vntol 1e-5, itl4 40 | 18850 | 3706 / 1331 | 108 | 6 ppm |

The 200 ps cap with abstol 1e-10 and vntol 1e-5 looked like the one setting
that saves without moving the trace. A floor of 100 pA and 10 uV is far under
what the trace can see (10 uV on vtune is about 0.2 ppm). trtol 20 would save
a quarter of the iterations, but it moved the trace by 75 ppm where a tighter
reltol moved it by 6, and Gear and the 500 ps cap were no better. The time
step is set by truncation error in the switching, so with this reltol no
setting of the step control cuts much more without moving the trace.

### Old and new side by side

Each pair ran on the same netlists at the same corner (signoff sim, schematic,
revision 07d0197 for all of them, the old deck from a copy of that revision).
The whole call's CPU time is user plus system time. The 200 ps deck is the
cap, abstol and vntol above with the new pauses. The deck kept is the old
step with the new pauses.

| Corner | Deck | Load average | Whole call | Transistor step | Newton iterations | Time points | settle_err_pct |
|---|---|---|---|---|---|---|---|
| typ | old | 10 to 12 | 1237 CPU-s | 1137 CPU-s to 1.60 us | 221560 | 59945 | 20.513 |
| typ | 200 ps | 9 to 11 | 1185 CPU-s | 1023 CPU-s to 1.56 us | 198039 | 53533 | 20.513 |
| typ | 200 ps, rshunt 1e12 | 5 to 13 | 784 CPU-s | 703 CPU-s to 1.56 us | 198021 | 53480 | 20.513 |
| typ | kept | 2 to 9 | 812 CPU-s | 720 CPU-s to 1.56 us | 216725 | 58634 | 20.513 |
| slow | old | 8 to 11 | 1209 CPU-s | 1061 CPU-s to 1.85 us | 253764 | 67883 | 20.219 |
| slow | 200 ps | 6 to 9 | 896 CPU-s | 813 CPU-s to 1.83 us | 229594 | 61957 | 20.219 |
| fast | old | 5 to 14 | 1342 CPU-s | 1264 CPU-s to 2.20 us | 340090 | 92033 | 20.183 |
| fast | 200 ps | 7 to 12 | | stopped at 1.06 us, time step too small at node hold | | | none |
| fast | 200 ps, rshunt 1e12 | 5 to 14 | 1245 CPU-s | stopped at 2.13 us, time step too small at node en_cp | | | none |
| fast | kept | 2 to 9 | 1173 CPU-s | 1078 CPU-s to 2.18 us | 336766 | 91115 | 20.183 |

Where the 200 ps deck finished, it printed the same figures as the old deck,
and the model's figures do not depend on the deck. The per-period traces
differ by at most 9 ppm over the first 0.3 us and 18 ppm after it at typ,
and by 12 and 47 ppm at slow (the 47 ppm at 1.29 us, where the trace swings
through -3000 ppm by about 600 ppm a period); the shunt moved the typ trace by
at most 7 ppm. For the spread of the old deck itself we ran its step at typ
with reltol 5e-5 (hand run on the same parameter file, 269070 Newton
iterations, 935 CPU-s at a load average of 9 to 11): it differs from the old
deck by up to 10 ppm over the first 0.3 us and 46 ppm after it, so the 200 ps
deck stayed within the old deck's own convergence spread. The reltol 5e-5 run
also ends at the first period out of tolerance after 1.55 us, period 156, so
it gives the same settle_err_pct. No reltol 5e-5 run was made at slow or
fast.

The 200 ps deck took 10 % fewer Newton iterations at typ and slow, but at fast
it stopped with a time step too small at 1.06 us, and with a 1 TOhm shunt on
every node (which carried the lock bench through the same failure) at 2.13
us, 0.05 us before its row would have been decided. Its trace matched the old
deck's within 12 ppm up to the first stop. A 500 ps cap had stopped the same
way at typ (see Tolerance), so a cap above 100 ps is not safe on this pump,
and the deck keeps the old step settings. Of the cut, only the pauses are
kept. They end a late run within a time step of its deciding period in place
of up to 50 ns after it, which took 2 % off the step's Newton iterations at
typ and 1 % at fast. A pause at another time point moves ngspice's step
sequence, so the kept deck's trace is not the old one to the digit: at typ it differs by
at most 1.3 ppm over the first 0.3 us and 10 ppm after it, except at the
period that ends at 0.96 us, 24 ppm. That period is the old deck's own
outlier, since the reltol 5e-5 run differs from the old deck there by its
largest amount, 46 ppm, and its neighbours change smoothly in the kept deck
and the reltol 5e-5 run alike. At fast the two traces differ by at most
4.8 ppm. So the kept deck too stays within the old deck's spread. Its lower
CPU times in the table come from a lighter load, not from the deck: the
iterations are the fair comparison.

So the bench stays at about 20 CPU-minutes a corner against the 7 planned.
Its cost is the tight reltol on 660 transistors and the length of the run,
which the model's settling fixes: a quarter more than 1.24, 1.46 and 1.74 us
at typ, slow and fast. A cheaper step would need a time step that the
switching edges do not set, or fewer devices in the step, and neither is in
reach of the bench's own settings.

## Attempts

The agree rows (settling and peak error within 20 %) are unmet after four
recorded attempts, each a change to the model or the bench that the figures
above judge:

1. Net charge at zero phase error and the fb load mended (equal loads on
   fb and the reference, net charge read at reltol 1e-4): the model's
   constant drift and the 15 ps edge skew of the deck were gone, and the
   transistor trace still had not settled in its run at typ (second row of
   the table).
2. Drain-node charge sharing in the model (`doc/notes/model-drain-sharing.md`):
   settling error 24.3 / 8.2 / over 28.8 % and peak error 23.8 / 39.7 % / no
   figure at typ / slow / fast on the oscillator before the last two changes.
3. The pump's capacitance while a side conducts
   (`doc/notes/agree-pump-capacitance.md`, tried and not landed):
   peak error 13.2 % at typ and 26.5 % at slow, settling error 1.0 % at slow
   on that oscillator; on the present oscillator 21.3 % settling and 4.2 %
   peak at fast, and lower bounds of 27.7 % and 27.1 % at typ and slow,
   where the transistor traces had not settled.

4. The rebuilt pump, with the transistor step at reltol 1e-4
   (revision 47f7a5e): settling error over 20.4 and 20.3 % at typ
   and slow (lower bounds, each run ended at the first period more than
   100 ppm off after a quarter more than the model's settling); at fast the
   sign-off tool stopped the bench at its 30-minute limit with the
   transistor step at 1.94 us, still 103 ppm off and swinging,
   no peak figure from the bench, and peak errors of over 22.4 % at slow and
   26.7 % at fast from the traces. The transistor loop slews faster than
   the model from 50 ns on and rings far longer near lock (above).

Best figures: settling error 1.0 % (slow, attempt 3, earlier oscillator);
peak error 4.2 % (fast, attempt 3). On the main line the sign-off run of
revision 5df0220 gave settling errors of 29.5 / 27.2 / 27.1 % (lower bounds)
and no peak figure. What is still missing from the model is written at the
end of `doc/notes/agree-pump-capacitance.md`: the first periods, where fb
leads and dn pulls vtune into the lower rail, and the transistor loop's
ringing near 0.8 V lock points.
