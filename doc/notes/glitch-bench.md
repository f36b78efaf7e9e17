# Glitch bench

The glitch bench measures how far vtune moves when the sequencer changes bw. It runs cpf
alone, with the kit's devices and standard cells around it, so that the same deck serves the
schematic cpf in `signoff/dipra.toml` and the drawn one in `signoff/cpf.toml`. It prints
`glitch.peak_mv`, which the specification holds to 3 mV at every corner.

## Stimulus

The pump pulses as it does in lock. Every 10 ns up and dn are both on for the PFD's reset pulse
(0.39, 0.54 and 0.28 ns at typ, slow and fast, the model bench's `pfd_reset`), and one of them
leads by the state's offset, as the reference leads or lags fb in lock until the state's net
charge is zero. Each edge is a step of a bench source at an exact time, through a 25 ps RC, an
inv_2 and the PFD's own inv_4 output stage. The bw bits step 5 ns after a compare edge, which
is fb's falling edge, through the same 25 ps RC and two kit inverters each, so no leg or array
switch moves while the pump conducts. Without the RC the simulator met the bare step at its
last step size, and the one-step from 6 to 0 read about 2 mV more at 0.3 V at typ (Charge of
the one-step from the wide state, Where the charge comes from). en_cp is high and hold is low,
each from a kit buffer. icp is sunk by a copy of the bias cell's 10 uA unit mirror (2u/4u), and
vmid comes through 20 kOhm, the bias cell's divider seen from vmid. vtune is loaded by a
cap_cmim of the oscillator's tune-port capacitance (405.4, 393.0 and 430.7 fF at typ, slow and
fast, osc bench of the sign-off run of revision 5df0220, schematic), sized so that the kit's
model gives that value at each corner, and by the top level's 30 fF wire estimate. vtune starts
at its level by `.ic`, and Cz's node follows it through Rz in the operating point.

One transient per tune level (0.3 V, vmid and vdd - 0.3 V) walks through every transition that
the sequencer makes: from the wide state the one-step to 0, single steps up to 6, single steps
down to 0, and the hop from 0 to 6. The edges and the moves come from the deck's control
section, which stops the transient 5 ns after every compare edge and decides the next offset
and whether the state moves.

## Trim and hold

At each stop the deck reads the filter's charge, Cz times v(cz) plus Cp times v(vtune), with
Cz from its four cap_cmim units at the corner and Cp at its planned 1.0 pF. The change over a
period is the pump's net charge at a free tune node, including whatever the pulse's swing of
vtune does to the currents. The offset is trimmed on it in the run, so no table of offsets has
to follow the pump.

| Rule | Value |
|---|---|
| Periods not read | the first of each state (it holds the move), and any under 4 fC in which vtune less Cz's node moved 1 mV or more |
| Reading | mean of two periods at one offset, or one period over 4 fC |
| Trim step | a secant step for a reading of 2 fC or more, at most 100 ps, the first on 70 % of the state's current (0.07 fC/ps in state 0, 4.5 fC/ps in state 6), later ones on the last two readings that differ by over 2 fC, with slopes from 0.05 to 10 times the state's current |
| Settled | last two pulses at one offset, their mean charge under 2 fC, vtune at the stop within 0.3 mV of the stop before |
| Limit | 20 pulses, then the offset is kept for one more pulse and the state moves |

A state starts from its offset at the level's last visit. On a first visit after a single step
it starts from the state before plus the difference between the two at the level before, and
state 0 after the one-step starts from its offset at the level before. At the first level, and
for the wide state at the start of each level, the state before or zero is all there is. A
reading under the 2 fC of the hold rule waits for vtune instead of moving the offset, because in
states 0 to 2 each step restarts a settling of five to seven periods, as the residue of the step
relaxes at 25 ns. Single periods scatter by about 2 fC in the wide state at the
window's ends, partly the simulator's (the model bench needed reltol 1e-4 for its net charge,
`doc/notes/char-pump-qnet.md`), which is why a reading takes two periods. The offsets that the
trim finds at a free node are far from those of a held node in the wide state: about -176,
-48 and -182 ps at 0.3 V, vmid and vdd - 0.3 V at typ on the rebuilt pump (revision ca33199),
where the held-node table of the earlier form had -6.2, +3.9 and +24.9 ps on the pump before
it.

### Rounded stop times

The first runs of this form put the leading edge at a stop time written as `$&lead`, which the
control section prints with six significant digits whatever numdgt says. That rounded every
offset to 1 ps, and to 10 ps after 1 us, so in the wide state the trim stepped by 5 to 60 fC
and hunted, and at fast one state ran to -196 ps and stopped reading. An offset under the last
digit also put a stop in the past once, after which the run went to its end in one step. The
deck now writes the leading edge's time as the whole ns before the compare edge and the
femtoseconds after it (`stop when time = 1211.982700e-9`), which a hand run confirmed to the
femtosecond, and keeps offsets on a 0.1 ps grid. The compare edges, pulse ends and stops fall
on times that six digits hold exactly.

### Stops that the run passed

Failure: with larger drivers on legs 2 and 3 (a copy, doc/notes/layout-cp.md, Driver
attempts, 5), the bench at fast (`signoff sim signoff/dipra.toml glitch`, run
s1_glitch_fast, schematic) ended with no figure: after the stop at a compare edge the run
passed the pulse's end at 452.28 ns and went on to its end, and the next move's switch edge
was missing. A hand run of that deck showed the accepted point 19.5 fs before the stop time,
where the simulator had landed in place of the stop's breakpoint. ngspice takes a point
within the least breakpoint spacing (the time step cap times 5e-5, 25 fs here) as the
breakpoint itself, and `stop when time = T` holds only within 3 units in the last place, so
the stop never held.

Fix: each stop is a pair, the exact one and a window from 30 fs before its time to the time
itself, and the deck resumes until the run is within 30 fs of the time; a run that passes a
stop's time by more than 1 fs ends the bench with an error. The window's lower end is
written as whole ns and femtoseconds, as the leading edge is. A first form of the window
began 2 to 12 ps before each stop; it caught about a third of all stops at an ordinary point
before the breakpoint, and the extra pauses moved the figures by up to 0.004 mV (2.9916
against 2.9884 mV at fast on the present pump). The present form reads 2.8009, 2.4854 and
2.9884 mV at typ, slow and fast, as the bench did before it (runs g6_typ, g6_slow and
g6_fast against g0_typ, g0_slow and g0_fast, schematic), and the copy that failed now gives
a figure, 3.0099 mV at fast (run w5_fast).

## Measurement

`benches/glitch.awk` reads the deck's schedule (every pulse with its offset, every move and its
switch time) and
one trace a level (vtune, Cz's node, ntail and ptail at the simulator's points). For each
move it checks that the old state's last two pulses had one offset, and counts in `untrimmed`
the moves whose old state carried 2 fC a period or more on average over those two periods or
whose vtune moved 0.3 mV or more in the last one. Beyond 10 fC or 1 mV it fails, because the
old trajectory no longer holds. Below that the drift is removed as such, while a state still
moving leaves an error (0.26 mV for a 0.45 mV step at a time constant of 8.5 ns in the tests).

The glitch of a move is vtune's deviation from the old state's periodic trajectory, from the
move to 0.1 ns before the next pulse's leading edge, or before the edge one period after the
old state's last pulse started if that leads more. The trajectory is vtune one period earlier,
plus the drift, which is the mean period-to-period difference over the 2 ns before the move.
One more term follows from the filter. Right after a move vtune still sits some mV above or
below Cz's node, and that residue now relaxes with the new state's time constant instead of the
old one. After the one-step from 6 to 0 it relaxes eight times more slowly, and the old bench
booked that as glitch. The measure takes the residue at the move (times Cz/(Cz+Cp), since Cz's
node takes the rest) and swaps its decay from the old state's time constant to the new one's
when the array switches. The deck lists that time for every move, as a `switch` line after it
in the schedule: at the stop after a move it finds when the on gate of the highest branch that
the move switches crossed vdd/2, 0.19 to 0.24 ns after the move at typ and 0.25 to 0.32 ns at
slow. Swapping at the move itself booked about 1.2 mV of the wide state's 11.4 mV residue at
0.3 V at slow as glitch. Each state's time constant comes from its residue over the last 1.3 ns
before a move at that level, from three samples 1.2 ns apart in total that must decay
geometrically within 30 %. The residue there decays as it will at the move, while earlier it
falls faster (from 14 to 3 mV over the last 3 ns in the wide state at 0.3 V at typ). A state
whose residue does not decay geometrically, or is under 0.2 mV, has none at that level and
takes the mean of its own at the other levels. A state 0 that settled well at vdd - 0.3 V
showed no time constant there once, and the one-step read +4.97 mV at typ from the wide state's
10 mV residue, against -2.04 mV with the time constant of the other two levels (revision
50ffd95). A state with none at any level is not corrected. That happens in some of states 1 to
5, where the residue at the move is about 2 mV or less.

For each move it also prints, with the move's code (100 times the level, 1 at 0.3 V, 2 at vmid
and 3 at vdd - 0.3 V, plus 10 times the old state plus the new one, so 260 is the one-step at
vmid):

| Figure | Meaning |
|---|---|
| `glitch_mv_CODE` | signed glitch |
| `qfirst_fc_CODE` | charge of the new state's first period (from the move to the stop after its first pulse) less a settled period of the new state at the same offset |
| `ntail_mv_CODE`, `ptail_mv_CODE` | largest excursion of xpump's ntail and ptail against their own previous period, over the same window |
| `drift_fc_levelL_stateS` | mean charge a period of the state's last two periods before its moves, the worst over its visits |

`peak_mv` is the worst glitch over the 14 moves and three levels, with `peak_signed_mv`,
`peak_case` (the move's code), `peak_mv_level1` to `peak_mv_level3` and the worst tail
excursions `ntail_mv` and `ptail_mv`. `-v verbose=1` prints a line per move with the residue
and both time constants.

The known-answer tests (`make test-glitch-meas`) run the measure on synthetic runs made by
`tests/cases/glitch/synthetic.awk`: a drift of 1.5 fC a period with a residue of 4.3 mV that
changes its time constant from 3 to 24 ns at the one-step (2.7 mV of excursion uncorrected)
must read under 0.02 mV; glitches of known size and sign, the worst first or last among the
levels and among the moves, must read within 0.02 mV with the right case; first-period charges,
tail bumps and the drift must read within 0.05 fC or mV, with an offset error on the new
state's first two pulses that the settled period at the same offset removes. A drift of 2.4 fC
and a 0.45 mV step must be counted in `untrimmed`. State 0 with no time constant at the middle
level must take the other levels' and read under 0.02 mV, and with none at any level the
one-step must read its uncorrected 2.66 mV within 0.03 mV. A residue that keeps its old time
constant until the array switches 0.3 ns after each move must read under 0.02 mV, and a move
without a switch time, with two, or with one before the move or after its window must fail. A
missing or short trace, a garbled or missing column, a time that goes back, a schedule without
its period, a move to its own state, a drift over 10 fC, a step over 1 mV and an offset changed
in the last period before a move must fail.

## Figures

| Corner | `glitch.peak_mv` | `peak_case` | One-step 6 to 0 at 0.3 V, vmid, vdd - 0.3 V | Hop 0 to 6 at the same levels | Worst single step | `untrimmed` |
|---|---|---|---|---|---|---|
| typ | 2.78 mV | 306 | -1.70, -0.77, -1.33 mV | -2.06, +1.02, +2.78 mV | +1.15 mV, 5 to 6 at vdd - 0.3 V | 0 |
| slow | 2.51 mV | 306 | -2.02, -1.84, -1.59 mV | -1.98, +0.83, +2.51 mV | +1.16 mV, 5 to 6 at vdd - 0.3 V | 0 |
| fast | 2.98 mV | 306 | -1.57, +0.74, -1.16 mV | -2.08, +0.82, +2.98 mV | +1.29 mV, 5 to 6 at vdd - 0.3 V | 0 |

These are schematic figures on the rebuilt pump (one always-on input stage, bw switching only
the class-AB output) and the array with tap capacitors, from `signoff sim signoff/dipra.toml
glitch` at each corner on revision ca33199. The row is met at every corner, at fast by 0.02 mV.
The worst move is now the hop from 0 to 6 at vdd - 0.3 V, where the pump's legs join ahead of
its first wide pulse and ntail moves by 10.5, 8.2 and 11.1 mV at typ, slow and fast. The
reading of one move also depends on where its trim ended within the hold rule. On the same
array and bench the one-step at 0.3 V at typ read -2.89 mV with one rule for the trim's first
steps and -3.72 mV with another (hand variants of revision 814c9b4), so a margin of a few
tenths of a mV is not a firm one.

The tails moved by at most 10.5, 8.2 and 11.1 mV (ntail) and 6.3, 4.7 and 6.7 mV (ptail). The
first new-state period carried -4.1 to +3.1 fC beyond a settled one at typ (-4.5 to +5.1 at
slow, -3.9 to +2.5 at fast), and the drift left before a move was at most 1.96, 1.97 and
1.84 fC a period. The wide state's offset came to -176, -49 to -46 and -184 to -179 ps at
0.3 V, vmid and vdd - 0.3 V at typ, to -458 to -404 ps at 0.3 V at slow and to -57 to -55 ps
at 0.3 V at fast (dn leading). At a fixed offset its charge a period still drifts by a few fC
over ten periods, so where the trim stops within 2 fC varies by tens of ps.

Before the array's tap capacitors and the bw RC (revision 6c27a01, and again on revision
07d0197) the bench gave 6.35, 5.54 and 5.96 mV, every corner at a one-step from the wide state
(Charge of the one-step from the wide state). On the pump before its rebuild (revision 14bc1da,
traces measured again in the same way) it gave 42.2, 43.4 and 43.0 mV at typ, slow and fast,
the hop at vmid at typ and fast and the one-step at vmid at slow, with ntail moving by up to
297 mV.

### CPU time

A level takes 67 to 97 pulses, 257, 265 and 214 in all at typ, slow and fast, against 295, 280
and 213 on revision 07d0197. Each first visit of a state at the first level still starts from
the state before, and the wide state at the start of each level from zero, which takes it 7 to
19 pulses. In states 0 to 2 every trim step costs five to seven more periods of settling. Run
side by side on the same machine, revision 07d0197 and revision ca33199 took 248 and 223
CPU-seconds at typ, 218 and 220 at slow and 190 and 181 at fast (user time of the whole
`signoff sim` call), so a pulse costs about the same and the saving is the pulses', 5 % on
average. Alone, at other loads, the new revision took 209, 210 and 159 CPU-seconds and the old
one 311, 351 and 223. The bench stays over the 3 CPU-minutes planned at typ and slow.

At vdd - 0.3 V the wide state's first steps crawl by about 20 ps, because the secant slopes
there (0.1 to 0.3 fC/ps) fall under the floor of 0.05 times the state's current, and after a
large step its charge drifts by a few fC over the next periods at one offset, so single readings
lead the trim astray. A floor of 0.02 saved those first steps in a trial run but let the noisy
readings take larger wrong steps, and the wide state at 0.3 V at typ then took 21 pulses against
14 (a `signoff sim` run of revision 814c9b4 with that floor and the first-visit rule), so it
was not kept.

### Window against a leading edge

The first measurements closed each window 0.1 ns before the next compare edge. At slow, 0.3 V,
the wide state's dn leads by 419 ps on the rebuilt pump, so the reference period held the start
of the old state's next pulse, and the moves into and out of the wide state read -45 to -49 mV.
The window now closes 0.1 ns before the earlier of the new state's first edge and the edge one
period after the old state's last, and a known-answer case with a 400 ps lead covers it.

## Drawn cpf

The extracted cpf has about 7,300 capacitors and runs 4 to 6 times slower than the
schematic, so the bench's time there is 60 minutes. Signoff maps the probed nets to the
extracted netlist's names (`xdut.xpump_ntail`, `xdut.xzero_on1`, `xdut.cz`) while LVS
matches, which it does again since the pump was drawn anew.

With leg 3's sink fast-on pull-up doubled (doc/notes/layout-cp.md, Driver attempts, 6) the
bench still gives no figure at any corner (sign-off run of revision 3697507, extracted
layout): 6, 6 and 7 of 42 visits at typ, slow and fast reach 20 pulses with vtune still
stepping 0.3 mV or more a period, and the post stops at level 1 state 6 (-1.041 mV before
move 0), level 2 state 6 (+3.618 mV before move 14) and level 2 state 3 (+1.297 mV before
move 18). The figures below are those of the drawing before that change.

On the drawing with local lines and steering buffers (doc/notes/layout-cp.md) the bench
still gave no figure at any corner (`signoff sim signoff/cpf.toml glitch` at typ, slow and
fast, runs xg2, xg2_slow and xg2_fast, extracted layout). Every state's trim now converges
(42 of 42 visits at each corner within 10 fC a period), but 11, 13 and 9 visits at typ,
slow and fast reach 20 pulses with vtune still stepping 0.3 mV or more a period, and the post
stops at the first state whose last period moved over 1 mV:

| Corner | First unsettled move | Nominal-state offset, 0.3 V / vmid / vdd - 0.3 V |
|---|---|---|
| typ | level 2 (vmid) state 6, -1.016 mV before move 14 | +193, +162, +71 ps |
| slow | level 2 state 0, +1.352 mV before move 15 | +350, +297, +229 ps |
| fast | level 2 state 3, -1.053 mV before move 18 | +122, +91, +62 ps |

The schematic's trim settles the nominal state at +31 ps at every level (typ). The drawn
pump needs up to lead because its states deliver 23 to 31 fC more down than up charge a
period at zero phase error in states 0 to 3 (pump bench, extracted layout, doc/notes/
layout-cp.md). Why vtune keeps stepping by about 1 mV (about 1 fC on Cp) a period at a
trimmed offset on the drawn pump has not been traced.

On the drawing of revision 5889aa6 the trim itself did not converge: the wide state at 0.3 V
carried 244.9, 148.8 and -22.8 fC a period after 21 pulses at typ, slow and fast (CI run of
that revision), because legs 0 to 5 did not conduct at zero phase error.

## Earlier form

The first form of the bench held each state for two compare edges and ran the pump open-loop
with offsets from a table by corner, level and state, which hand runs had fitted with vtune
held at each level. At a free tune node the wide state then gained 58 to 112 fC a period (typ,
hand runs), and the measure fitted that drift before each move and carried it on, as a line or
as a decay. After the one-step from 6 to 0 the residue's slower decay was booked as glitch.
It gave 52.2, 58.1 and 42.3 mV at typ, slow and fast (sign-off run of revision 46a3ce9,
schematic), the one-step at vmid at typ and slow. The present form reads +40.2 and +43.4 mV
for that move at typ and slow on the same pump, so about 12 mV of the old figure at typ was the
bench's own.
