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
each sized for the source's gate line and its wiring, are the next step and have not been run.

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

## Status

The pump keeps its previous drivers. The first attempt missed the enable disturbance row at
slow, and the second belongs to the saturated-steering pump, which was not landed. With the
first attempt every other row of the pump bench held at all three corners (runs pump-f15g-typ,
-slow and -fast): the match within 0.45 %, the dummy node within 46.3 mV, enables within
1.12 ns and the start after power-down within 4.29 us.
