# Divider stops above about 3.05 GHz at ss, 1.14 V, -40 C with high-R passives

## Cause

The prescaler's tails mirror icml, and icml came from the bias block's
(vdd/2)/R reference on rhigh, the same one that sets the pump current.
rhigh has a temperature coefficient of -2300 ppm/K and its sheet resistance
rises from 1360 to 1700 ohm/sq at the wcs passives corner, so at ss, 1.14 V
and -40 C with wcs passives icml was 32.4 uA against 49.4 uA at typ. The
prescaler's loads are rppd, which barely moves with temperature, so the A
latch's swing fell to 0.19 V (0.36 V at typ), the CML-to-CMOS stage no
longer switched fully, and pclk swung only from 0.26 V to 1.13 V at 3.10 GHz.
The swallow counter then never counted with n31 high (no fb edge in 54 ns),
and neither at 3.25 GHz. The slow transistors at 1.14 V and -40 C need the
most drive exactly where rhigh gave the least.

With an ideal icml source at that condition the divider counted 31 at
3.25 GHz from about 38 to 40 uA on, and at the slow corner (100 C) likewise,
so the slow corner itself had only about 10 % of margin there. Widening the
comparator's pair (4 to 8 um) or its tail (6 to 8 units) both made it worse,
because the larger pair loads the A latch and the A latch's swing is what
runs short.

The crossing runs of the divider bench took typical passives at ss, 1.14 V
and -40 C, where icml was 41 uA and the divider still worked.

## Fix

icml now comes from a second reference loop in the bias block, a copy of the
pump's loop whose 10 uA unit runs into 60 kOhm of rppd, the loads' own
resistor, held at vdd/2. The latches' swing then holds across passives and
temperature. icp and ibuf stay on rhigh, since the pump must track the rhigh
zero resistors. The new loop has one unit less on its gate than the pump's,
and a review of the change measured its loop margin at 45.2 deg at the fast
corner, 38.4 deg with 30 fF of wiring on the sense node, and at least
56.5 deg in both cases with two more units of gate (loop-gain AC runs,
schematic). Those two units and a 30 fF wire estimate on the sense node are
in the netlist; the margin runs were not repeated on it.

| Condition | icml before | icml now |
|---|---|---|
| typ | 49.4 uA | 49.7 uA |
| slow (ss, 1.14 V, 100 C, wcs) | 44.2 uA | 42.0 uA |
| fast (ff, 1.26 V, -40 C, bcs) | 59.7 uA | 58.9 uA |
| ss, 1.14 V, -40 C, wcs | 32.4 uA | 43.4 uA |
| ss, 1.14 V, 100 C, bcs | about 70 uA | 51.2 uA |

Operating points of the bias block, schematic. The divider now counts 31 up
to 3.35 GHz at the slow corner and at ss, 1.14 V, -40 C with wcs passives,
and miscounts at 3.40 GHz; at ss, 1.14 V, 100 C with bcs passives, where the
top of band 15 is 3.31 GHz at vdd - 0.3 V, it counts up to 3.40 GHz (hand
runs of the divider_top deck with the top frequency swept, schematic).

The case stays as two rows, `divider_top_channel` and `divider_top_band15`,
on the divider_top bench at the slow corner at -40 C: the prescaler and
counter from a tank-like source (0.42 V peak a side through 100 Ohm, the
tank's swing and resistance there) at 3.10 and 3.25 GHz with n31 high. On
the old bias block the bench gives no fb edge at all there.

## Divider bench reset timing

With the new reference the divider bench at the slow corner reported no fb
edge after the reset. Its first fb edges come 0.3 ns later than before, and
the sixth edge after the hop, which the measure needs, then fell after the
reset pulse at 80.55 ns and was cleared. The same timing had put 26 ps into
the hop-down period at ss, 1.14 V, 100 C with bcs passives, where an ideal
icml source gave 16 to 18 ps. The reset now comes at 82.05 ns, about 1.5 ns
after that edge at every corner, and the run is 2 ns longer.

## Operating point at ss, 1.14 V, -40 C

At the crossing with typical passives the divider bench's operating point
then failed (gmin and source stepping both). The bias block alone converges
after gmin stepping with either reference, so the deck sits near the edge of
what source stepping finds. A nodeset on the new loop's gate mends it.
