# Glitch bench

The glitch bench measures how far vtune moves when the sequencer changes bw. It runs cpf
alone, with the kit's devices and standard cells around it, so that the same deck serves the
schematic cpf in `signoff/dipra.toml` and the drawn one in `signoff/cpf.toml`. It prints
`glitch.peak_mv`, which the specification holds to 3 mV at every corner.

## Stimulus

The pump runs as it does in lock. Every 10 ns up and dn are both on for the PFD's reset pulse
(0.39, 0.54 and 0.28 ns at typ, slow and fast, the model bench's `pfd_reset`), driven from PWL
sources through an inv_2 and the PFD's own inv_4 output stage. One of the pair leads by the
static offset that makes the net charge of the present state small, as the reference leads or
lags fb in lock. The offset is minus the net charge of a period with equal pulses over the
state's nominal current (100 uA times 2^s), found in hand runs of the same circuit with vtune
held at each level (third period in each state, schematic). The deck keeps it as a table by
corner, level and state. With equal pulses the held node took -1.6 fC (state 0) to +39.8 fC
(state 6) at 0.3 V, -1.8 to -24.9 fC at vmid and -2.6 to -159.5 fC at vdd - 0.3 V (typ), so at
the top of the window the wide state needs up to lead by 25 ps.

With vtune free the wide states still gain charge. Steady runs of five periods in one state
(typ, hand runs) gave +69 fC a period in state 6 at vmid with no offset and +153 fC with up
20 ps ahead, and at 0.3 V and vdd - 0.3 V the charge moved by less than 1 fC per ps of offset
against the 6.4 fC/ps of the wide-state current. Within each pulse vtune swings about 100 mV
down and then up, so the currents are not those of the held node. No offset within tens of ps
nulls that charge, and the measurement removes it as drift. The pump's net charge at a free
tune node has not been looked at beyond this.

The bw bits come from PWL sources through two kit inverters each and move 5 ns after a compare
edge, which is fb's falling edge, so no leg or array switch moves while the pump conducts.
en_cp is high and hold is low, each from a kit buffer. icp is sunk by a copy of the bias cell's
10 uA unit mirror (2u/4u), and vmid comes through 20 kOhm, the bias cell's divider seen from
vmid. vtune is loaded by a cap_cmim of the oscillator's tune-port capacitance (405.4, 393.0 and
430.7 fF at typ, slow and fast, osc bench of the sign-off run of revision 5df0220, schematic),
sized so that the kit's model gives that value at each corner, and by the top level's 30 fF
wire estimate. vtune starts at its level by `.ic`, and Cz's node follows it through Rz in the
operating point.

One transient per tune level (0.3 V, vmid and vdd - 0.3 V) walks through every transition that
the sequencer makes. After five compare edges in the wide state the code falls to 0 at once
(the one-step schedule), steps up to 6 one bit at a time, steps down to 0 and hops from 0 to 6.
Each state holds for two compare edges.

## Measurement

The glitch of a move is the largest excursion of vtune from the move to 0.1 ns before the next
compare edge, against the same phase one period earlier, with the drift removed. The difference
to the period before takes out the old state's ripple, which is tens of mV in the wide state.
The drift is read from that difference over the 2 ns before the move. When it shrinks
geometrically over that span (samples at 1.9, 1.0 and 0.1 ns before the move), it is carried on
as a decay to a constant, because the filter relaxes that way between pulses and a straight line
would run away in the wide state (Rz times Cp is about 3 ns there). Otherwise a fitted line is
carried on. The figure is the worst over the 14 moves and three levels.

The first pulses of the new state are not in the figure, because its ripple sits in the same
window and differs from one period to the next by more than the limit. The extra charge that
those first pulses carry is not measured here. The model bench reads about 10 fC more in the
first period after a move in states 3 to 5, and the model does not take it.

`benches/glitch.awk` does the measurement on the traces that the deck writes, and prints
`peak_mv`, `peak_signed_mv`, the worst of each level (`peak_mv_level1` to `peak_mv_level3`)
and `peak_case`, which is 100 times the level plus 10 times the old state plus the new one.
For example 260 is the one-step from 6 to 0 at vmid and 106 is the hop at 0.3 V, where all
six array gates switch at once at the bottom of the window. With
`-v verbose=1` it prints every move. Its known-answer tests (`make test-glitch-meas`) use
synthetic traces with a ripple that no straight line removes, a curved drift, first pulses that
carry more charge than the second, and glitches of known size and sign in both orders of level
and move. A missing trace or file, a garbled line, a time that goes back, a trace that ends
early or a schedule without its period must fail.

## Figures

| Corner | `glitch.peak_mv` | `peak_case` | Hop 0 to 6 at 0.3 V, vmid, vdd - 0.3 V | One-step 6 to 0 at the same levels | CPU time |
|---|---|---|---|---|---|
| typ | 52.2 mV | 260 | -32.5, -41.7, -32.5 mV | +13.9, +52.2, +37.5 mV | 169 s |
| slow | 58.1 mV | 260 | -30.8, -38.2, -31.0 mV | +24.2, +58.1, +43.0 mV | 162 s |
| fast | 42.3 mV | 206 | -33.3, -42.3, -29.4 mV | -21.6, +28.9, +32.8 mV | 182 s |

These are schematic figures from `signoff sim signoff/dipra.toml glitch` at each corner on
this revision, and the row is not met. The single steps gave 1.4 to 32 mV over the corners,
with legs joining pulling vtune down at every level and legs leaving mostly pushing it up at
vmid and above. The cause is in the pump, not the array (the note on the replica amplifier's
switched tails). CPU time is user plus system time of the whole `signoff sim` call, on a
machine shared with other runs. A second typ run, after the pump's wire estimates were taken
out for its layout, gave the same figure in 177 s.

## Drawn cpf

In `signoff/cpf.toml` the bench ran out of its 10 minutes at typ. The extracted cpf (7385
capacitors) takes about 5.5 times the schematic's time, so a hand run of the same generated
deck took 976 CPU-seconds. It gave 70.7 mV, the one-step from 6 to 0 at 0.3 V, with the hop
at -5.8, +8.5 and -1.6 mV at the three levels (typ, extracted, the layout as it stood during
this work). Its period-to-period differences before some moves reach 176 mV, so the drift
removal carries much of that figure.

## Limits

Each state holds for two compare edges, against 6 to 40 fb cycles in the sequencer, so the
old state has not settled when it is left. The one-step from 6 to 0 starts from the first wide
state, after five compare edges, to give it the most settled start that the run allows. The
deck writes one trace of about 1 MB per level into the run folder.
