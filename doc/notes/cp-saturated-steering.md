# Pump: saturated steering

This note records the third attempt at the pump's gain at a free tune node (row pump_gain). It
was not landed, because it breaks rows that the present pump meets, so blocks/cp.spice still
holds the triode-switch pump of the note on the pump design. Every figure below is from the
schematic.

## Design

The steering switches become the cascodes of the sources, as in a current-steering DAC cell.
Each switch's on-level is a bias line instead of a rail, so the node between a source and its
two switches (ps, ns) sits at a voltage set by that line and not by out or the dummy node. Only
the out switch's drain touches vtune, and it is always there, so it is a fixed part of Cp.

| Device | Size a unit | Before | Reason |
|---|---|---|---|
| Xsrc | 80u / 0.5u, 8 fingers | 40u / 0.5u | about 0.19 V of Vsd at 100 uA leaves room for the switch below vdd - 0.3 V |
| Xsnk | 20u / 0.5u, 4 fingers | 10u / 0.5u | about 0.18 V of Vds |
| Xpo, Xpd | 8u / 0.13u, 2 fingers, gate on vbp when on | 4u, gate at vss | saturated at about 0.1 V |
| Xno, Xnd2 | 4u / 0.13u, 2 fingers, gate on vbn when on | 2u, gate at vdd | saturated at about 0.1 V |
| Xref | 7.6u / 0.5u | 3.8u | keeps 100 uA a unit with the wider source; every other mirror on icp doubled with it |

The matching replica follows the unit (half a unit, its switches held on at vbp and vbn).

### Bias lines

| Line | Level at typ | Made by | Decoupling |
|---|---|---|---|
| vbp | 0.37 to 0.38 V | NMOS diode, 80u, fed 40 uA from icp | six 8.4 pF units |
| vbn | 0.82 to 0.83 V | PMOS diode, 160u, fed 40 uA from anbias | six 8.4 pF units |

Each closing switch pulls its gate from vdd down to vbp (or from vss up to vbn), so every edge
that closes a switch dumps its gate charge into the line: about 0.3 pC for leg 6 alone by our
estimate, twice a pulse on each side. Nothing takes it back, so the line needs a device whose current grows with
the line's excursion, and a diode does that exponentially. With 10 uA diodes and 16.8 pF the
lines rose by about 50 mV within each wide-state pulse and ps followed them one for one.

### Timing

One cell (cp_timing) makes four lines for all legs from up, upb, dn and dnb, each buffered by
an inv_1 and an inv_2 so that the four inputs carry the same load. The out window of each side
opens with its pulse and closes two inverter delays after it, and the dummy switch is off from
two delays after the pulse starts to its end. The up side uses NOR gates where the dn side uses
NAND gates, and the sizes set equal delays at typ. Each leg has its own NOR or NAND with its
enable and a final inverter whose low rail is vbp (source side) or whose high rail is vbn (sink
side). At typ with vtune held at vmid the out switches of leg 6 reach half current within 6 ps
of each other at both edges (hand run, typ). The sides' pulse charges still differ by 3 % in
every leg (below).

The enable of each leg goes through one buffer (cp_enable) that makes enb and then en from it.
A first form delayed the dummy switches' enable by four inverter delays after the out switches'
(make before break at the enable as well). During that overlap both switches of leg 6 carry
half its current, ps6 falls by about 50 mV, and its return kicked icp through the gate-drain
capacitance of the leg's sources by 0.9 mV. The legs already on then moved by 2.4, 3.4 and
3.1 % at typ, slow and fast, and by 1.5 % at typ with six icp units and three nbias units (hand
runs of the pump bench's enable case and its measure). With en and enb from separate paths, as
in the present pump, the skew on the larger legs left both switches of a side off for a moment,
and the legs already on moved by 16.6, 8.5 and 21.3 % (runs satsteer-v4).

## Headroom budget

At typ with out held at vmid, ps sits at 1.007 V and ns at 0.180 V (hand run of the pump
bench's enable case, typ). The source then has 0.19 V and the sink 0.18 V, and the switches
take the rest. At the window's top (0.9 V at typ) the source-side switch has 0.1 V left.

A 20 ps lead in the wide state puts 128 fC on about 0.9 pF of Cp, so vtune rises by about
0.14 V within the pulse. In a DC sweep of one unit (hand runs, typ) the current of source and
switch falls from out = 0.9 V to 1.04 V by 11 to 12 % with these sizes and vbp near 0.37 V, by 7 %
with a 160u source and an 8u switch and by 5.8 % with a 160u source and a 16u switch. Over
the 0.39 ns in which both sides conduct at 6.4 mA, a 0.5 % fall already costs 10 % of the
128 fC, so at the window
top the gain row needs a source side that stays flat within 0.5 % up to about vdd - 0.16 V. No
pair of devices that we swept comes near that. The sink side at 0.3 V is less critical, because
the bench's lead moves vtune up.

## Figures

Pump bench, `signoff sim signoff/dipra.toml pump`, schematic. Runs satsteer-v4-typ, -slow and
-fast are the design above with en and enb from separate paths, as in the present pump, and
one 5.4 pF unit on nbias. Runs satsteer-v6-typ, -slow and -fast are the design as described,
with the enable buffer and three 5.4 pF units on nbias. The present pump is in the
last column.

| Figure | v4 typ | v4 slow | v4 fast | v6 typ | v6 fast | present pump, typ / slow / fast |
|---|---|---|---|---|---|---|
| gain_pct | 32.2 | 48.8 | 20.0 | 56.1 | 30.2 | 3.84 / 5.84 / 1.31 |
| gain_fc_per_ps_level1 (0.3 V) | 2.10 | 3.50 | 1.28 | 4.72 | 2.94 | 1.14 / 1.66 / 0.49 |
| gain_fc_per_ps_level2 (vdd/2) | 2.64 | 4.57 | 2.78 | 5.16 | 3.79 | 2.01 / 2.39 / 1.63 |
| gain_fc_per_ps_level3 (vdd - 0.3 V) | 2.06 | 3.12 | 1.52 | 3.59 | 1.94 | 0.25 / 0.37 / 0.08 |
| gain_unsettled_fc | 10.1 | 13.3 | 18.0 | 31.9 | 31.6 | 2.7 / 4.2 / 1.2 |
| qnet_max_fc | 55.0 | 222.9 | 2.0 | 83.0 | 27.7 | 36.3 / 44.9 / 35.6 |
| enable_disturb_pct | 16.6 | 8.49 | 21.3 | 1.06 | 1.12 | 0.07 / 0.79 / 0.04 |
| pd_start_us | 2.78 | 3.96 | 2.05 | 4.59 | 3.19 | 3.18 / 4.29 / 2.28 |
| iq_ua_s0 | 7244 | 6528 | 7535 | 7244 | 7535 | 7296 / 7075 / 7460 |
| dummy_dev_mv | 45.9 | 38.0 | 49.7 | 46.0 | 49.8 | 41.2 / 36.5 / 44.7 |
| match_pct | 0.24 | 0.40 | 0.25 | 0.24 | 0.25 | 0.35 / 0.44 / 0.34 |

Run satsteer-v6-slow gave no figures, because the pump current after the power-down release did
not settle within the bench's 6 us. The three nbias units slow the matching loop, whose pole they
set, and the start after power-down rose from 2.78 to 4.59 us at typ. Two more units on icp (six
in all) brought the enable disturbance at typ to 0.95 % (hand run) but kept the start from
settling at typ and slow as well (runs satsteer-v5-typ and -slow).

The gain's two counted periods differ by up to 32 fC in v6 (gain_unsettled_fc), because the
zero-offset charge at a free node is still 45 to 91 fC a period (qfree) and the tune node
drifts through the run. The gain figures of v6 therefore carry several percent of
uncertainty.

## Model bench

On v6 the model bench at typ (`signoff sim signoff/dipra.toml model --corner typ`, run
satsteer-v6-model-typ) stopped before the margin. Its PFD and pump run found that the wide state's
charge a period after the move from state 0 did not settle within 1 % (6.244, 6.158 and
6.096 pC in three periods). The bias lines take the gate charge of every closing switch, and in
the wide state their diodes settle to it over tens of ns, so vbp creeps up, ps follows it and the
sources lose Vsd period by period. Hand reruns of that bench's PFD and pump deck on the same
netlist confirm it: with vbp and vbn held by ideal sources (diagnostic) the three charges were
6.356, 6.373 and 6.369 pC, within 0.3 %, while 160 uA diodes in place of 40 uA still gave 6.201,
6.121 and 6.083 pC and raised the net charge at zero error to 238 fC. No phase margin was
measured on this pump, and slow and fast were not run.

## Why the gain stays short of 90 %

Hand runs of one copy of cpf at a free node at vmid (the pump bench's free-node circuit, typ,
three periods to settle and two counted) show where the charge goes.

| Variant | Gain at vmid |
|---|---|
| 10 uA diodes, 16.8 pF a line, four-delay windows | 30 % |
| same, 50.4 pF a line | 54 % |
| same as the first, lines held by ideal sources (diagnostic) | 56 % |
| same, lines as ideal and the dummy node tied to out by an ideal follower (diagnostic) | 50 % |
| 40 uA diodes, 50.4 pF a line, four-delay windows | 45 % |
| 40 uA diodes, 50.4 pF a line, two-delay windows | 77 % |
| same, windows from one buf_1 | 58 % |
| same, windows with no delay (diagnostic) | 51 % |

- The lines matter most. An ideal line almost doubled the gain, and 50.4 pF a line came close
  to it.
- A faster dummy node changes nothing, as for the triode pump.
- ps and ns do not stay put within a pulse. While both switches of a side conduct they each
  carry half the current, so ps is about 50 mV lower than with one switch on, and each closing
  gate pulls ps through its gate-source capacitance. Even with vtune held at vmid, ps of leg 6
  moves by 89 mV and ns by 135 mV in every wide-state pulse (hand run, four-delay windows), and
  the drains of a side, about 2.9 pF by our estimate, trade that charge with out and the dummy
  node. The length of the overlap therefore changes the gain by tens of percent, and the
  figures scatter from one variant to the next by more than their trend.
- At the window ends the DC sweep above sets the limit.

90 % at every level would need ps and ns flat within a few mV through each pulse, which the
overlap of two saturated switches does not give, and a source side flat within 0.5 % over
0.14 V above vdd - 0.3 V, which the kit's devices did not give in any size we swept.

## Rows against the present pump

- pump_enable_disturb: 1.06 and 1.12 % at typ and fast (v6), 7.7 % at slow in a hand run of
  the bench's enable case and its measure on v6. The changing leg's ps and ns move while its
  switches hand over, and the kick reaches icp and nbias through the gate-drain capacitance of
  the leg's sources and sinks, which are twice as wide as before. At slow the worst moves follow
  the leaving edges on the source side (7.7 % when all legs leave, 4.9 % when leg 6 leaves,
  same hand run). The buffer makes enb one gate ahead of en, so a leaving leg's source-side out
  switch opens before its dummy switch closes, and ps rises toward vdd for that gate delay; a
  joining leg's sink side does the same. An enable that joins the out switches early and leaves
  them late, with a short overlap, was not tried at slow; with a four-delay overlap it moved the
  legs already on by 3.4 % there.
- pump_pd_start: the extra nbias capacitance that held the sink side's kick slowed the start
  after power-down beyond 6 us at slow.
- pump_qnet_max, unmet on the present pump as well: 83.0, 228.8 and 27.7 fC at typ, slow and
  fast (v6, slow by a hand run of the bench's net-charge case), because the source and sink
  sides' switch-over transients differ in shape, so their pulse charges differ by 3 to 6 % in
  every leg. With 400 fF on each of leg 6's four switch gate lines the state-6 figure at typ moved to
  645.0 fC (hand run), against 30 fC that the lines may move it.
- phase_margin: not measured, because the model bench stopped (above).
- iq_ua_s0 rose by 74 uA at fast (7535 against 7460 uA), while it fell by 52 uA at typ.
