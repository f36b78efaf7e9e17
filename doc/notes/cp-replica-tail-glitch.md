# Pump: tune-node glitch from the replica amplifier's switched tails

## Failure

The glitch bench missed the 3 mV limit by an order of magnitude at every corner (52.2, 58.1
and 42.3 mV at typ, slow and fast, `signoff sim signoff/dipra.toml glitch`, schematic). The hop
from state 0 to 6 pulled vtune down by 29 to 42 mV and the one-step back from 6 to 0 moved it
by 14 to 58 mV. The single steps moved it by 1.4 to 32 mV, the steps of the larger legs most.
The array's own charge is about 1 fC a step (rz bench), so these are not the array's.

## Cause

The replica amplifier's input devices Xa1 (80u NMOS) and Xb1 (160u PMOS) have their gates on
out, which is vtune. Each leg switches its share of the amplifier's tails and loads with its
enable, through Xpp, Xpu, Xnp and Xnd, so that the class-AB drive follows the pump current. A bw
move therefore changes the current in both input pairs at once. Their gate-source voltages
follow, and the change in their gate charge lands on vtune. In a hand run of the glitch deck
with only the hop, at 0.3 V (typ, schematic), ptail fell from 718 to 573 mV within
3 ns of the move and came back to 757 mV, while vtune fell 32 mV.

## Check

With the four bias gates of every leg tied on in a copy of the pump (the block itself is
unchanged), so that the amplifier's tails never switch, the same hop moved vtune by 0.8 mV.
The whole bench on that copy (hand runs of the glitch deck, schematic) gave the figures below.

| Corner | Worst | Worst of the other 13 moves |
|---|---|---|
| typ | 12.1 mV, 6 to 0 at vmid | 3.1 mV, 5 to 6 at vdd - 0.3 V |
| slow | 16.2 mV, 6 to 0 at vdd - 0.3 V | 4.2 mV, 0 to 6 at vdd - 0.3 V |
| fast | 9.6 mV, 6 to 0 at vmid | 2.3 mV, 5 to 6 at vdd - 0.3 V |

What is left is mostly the one-step from the wide state. Rz rises eightfold at the move while
vtune still sits about 20 mV above Cz's node after the last wide-state pulse, so vtune stops
relaxing toward it. That residue comes from the wide state's ripple at a free tune node, where
the pulse swings vtune about 100 mV down and then up (the glitch bench note).

## Fix

Not applied here, because the pump belongs to its own work. The input pairs must see the same
current in every state. The simplest form keeps the amplifier's tails on in every state, which
costs at least 2.3 mA in each cell at the nominal state (36 % of the 6.4 mA wide-state current,
an estimate from the sizes, not simulated), so 5.5 mW or more against the 35 mW locked-power
row (25.0 mW at typ in the lock bench). A form that
keeps the input pairs' tails fixed and switches only the output mirrors with bw would cost less.
The wide-state ripple left at the move sets what remains for the one-step.

## Second attempt, not landed

A copy of the pump kept the input pairs' tails fixed and switched only the class-AB output
stage with each leg. The glitch bench on it gave 24.3, 16.5 and 10.4 mV at typ, slow and fast
(schematic, hand runs of the bench's deck), still set by the one-step from 6 to 0. At fast the
pump current rang by 0.87 % after a pd release, so the change was not landed and is not in the
project.
