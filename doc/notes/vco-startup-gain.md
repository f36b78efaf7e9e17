# Oscillator: start-up loop gain

The first core had both cross-coupled pairs DC-coupled under a PMOS tail. Its start-up loop gain
was 1.15 at ss, 1.14 V and -40 C in band 0, against at least 2 at every crossing. At that
crossing Vtn + |Vtp| took nearly the whole supply, the tail was left with 0.044 V and the core
drew only 1.1 mA before start-up. The hot end was short as well (1.53 at ss, 1.14 V and 100 C),
because mobility falls there. In the start-up bench at ss, 1.14 V and -40 C the first core had
grown to only 14 mV of differential amplitude after 25 ns.

## Fix

The NMOS gates are now AC-coupled from the opposite tank node (4.5 pF cap_cmim) and biased
0.2 V above the tank's common mode. A 10 uA mirror unit drops that 0.2 V across the 40 kOhm
resistors that sense the common mode. The NMOS pair then sits 0.2 V lower on the tank and still
in saturation, and the tail keeps 0.16 V at ss, 1.14 V and -40 C. With the headroom back, we
raised the tail to 45 units (4.5 mA at 100 uA), widened the NMOS pair to 200 um and the PMOS
pair to 400 um, and trimmed the fixed capacitor from 1.6 pF to 1.33 pF for the band plan.

The tables below are for the core with its tail on ivco, except the first. The tail now has
its own reference, which moved the worst crossing to ff with wcs passives at 1.14 V and 100 C
(see `doc/notes/vco-tail-reference.md`).

## Present core

Loop gain of the present oscillator (own tail reference, two-section varactor, NMOS gate shift
on 30 kOhm, upper varactor gates near 0.87 V), read by the method below from ad hoc AC runs of
the schematic (runs `lg_vco_base_*` in build/work/vco3):

| Crossing | Band 0, 0.3 V | Band 0, 0.9 V | Band 8, 0.6 V | Band 15, 0.9 V |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 2.92 | 3.15 | 3.35 | 3.53 |
| ss, 1.14 V, -40 C | 2.55 | 2.74 | 2.96 | 3.19 |
| ss, 1.14 V, 100 C | 2.43 | 2.61 | 2.82 | 3.06 |
| ff with wcs passives, 1.14 V, -40 C | 2.55 | 2.78 | 2.95 | 3.13 |
| ff with wcs passives, 1.14 V, 100 C | 2.07 | 2.25 | 2.41 | 2.58 |

Every crossing holds at least 2, but the worst one, band 0 at the low end of the window at ff
with wcs passives, 1.14 V and 100 C, has only 4 % to spare. The reference's current is lowest
there, so any change that lowers the tail current hot at that crossing must be checked against
this figure. A copy with the tail gate filtered reads 2.06 there (see the note on the tail gate
filter). With the gate shift still on 40 kOhm the ss crossing at 1.14 V and -40 C read 2.74, so
the smaller shift took back some of the tail's headroom. The estimate of about 2.3 from the
envelope's growth rate was high.

The fix above describes the shift as it was then. It is now 30 kOhm, to narrow the spread of the
band drift over temperature between the corners (see the note on band codes against temperature
at the process corners). That gives 0.19 V at the DC point at typ, where Xshift carries 12.7 uA.

## How the loop gain is read

We read the loop gain from ad hoc AC runs of the schematic with the bias block, coil, prescaler
and output buffer around the oscillator (the decks were not kept in the project). A second copy
of the core has its pair gates (for the NMOS pair, the tank ends of the coupling capacitors)
held at the closed loop's DC common mode. That opens the loop and keeps every bias. A 1 A AC
current between tp and tn gives the differential admittance of both copies. The loop gain is
1 - G(closed)/G(open), where G is the real part at the frequency where the closed loop's
susceptance is zero. Process, resistor and capacitor corners go together (ss with wcs passives,
ff with bcs) unless the table says otherwise.

| Crossing | Band 0, 0.3 V | Band 0, 0.9 V | Band 8, 0.6 V | Band 15, 0.9 V |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 2.84 | 3.07 | 3.14 | 3.53 |
| tt, 1.2 V, -40 C | 2.87 | 3.12 | 3.23 | 3.56 |
| tt, 1.2 V, 100 C | 2.77 | 2.99 | 3.03 | 3.45 |
| ss, 1.14 V, -40 C | 2.30 | 2.48 | 2.75 | 2.98 |
| ss, 1.14 V, 100 C | 2.29 | 2.46 | 2.62 | 2.98 |
| ss, 1.26 V, -40 C | 2.61 | 2.83 | 2.96 | 3.32 |
| ss, 1.26 V, 100 C | 2.53 | 2.72 | 2.80 | 3.23 |
| ff, 1.14 V, -40 C | 3.29 | 3.58 | 3.66 | 3.96 |
| ff, 1.14 V, 100 C | 3.11 | 3.36 | 3.36 | 3.75 |
| ff, 1.26 V, -40 C | 3.52 | 3.84 | 3.77 | 4.19 |
| ff, 1.26 V, 100 C | 3.29 | 3.55 | 3.50 | 3.90 |
| ss with bcs passives, 1.14 V, -40 C | 2.93 | 3.19 | 3.46 | 3.67 |
| ss with bcs passives, 1.14 V, 100 C | 2.90 | 3.13 | 3.26 | 3.64 |
| ff with wcs passives, 1.14 V, -40 C | 2.41 | 2.62 | 2.74 | 3.02 |
| ff with wcs passives, 1.14 V, 100 C | 2.31 | 2.49 | 2.54 | 2.90 |

Band 0 at the low end of the window is the worst case everywhere, and 2.29 is the lowest figure
in the table. Most of the open-loop conductance at band 0 is the coil (about 6.4 of 9 mS at ss,
1.14 V and -40 C). The prescaler and output buffer inputs add 0.5 mS, the varactor feeds 0.2 mS
and the bank switches about 0.35 mS, so a better bank could not have closed the gap alone.

## What was tried

| Attempt | Loop gain, ss, 1.14 V, band 0 at 0.3 V | Result |
|---|---|---|
| First core, DC-coupled pairs under the tail | 1.15 at -40 C, 1.53 at 100 C | too low |
| No tail, PMOS gates AC-coupled and biased from the mirror diode, 17.9 units | 1.90 at -40 C, 1.94 at 100 C | too low |
| Same, 21.4 units, NMOS 200 um, larger coupling capacitors | 2.23 at -40 C, 2.27 at 100 C | 9.5 mA at typ once oscillating, since nothing limits the current at full swing |
| Tail kept, NMOS gates AC-coupled 0.2 V above the common mode, 43 units | 1.98 at -40 C, 2.00 at 100 C | too low |
| Same, 45 units, PMOS 400 um, 4.5 pF couplers, fixed capacitor trimmed | 2.30 at -40 C, 2.29 at 100 C | taken |

The 9.5 mA figure comes from an ad hoc run of the start-up bench at typ. Longer pairs (0.16 um)
gained nothing, because their extra capacitance cost as much as their lower output conductance
gave.

## Band plan at the crossings

The first trim (1.28 pF) put band 0 at 0.3 V at 3.013 GHz at ss with bcs passives, 1.14 V and
-40 C, in an ad hoc run of the start-up deck. Band 0 must start at or below 3.00 GHz for that
channel to stay reachable, and the first core was already close there (2.993 GHz). With 1.33 pF
the same run gives 2.990 GHz. At the other end, band 15 at vdd - 0.3 V reads 3.123 GHz at ff with wcs
passives, 1.14 V and 100 C (ad hoc run of the osc bench's band transient). Both crossings are
met, with 10 and 23 MHz to spare.

## Side effects

The tank's common mode now sits near 0.33 V at typ and carries a larger ripple at twice the
carrier. With the varactor gates still at 1.06 V the tune port read 582 fF against 506 fF
before (osc bench at typ, schematic), so the varactor bias divider was lowered to 0.82 of vdd.
The port then read 515 fF. The tune gain fell at the same time, from 82 to 66 MHz/V at mid
band at typ, and it follows the tail current. An ad hoc band-8 run with 35 tail units gave 77
MHz/V, so the tune gain and the start-up margin trade against each other. The oscillator also
draws more, 4.64 mA at typ in the osc bench at mid band. In an ad hoc run of the osc bench's
tune-port transient at typ the first core drew 3.53 mA and the new one 4.6 mA.

The osc bench gives these schematic figures for the present core (`signoff sim` at each
corner).

| Figure | typ | slow | fast |
|---|---|---|---|
| f_low_ghz | 2.845 | 2.795 | 2.868 |
| f_high_ghz | 3.229 | 3.203 | 3.220 |
| overlap_min_pct | 51.4 | 47.2 | 50.6 |
| Tune gain over the bands (MHz/V) | 61.0 to 72.2 | 67.7 to 81.6 | 51.8 to 61.4 |
| ctune_ff | 515 | 469 | 577 |
| amp_mv (band 8) | 786 | 731 | 871 |
| idd_ma (band 8) | 4.64 | 4.02 | 5.72 |

The tune gain is below the 65 to 127 MHz/V that the loop was planned for in the low bands at
typ and in every band at fast. The tail current follows the bias block's ivco, which reads 64 uA
at ss, 1.14 V and -40 C, 99 uA at typ and 160 uA at ff, 1.26 V and 100 C in the AC runs'
operating points. At ss, 1.14 V and -40 C the tail also sits at the edge of saturation, and the
supply current puts it near 2.3 mA against the 2.9 mA it mirrors. The tail must be sized for
that low end, so the fast corner swings harder and tunes less. A tail reference that holds gm
rather than current, or an amplitude loop, should take much of that spread out, but neither
has been tried.
