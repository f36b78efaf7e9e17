# Pump: steering driver timing and the gate lines

## Failure

The drawn pump carried +846 fC a period at zero phase error in the wide state against -22.9 fC
on the schematic (see "Pump layout (cp)"), because each leg's driver made the make-before-break
overlap with deliberately weak slow-off devices, whose edges moved with the 220 to 390 fF of
wiring on the switch gate lines.

## Attempt

We tried one make-before-break cell for both sides and every leg, and a final driver of its
own beside each leg's switches. The cell delays up, upb, dn and dnb by two kit inverters and
forms four lines through a kit NAND or NOR and an inv_4: the out switch of each side closes
with its pulse and opens two delays after it, and the dummy switch opens two delays after the
pulse starts and closes with its end. Each leg's final driver is a NAND or NOR of the line and
the leg's enable followed by an inverter, of equal strength both ways and sized to the leg's
switch gates (4u of PMOS a unit on the source side, 2u on the sink side). On the schematic the
net charge at zero phase error then stayed within 30 fC in every state at every corner (pump
bench, runs pump-f15b-typ, -slow and -fast):

| State | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| typ, fC | -0.6 | -0.8 | -2.2 | -4.7 | -13.6 | -15.1 | -28.5 |
| slow, fC | -0.3 | -0.8 | -1.5 | -2.6 | -4.6 | -9.9 | -15.4 |
| fast, fC | -0.3 | -1.7 | -3.1 | -5.1 | -3.5 | -10.8 | -20.1 |

The wide state's ripple within a pulse fell as well. At a free tune node (gain deck, typ, vmid,
no offset, probe_f15b) the end of the pulse now moves vtune by +40 mV against +140 mV, but
the sink's out switch still closes about 28 ps before the source's, and vtune dips 120 mV at
the start of the pulse.

## Gate line wiring

A copy with 400 fF on each of leg 6's four switch gate lines (pump bench at typ, run
pump-f15b-line400-typ) moved the wide state's net charge from -28.5 to +50.0 fC, 78 fC against
the 30 fC that the lines may move it, while states 0 to 5 moved under 0.2 fC. The sink's final
drivers are half the size of the source's, because its switches have half the gate, so the
same wiring delays the sink's edges about twice as much. Equal final drivers on both sides,
each sized for the source's gate line and its wiring, were the next step (third attempt, below).

## Enable gap

The first form of the enable cell made the out switches join two inverter delays before the
dummy switches leave. At slow the legs already on then moved 1.01 % (pump bench, run
pump-f15b-slow) against the 1 % row, and four delays gave 1.13 % (run pump-f15e-slow). We
expected the changing leg's source drain, which sits between its two switches during the gap,
to kick icp through the source's gate-drain capacitance. Both enables from the same edge within
a gate delay gave 1.07 % (run pump-f15g-slow), so the gap is not the cause. A fifth 8.4 pF unit
on icp did not lower it either (1.07 %, run pump-f15h-slow), and the slow power-down case then
no longer settled within the bench's 6 us. The worst move is 1 ns after leg 6 leaves (the edges
at 190 and 400 ns of the enable case), too soon for icp's slow recovery, so the kick is a fast
one. We suspect the sink side: the leaving leg's sink drains go from out to the dummy node,
which the 28 ps between the two sides' edges jolts, and they kick nbias through the sinks'
gate-drain capacitance. That has not been checked.

## Second attempt, with saturated switches

The saturated-steering pump (note on saturated steering) has one timing cell for both sides,
with the up side's NOR gates sized against the dn side's NAND gates, and a local NOR or NAND and
final inverter per switch. Its out switches reach half current within 6 ps of each other at both
edges (typ, vtune held at vmid, hand run), so the 28 ps between the sides is gone. The net charge
at zero phase error did not follow: 83.0, 228.8 and 27.7 fC in state 6 at typ, slow and fast
(pump bench runs satsteer-v6-typ and -fast, and a hand run of the bench's net-charge case at slow),
because the two sides' switch-over transients differ in shape and their pulse charges differ by
3 to 6 % in every leg. The enable disturbance at slow did not vanish either (7.7 % in a hand
run). With 400 fF on each of leg 6's four switch gate lines (hand run of the net-charge case,
typ) the wide state's net charge moved from 83.0 to 645.0 fC, far more than the 78 fC of the
first attempt. The final drivers were sized for the switch gates alone, and the cause of the
larger move was not traced.

## Third attempt, equal final drivers and make-before-break enables

This is the first attempt rebuilt on the triode pump, with two changes. Its netlist is
blocks/cp.spice at revision feb7420. Every figure in this section is from the schematic.

### Drivers

One cell (cp_timing) makes four lines for every leg from up, upb, dn and dnb. Each input is
delayed by two kit inverters, and a kit NAND or NOR of the input and its delayed copy drives the
line through an inv_16, because the seven legs hang about 90u of gate on each line.

| Line | Made from | Switch | Window |
|---|---|---|---|
| pwinb | NAND of upb and its delayed copy | source side, out | from up rising to two delays after up falls |
| pdoff | NAND of up and its delayed copy | source side, dummy | off from two delays after up rises to up falling |
| nwin | NOR of dn and its delayed copy | sink side, out | from dn rising to two delays after dn falls |
| ndoffb | NOR of dnb and its delayed copy | sink side, dummy | off from two delays after dn rises to dn falling |

Each leg has a final driver for each of its four switch gates, a NAND or NOR of the line and one
of the leg's enables followed by an inverter. Every final inverter has 4u of PMOS and 2u of NMOS
a unit on both sides, sized for the source side's gate line and its wiring, so the sink side's
drivers are now the same size as the source side's.

### Enables

Each leg now has its own enable cell (cp_enable), which gives its out switches and its dummy
switches separate enables. A joining leg's out switches close two inverter delays before its
dummy switches open, and a leaving leg's dummy switches close two delays before its out switches
open. Each enable is a kit NAND or NOR of en (or enb) and its delayed copy, followed by an inv_4
and an inv_16, because leg 6 hangs about 45u of final gates on each enable. Both enables of a
side go through the same kind of gate.

### Enable disturbance

We first ran the new drivers with the leg enables of the present pump (en and enb, aligned by a
pass gate) feeding the final gates directly. At slow the legs already on then moved 4.10 % (pump
bench, run qnet-a3-slow). A hand run of the bench's enable case at slow on that netlist (run
en-slow-a3), with nbias, icp and leg 6's source and sink drains probed, showed the cause. The
90u of final gates on en6 and enb6 made both edges about 0.9 ns long, so leg 6's handover
happened 0.9 to 1.1 ns after bw moved, exactly where the bench starts to judge the legs already
on. When leg 6 joined, its dummy switches opened about 50 ps before its out switches closed, so
its source drains rose by 209 mV and its sink drains fell by 145 mV. That kicked icp by +4.0 mV
and nbias by -3.2 mV, and the legs already on moved by 3.95 % on the source side and 2.73 % on
the sink side at 1 ns after the edge. With all legs leaving, nbias moved by -10.2 mV. Both sides
were kicked, not the sink side alone as we had suspected.

With the enable cell above, the same hand run (run en-slow-b, before the trim below) shows leg
6's overlap at 0.7 to 0.8 ns after bw moves. During the overlap leg 6's drains move by about 80
mV toward out, because both switches of a side conduct, and icp and nbias move by at most 1.4
and 2.4 mV. The legs already on then moved at most 0.01 % from 1 ns on. The first attempt's 1.01
% at slow was probably the same handover landing at 1 ns, but that netlist is gone and this was
not checked on it.

### Net charge trim

With equal final drivers the wide state carried +38.4 fC at typ (hand run q-typ-b of the bench's
net-charge case), so the source side's charge was the larger. The pull-up of the source out
switch's final NOR sets how late that switch closes, and it was trimmed from 1.2u to 1.1u a unit
(0.8u gave -110.8 fC in state 6, hand run q-typ-c1). The sink side and the dummy switches keep
1.2u.

### Figures

Pump bench, `signoff sim signoff/dipra.toml pump`, runs qnet-c2-typ, -slow and -fast, the
netlist of blocks/cp.spice at revision feb7420. The previous drivers' figures are from the pump
bench on revision ba61097.

| Figure | typ | slow | fast | previous drivers, typ / slow / fast |
|---|---|---|---|---|
| qnet_max_fc | 8.3 | 20.8 | 7.1 | 36.3 / 44.9 / 35.6 |
| enable_disturb_pct | 0.017 | 0.014 | 0.026 | 0.07 / 0.79 / 0.04 |
| enable_glitch_pct | 2.21 | 1.89 | 2.53 | no record |
| enable_ns | 0.81 | 1.00 | 1.00 | no record |
| match_pct | 0.35 | 0.44 | 0.34 | 0.35 / 0.44 / 0.34 |
| dummy_dev_mv | 42.6 | 37.9 | 45.5 | 41.2 / 36.5 / 44.7 |
| pd_start_us | 3.18 | 4.29 | 2.28 | 3.18 / 4.29 / 2.28 |
| iq_ua_s0 | 7296 | 7076 | 7460 | 7296 / 7075 / 7460 |
| gain_pct | -2.9 | -18.8 | -22.7 | 3.84 / 5.84 / 1.31 |

Net charge of each state (fC):

| State | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| typ | 0.0 | 0.1 | -0.1 | -1.1 | -2.9 | -4.0 | 8.3 |
| slow | -0.5 | -0.9 | -2.7 | -5.6 | -11.7 | -20.8 | -18.9 |
| fast | -0.2 | -0.5 | -0.7 | -1.9 | -4.6 | -7.1 | -4.4 |

The gain at a free tune node fell from a few percent to below zero at every corner. The
zero-offset charge at the free node (qfree) is now -20 to -178 fC a period, and the charge a ps
of lead came out negative at vdd - 0.3 V at every corner and near zero or negative at 0.3 V. We
did not trace this. The row is pending in any case, but this pump moves it further from its
limit.

### Gate line wiring

A copy with 400 fF on each of leg 6's four switch gate lines (hand run of the bench's net-charge
case at typ, run q-typ-c2-line400) moved the wide state's net charge from 8.3 to 14.5 fC, 6.2 fC
against the 30 fC that the lines may move it, and states 0 to 5 by under 0.6 fC. The first
attempt moved by 78 fC in the same test.

### Other benches

The model bench takes each state's pump gain at a free tune node, so the fall above reached the
loop. At typ the wide state's gain in its table fell to 0.69 mA (1.48 mA with the previous
drivers, note on the model's free-node gain), state 5 gave less than state 4 (0.54 against 0.66
mA), and the least phase margin fell to 29.8 and 41.5 deg at typ and slow (model bench runs
qnet-c2-model-typ and -slow, schematic), against 41.6 and 47.75 deg with the previous drivers.
At slow the hop took 4.16 us against the 4 us of hop_time_stretch (3.48 us before). The glitch
bench at typ (run qnet-c2-glitch-typ) gave no figure, because the wide state at the third tune
level still carried -25.9 fC a period when its trim ran out. Fast was not run on either bench,
nor were the lock, agree and spur benches.

## Status

The pump keeps its previous drivers. The third attempt met every row of the pump bench at all
three corners, including the net charge at zero phase error, and it explained the enable
disturbance of the first attempt, but its lower gain at a free tune node broke phase_margin and
hop_time_stretch at slow, which the previous drivers meet. Why the make-before-break drivers
lose free-node gain is the open question before this form can land. None of these attempts
was checked on an extracted layout; the drawing of the present pump and its dead zone are in
doc/notes/layout-cp.md.
