# Charge of the one-step from the wide state

At the one-step from state 6 to 0 all six branches of the zero-resistor array open at once and
six pump legs leave together. The glitch bench read -6.3 mV for that move at 0.3 V at typ
(schematic, revision 6c27a01), while every single step stayed within 2 mV. We found two causes.
About 2 mV was the bench's own, a bare source step on the bw inputs that the simulator met at
its last step size. The rest was the array, whose six switches together took 1.5 to 3.8 fC off
vtune and, while they moved, pulled their taps down by tens of mV. The pump's part is about 1
mV and gone within 2 ns. The array now carries a slower off edge, a narrower PMOS dummy on the
tap and a small capacitor from each tap to cz, the bench steps bw through a 25 ps RC, and its
measure swaps the residue's time constant when the array switches rather than at the move.

## Where the charge comes from

We split the move in hand copies of cpf with separate bw inputs for the pump and the array, a
zero-volt probe at the pump's out, at the array's tune pin and at each branch resistor. In the
first set the pump is idle (up and dn off), vtune is free and starts at its level, and bw steps
at 20 ns. Run by run with both parts moving, only the array or only the pump, the table gives
vtune less Cz's node 0.5 ns after the move and the charge into vtune over the same 0.5 ns (hand
runs, typ, schematic, revision 07d0197).

| Level | Both | Array only | Pump only | Array's charge, both | Pump's charge, pump only |
|---|---|---|---|---|---|
| 0.3 V | -3.86 mV | -3.20 mV | -0.65 mV | -2.45 fC | -0.32 fC |
| vmid | -1.85 mV | -1.53 mV | -0.34 mV | -1.16 fC | -0.15 fC |
| vdd - 0.3 V | -3.49 mV | -3.30 mV | -0.21 mV | -2.52 fC | -0.10 fC |

The parts add up. The pump's own part is a dip that is gone 2 ns after the move (+0.15,
+0.12 and +0.05 mV then). In the array-only runs the pump's out still delivers +1.1, +0.5 and
+1.1 fC, but that is its drain capacitance following vtune down, not charge of its own. At
0.3 V the six branches give -0.11, -0.21, -0.34, -0.43, -0.62 and -0.80 fC from branch 1 to 6,
so each carries about its share of the switch width, and branch 6 alone is close to the
-0.66 fC that the rz bench's deck gave for the single step from 6 to 5 at 0.3 V.

The second set runs the glitch deck itself on the same split cpf, with the moves cut to 6, 0
and 1 at 0.3 V, so the wide state is trimmed and pulsing when it moves (hand runs, typ,
schematic, revision 07d0197). The table gives the measure's reading and vtune against one
period earlier 0.5 ns after the move.

| Run | Reading | vtune at 0.5 ns |
|---|---|---|
| both, as in the bench | -6.34 mV | -5.63 mV |
| array only (state 0 has no time constant, so not corrected) | -3.73 mV | -3.17 mV |
| pump only | -1.03 mV | -0.51 mV |
| both, 20 ps step cap | -4.26 mV | -3.78 mV |
| both, bw through a 25 ps RC | -4.05 mV | -3.29 mV |

With the bench's 500 ps step cap the two parts together gave 2 mV more than their sum, and the
currents of the array and the pump alternated from step to step for a nanosecond after the
move. A 20 ps cap removed both, at four times the CPU time, and a 25 ps RC on each bw input,
like the one the steering pulses already had, did the same. The bench now has that RC.

So the pump is not the cause of the one-step's miss, and we propose no change to it for that
move. Its part rides on the output segments that park at a move (ptail moves by 4 to 5 mV).

## The array's switches

The array alone, with tune and cz held at each level by sources, gives the net charge into
tune at each bw step (hand runs, schematic). With the drive as it was, the charge at the
one-step was -2.84, -1.49 and -3.14 fC at 0.3 V, vmid and vdd - 0.3 V at typ, -2.55, -1.01 and
-2.48 fC at slow and -3.06, -1.99 and -3.78 fC at fast. We tried the following at typ.

| Change | One-step at 0.3 V, vmid, vdd - 0.3 V | Hop 0 to 6 |
|---|---|---|
| none | -2.84, -1.49, -3.14 fC | -0.83, -0.51, -0.64 fC |
| tap NMOS dummies 0.75 of their switch | -1.25, +0.23, -1.70 fC | -1.38, -1.17, -0.99 fC |
| tap PMOS dummies 0.25 of their switch | +0.60, +2.59, +1.56 fC | -1.69, -2.06, -1.63 fC |
| tap PMOS dummies 0.33 of their switch | -0.57, +1.20, -0.04 fC | -1.40, -1.49, -1.25 fC |
| off straight from early, no pass gate | -6.05, -2.11, -3.04 fC | -2.52, -2.10, -1.85 fC |
| pass gate 0.25u | -2.07, -1.29, -2.02 fC | -0.04, +0.45, +0.39 fC |
| pass gate 0.15u at 0.26u length | -1.37, -1.08, +0.47 fC | +0.72, +1.47, +1.94 fC |
| pass gate 0.25u, tap PMOS dummies 0.4 | -0.69, +0.35, -0.19 fC | -0.39, -0.25, -0.08 fC |
| as landed: 0.25u, 0.43, tap capacitors | -0.68, +0.66, -0.14 fC | -0.21, -0.19, -0.08 fC |

The sizes of the dummies shift every level about alike, while the off edge moves the window's
ends more than vmid, so together they flatten the level spread. A slow copy of off on the NMOS
dummies alone made it worse (-3.24 fC at 0.3 V), and one on the PMOS switches alone helped
little (-2.62 fC), so it is the slower edge of off on all its gates that helps.

The net charge is not the whole story. In the glitch deck with the pass gate at 0.25u and the
PMOS dummies at 0.4, vtune still fell by 2.2 mV within 0.4 ns at 0.3 V and came back within 1.5
ns, because each tap dips by tens of mV while its switch and dummies move and the six resistors
carry that dip to vtune. A cap_cmim from each tap to cz holds the moving charge. At 0.5 ns with
its resistor the one-step read -1.63 mV there, at 0.25 ns -1.72 mV, against -2.77 mV without
them (PMOS dummies at 0.4) and -3.84 mV with the old array (hand runs of the first two moves at
0.3 V at typ, bw through the RC, all read with time constants of 2.6 and 24.5 ns). We kept 0.25
ns, which adds 70 fF in all between vtune and cz through the open branches in state 0 and
nothing in the wide state, where the switches short it.

With the landed array, tune and cz held, the one-step carries -0.68, +0.66 and -0.14 fC at typ,
-0.45, +0.77 and +0.10 fC at slow and -0.77, +0.50 and -0.39 fC at fast, the hop -0.06 to
-0.23 fC, and every single step is within 0.21 fC at typ (hand runs of the array alone).

| Corner | rz.track_err_pct | rz.switch_q_fc | rz.cp_cpf_pf |
|---|---|---|---|
| typ | 0.30 % | +0.23 fC | 0.635 pF |
| slow | 0.63 % | +0.32 fC | 0.629 pF |
| fast | 0.40 % | +0.25 fC | 0.651 pF |

These are from `signoff sim signoff/dipra.toml rz` on revision ffae6b0 (schematic). On revision
07d0197 the same bench gave 0.28 %, -0.98 fC and 0.572 pF at typ, so the tap capacitors add 63
fF to the Cp that the bench reads at 100 MHz in state 0. The rz fault patch was rebased on the
new drive lines and reads 10.7 % at typ on revision ca33199.

The model bench reads Cp in state 0, so it sees the tap capacitors too. Run side by side with
revision 07d0197 (`signoff sim signoff/dipra.toml model`, schematic, this array on revision
a14ed79), it gave the following.

| Corner | cp_pf | pm_min_deg | hop_us | hop_onestep_us |
|---|---|---|---|---|
| typ, before | 1.028 pF | 41.60 | 3.44 us | 4.53 us |
| typ, tap capacitors | 1.090 pF | 41.84 | 3.39 us | 4.50 us |
| slow, before | 1.045 pF | 47.75 | 3.48 us | 5.57 us |
| slow, tap capacitors | 1.112 pF | 48.13 | 3.42 us | 5.54 us |
| fast, before | 1.122 pF | 35.14 | 3.47 us | 4.93 us |
| fast, tap capacitors | 1.179 pF | 35.30 | 3.42 us | 4.90 us |

In the wide state, which sets the margin, the closed switches short the capacitors, so the
model's Cp is 57 to 67 fF high there, and its small gains in margin and hop time are the
model's, not the array's.

## Glitch bench

| Corner | `glitch.peak_mv` | `peak_case` | One-step 6 to 0 at 0.3 V, vmid, vdd - 0.3 V | Hop 0 to 6 |
|---|---|---|---|---|
| typ | 2.78 mV | 306 | -1.70, -0.77, -1.33 mV | -2.06, +1.02, +2.78 mV |
| slow | 2.51 mV | 306 | -2.02, -1.84, -1.59 mV | -1.98, +0.83, +2.51 mV |
| fast | 2.98 mV | 306 | -1.57, +0.74, -1.16 mV | -2.08, +0.82, +2.98 mV |

These are schematic figures from `signoff sim signoff/dipra.toml glitch` at each corner on
revision ca33199. Before, the same bench gave 6.35, 5.54 and 5.96 mV (runs of revision
07d0197). With the RC alone, on the old array, it gave 4.53 mV at typ, the one-step at 0.3 V,
vmid and vdd - 0.3 V reading -4.01, -2.27 and -4.53 mV, and revision 814c9b4 (the RC and the
array without its tap capacitors) 2.89 mV.

Two changes of the measure go with these figures (Glitch bench, Measurement). The residue's
time constant now swaps when the array switches, 0.19 to 0.24 ns after the move at typ and 0.25
to 0.32 ns at slow, and no longer at the move. At slow the wide state leaves 11.4 mV between
vtune and Cz's node at the move at 0.3 V, and in the first 0.3 ns that residue still decays at
2.35 ns, so swapping at the move booked about 1.2 mV of its decay as glitch (-3.26 mV, against
-2.02 mV now, on the same traces). And a state with no time constant at a level takes the mean
of its own at the other levels, which at typ turned a +4.97 mV reading of the one-step at vdd -
0.3 V into -2.04 mV, and -1.33 mV with the switch time as well.

The worst move at every corner is now the hop at vdd - 0.3 V, and that is the pump's. We split
it as above at fast, where it reads 2.98 mV, with the moves cut to 6, 0 and 6 at vdd - 0.3 V
(hand runs on the array of revision ffae6b0). With only the pump's bw moving, vtune stood 2.39
mV above the old trajectory 0.5 ns after the move and the pump's out had delivered +1.24 fC,
while the array's charge with both moving was -0.20 fC by then. The legs joining at the hop
move ntail by 8 to 11 mV in the bench, and the replica amplifier's input pairs have their gates
on out through 2 kOhm, which is the likely path. A remedy belongs to the pump, for example a bw
edge on the output segments' gates slow enough for the amplifier to follow, and has not been
tried.

Of the other benches that hold cpf, rz, model and pump were run on this array at every corner
(revisions ffae6b0, a14ed79 and 523a6b3 to 7e5d803, schematic). Against the sign-off run of
revision 4b02bce the pump bench moved only in the following figures, all within their rows
or already open: pump.gain_pct 4.11 against 3.84 % at typ and 1.30 against 1.31 % at fast,
pump.qnet_max_fc 36.5, 45.3 and 35.4 against 36.3, 44.9 and 35.6 fC at typ, slow and fast,
pump.enable_ns 0.99 against 0.93 ns and pump.enable_disturb_pct 0.06 against 0.04 % at fast.
Only comments changed in the pump and its bench between those revisions, so these moves are
the array's, which switches with the legs in the enable case and sits on the free tune node. The lock, agree and spur benches and the extracted cpf of
`signoff/cpf.toml` were not run.
