# Pump design

The pump (blocks/cp.spice) steers current. Each of its seven legs (1, 1, 2, 4, 8, 16 and 32
units of 100 uA, from the 10 uA reference on icp) sends its source and sink current either to
out, which is vtune, or to a dummy node that a replica amplifier holds at out. Every source and
sink stays biased in every state, and a disabled leg sends both its currents to the dummy node.
bw only steers. The port list is unchanged (vdd vss up upb dn dnb bw1..bw6 en_cp icp out).

## Legs

| Device | Size a unit | Role |
|---|---|---|
| Xsrc | 40u / 0.5u, 4 fingers | source, 0.15 V of saturation at 100 uA |
| Xsnk | 10u / 0.5u, 2 fingers | sink, biased by the matching loop on nbias |
| Xpo, Xpd | 4u, 2 fingers | source's switches to out and to the dummy node |
| Xno, Xnd2 | 2u, 2 fingers | sink's switches to out and to the dummy node |
| Xoa, Xoy | 1.5625u | the leg's segment of the amplifier's pull-up outputs |
| Xop, Xox | 0.625u | the leg's segment of the pull-down outputs |

The matching replica (half a unit with always-on switches) and its amplifier set nbias so that
a sink matches a source at the present out voltage, as before.

## Replica amplifier

The amplifier has one input stage that never sees bw. Its gate charge on out is therefore the
same in every state, which was the cause of the old glitch (see the note on the replica
amplifier's switched tails). The stage has two rectifying cells: an NMOS pair (Xa1, Xa2,
80u each) for the upper half of the window and a PMOS pair (Xb1, Xb2, 160u each) for the lower
half, on fixed tails of 315 uA (ntail and ptail). Each pair's diode loads carry the pair current
less a fixed reference of about 120 uA, so about 40 uA at balance. The pairs' gates are behind
2 kOhm of rhigh on out and on the dummy node, which the power-down case of the pump bench
needs (see the note on the input stage's gate current).

bw scales only the class-AB output. Each leg has its own segment of the four output devices,
one 64th of the full output a unit, with its drains on the dummy node. A leg's segment gates
are joined to the diode lines (na, py, pa, nx) through pass devices while the leg is enabled
and are held at their off rail otherwise. An always-on part of one eighth of the full output
keeps the dummy node at out in the nominal state, where the disabled legs' sources and sinks
meet there. The output is ten times its diodes at the full width, about 400 uA of quiescent
current on each side in the wide state.

The dummy node carries twelve 75 um by 75 um cap_cmim units (101 pF). The amplifier answers a
0.5 ns wide-state pulse (3.2 pC) only after it, so the reservoir carries the pulse. Ten units
gave 56.7 mV at fast.

The bias lines anbias and apbias (105 uA each, from icp) feed the tails and references. They no
longer switch, so they are sized for their current only.

## Drivers

The steering drivers are the ones of the previous pump: each leg has its own driver gated by
its enable, each switch turns on fast and off slowly so that a pair never opens both at once,
and an always-on pass gate delays each enb to meet en. One make-before-break cell for both sides with local
final drivers was tried and kept the net charge at zero phase error within 30 fC in every state
at every corner, but it missed the enable disturbance row at slow; the note on steering driver
timing has its figures.

## Figures

Schematic, `signoff sim signoff/dipra.toml pump` and `glitch` at each corner.

| Figure | Limit | typ | slow | fast | Before (typ, slow, fast) |
|---|---|---|---|---|---|
| pump.match_pct | 2 % | 0.35 | 0.44 | 0.34 | 0.35, 0.44, 0.34 |
| pump.dummy_dev_mv | 50 mV | 41.2 | 36.5 | 44.7 | 40.0, 36.1, 42.9 |
| pump.enable_ns | 20 ns | 1.07 | 1.42 | 0.93 | 1.04, 1.38, 1.01 |
| pump.enable_disturb_pct | 1 % | 0.07 | 0.79 | 0.04 | 0.08, 0.71, 0.12 |
| pump.pd_start_us | 5 us | 3.18 | 4.29 | 2.28 | 3.34, 4.40, 2.39 |
| pump.iq_ua_s0 | | 7296 | 7075 | 7460 | 7497, 7355, 7633 |
| pump.qnet6_fc | | -33.8 | -43.9 | -41.4 | -22.9 at typ |
| glitch.peak_mv | 3 mV | 15.6 | 14.2 | 14.6 | 52.2, 58.1, 42.3 |
| rz.track_err_pct | 5 % | 0.28 | 0.61 | 0.39 | |
| spur.ref_spur, worst of ten mismatch samples | -42 dBc | -81.1 | | | |

The runs are pump-f13e-typ, -slow and -fast, glitch-f13e-typ, -slow and -fast and rz-f13e-typ,
-slow and -fast (signoff sim runs, not committed). The spur bench ran at typ only (run
spur-f13e-typ). The "before" column is the sign-off run of revision 46a3ce9 and, at typ, our
own run pump-base-typ of the unchanged pump. The glitch worst case is the one-step from 6 to 0
at vmid at typ and fast (peak_case 260) and at vdd - 0.3 V at slow (360). The net charge at
zero phase error in states 0 to 6 at typ is -1.4, -4.7, -8.9, -18.5, -24.7, -30.0 and -33.8 fC.
The wide state is over the 30 fC of the new row pump.qnet_max_fc at every corner, and at slow
states 4 and 5 are as well (see the drivers).
