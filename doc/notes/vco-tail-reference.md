# Oscillator: tail reference

The tail no longer mirrors the bias block's ivco. It mirrors a local reference that holds the
gate-source voltage of Xm1 (20 um at 1 um) across 6.6 kOhm, half rhigh and half rppd, in the
usual threshold-referenced loop of Xm1 to Xm4. The tail is 107 times the 50 uA reference
diode Xm3. ivco still feeds its load diode Xref, and a 0.5 um by 1 um device leaks a little
of it into the loop so that the loop can't rest at zero current. The NMOS gate shift
(Xshift) also comes from the local reference now, and drops across rppd sense resistors.

## Why

ivco is (vdd/2)/R with R of rhigh, whose resistance falls about 27 % from -40 C to 100 C.
The pairs' capacitance follows the tail current, and this moved every band by about 60 MHz
over temperature (see `doc/notes/bandtemp-drift.md`). With an ideal, fixed 100 uA at ivco
the same oscillator moved by only 6 MHz. The reference's Vgs falls with temperature about as
fast as the half-rhigh resistor does, so the tail current stays nearly flat, and it does not
follow the supply.

## Start-up

The reference's current is lowest where the threshold is low and the resistors are high, so
the worst start-up crossing moved from ss, 1.14 V, -40 C to ff with wcs passives at 1.14 V and
100 C, where mobility is also lowest. The table gives ad hoc runs of the start-up deck at that
crossing (schematic, build/work/vco). The old core's envelope grew 1.81 e-folds per ns there
with a loop gain of 2.31 from the AC method of the start-up note.

| Version | Tail | Supply current (mA) | Growth (1/ns) | Time to 90 % (ns) |
|---|---|---|---|---|
| old core | 45 units of ivco | 4.35 | 1.81 | 5.54 |
| reference with 30 % rhigh | 90 units | 2.98 | 0.96 | 10.5 |
| reference with 50 % rhigh | 100 units | 3.68 | 1.53 | 6.75 |
| same, larger varactor (64 / 52 um) | 100 units | 3.68 | 1.40 | 7.38 |
| final, upper feeds 3 kOhm | 107 units | 3.98 | 1.78 | 6.05 |

The growth rate is (loop gain - 1) times the tank's own decay rate. By that scaling the final
core would sit near the old core's 2.3 at this crossing, but the AC method of the start-up
note gives 2.06 in band 0 at 0.3 V (see `doc/notes/vco-startup-gain.md`). The other crossings run ad hoc on the final core are listed with
the start-up bench's figures in `doc/notes/vco-startup-bench.md`.

## Attempts on the drift

Frequency of band 5 at mid window, typ, from ad hoc transients (schematic). Cold is -40 C at
1.26 V and hot is 100 C at 1.14 V, the bandtemp bench's two ends.

| Version | Cold (MHz) | Hot (MHz) | Temperature alone at 1.26 V | Supply alone at -40 C |
|---|---|---|---|---|
| old core, tail on ivco | 2988.1 | 2958.4 | -59.5 | +26.4 |
| half ivco, half reference on rppd | 2973.8 | 2969.7 | -22.5 | +17.4 |
| reference on 30 % rhigh | 2945.6 | 2955.8 | -0.5 | +13.4 |
| same, Xshift on the reference, rhigh sense resistors | 2939.4 | 2959.8 | | |
| same, rppd sense resistors | 2945.0 | 2952.4 | +0.8 | |
| final core, one step before its last | 2947.5 | 2944.1 | -12.7 | +11.0 |

With Xshift on the reference but rhigh sense resistors the shift itself fell with rhigh, and
the NMOS pair lost 46 fF from cold to hot, so the sense resistors became rppd.

## Power

The oscillator draws 5.54 mA at typ (6.6 mW), 5.03 mA at slow and 6.20 mA at fast in band 8
(osc deck run by hand on a copy that differs from the block only in comments, runs `osc_vco_s2_*`
in build/work/vco2), against the 5 mW planned. The reference takes about 0.1 mA, the gate ladder
0.19 mA and the follower about 0.1 mA at mid window. The 100 uA that the bias block sends into
Xref now only sets the start leak through Xstart. Feeding it from one 10 uA unit, with Xstart
resized, has not been tried. The rest of the current is the larger tail that the crossing at
ff, wcs, 1.14 V and 100 C needs.

## Noise and headroom

The tail gate still hangs straight on pa, so the reference's noise reaches the tail unfiltered.
A filter for it is described in the note on the tail gate filter. At ss, 1.14 V and -40 C the
tail and Xm4 run out of headroom (see the note on the tail squeezed by the cross-coupled pairs).
