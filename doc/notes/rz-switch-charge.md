# Switch charge figure of the rz bench

The rz bench prints `rz.switch_q_fc`, the charge that the array sends toward vtune at its worst single bw step, so that a change to the array shows whether its switch charge grew. It is the array's own charge only. The pump's charge and the peak voltage on vtune are left to the glitch bench.

## Measurement

A separate copy of the array has both tune and cz held at the tune level by voltage sources. A bw step then sends its charge into the two sources, and we take the one on the tune side. Holding cz is close to the real filter, because 25 pF of Cz moves by microvolts for a few femtocoulombs. Holding tune ignores the millivolts that the charge would make on Cp, which changes the charge very little.

The bw inputs come from PWL sources with 100 ps edges through a pair of kit inverters (sg13g2_inv_1), the second standing in for the logic's output stage. The code steps up one bit every 20 ns from 5 ns (state 0 to 6) and then back down (state 6 to 0), so each of the twelve single steps has its own 20 ns window. The source current is integrated by trapezoids over each window, at each of the three tune levels (0.3 V, vdd/2 and vdd - 0.3 V). The figure is the signed charge of the step with the largest magnitude. A negative figure pulls vtune down.

A known charge is injected in the same runs onto a separate held node, through 1 fF from a PWL step, in windows 2 and 9 with amounts that differ by level. The bench fails unless every window reads its known charge within 2 % (they read about 1 % low) and the worst is picked correctly both when it comes after a smaller charge and before one. The bench also fails when a run gives too few time points. The Rz and Cz formulas of the AC part are checked in the same way against an ideal 10 kOhm and 10 pF, and the tracking error's worst pick against two made-up tables.

## Figures

The array now opens its switches on a slower off edge and carries a capacitor from each tap to
cz (Charge of the one-step from the wide state). With it the worst step carries +0.23, +0.32
and +0.25 fC at typ, slow and fast (`signoff sim signoff/dipra.toml rz`, revision ffae6b0,
schematic). The rest of this section is the array before that change.

Every step pulls vtune down. At every corner the worst step is state 6 to 5 (branch 6 opening) at vdd - 0.3 V, and steps up stay under 0.25 fC.

| Corner | rz.switch_q_fc | State 6 to 5 at 0.3 V | at vdd/2 |
|---|---|---|---|
| typ | -0.98 fC | -0.66 fC | -0.53 fC |
| slow | -0.80 fC | -0.80 fC | -0.24 fC |
| fast | -1.18 fC | -0.91 fC | -0.55 fC |

These are schematic figures. The worst-step column comes from `signoff sim signoff/dipra.toml rz` at each corner, and the other two from hand runs of the same deck with each window's charge printed. The earlier array without the always-on R0 switch gave the same worst figures to within 0.001 fC. The rz bench now takes about 36 to 38 CPU-seconds a corner, against 17 to 19 before the charge runs were added. The Cp formula (`rz.cp_cpf_pf`) has no known-answer check yet.
