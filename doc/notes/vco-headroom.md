# Oscillator: tail squeezed by the cross-coupled pairs

The first core used pairs of 48 um (NMOS) and 96 um (PMOS) at 0.13 um. At typ the two gate
drives took almost the whole supply, leaving 0.085 V across the tail, so the tail sat deep in
triode, the core drew 1.6 mA before start-up and the envelope grew only e-fold every 4 ns
(about 20 ns to full swing). These are schematic figures from an ad hoc transient of the
oscillator and coil with an ideal 100 uA reference and 60 fF stand-in loads per side.

The pairs were widened to 150 um and 300 um so that each carries its share of the tail current
at about 0.5 V of gate drive, and the tail became 350 um at 0.3 um (35 units of the reference
diode). In the same kind of run the tail then keeps 0.35 V, the core draws 3.4 mA and the
oscillator reaches full swing within 2 ns. The check at ss, 1.14 V and -40 C, where
Vtn + |Vtp| comes closest to the supply, is the one that matters for this margin.

That check later showed only 0.044 V across the tail. The NMOS gates are now AC-coupled and
biased above the tank's common mode, which gives the tail 0.16 V there (see the start-up note).

## Tail and reference at ss, 1.14 V and -40 C

With its own tail reference the oscillator runs short of headroom again at this crossing. The
reference's current is highest there, and the smaller NMOS gate shift (30 kOhm) raised the
tank's common mode. Ad hoc operating points with the core not yet oscillating (schematic, runs
in build/work/vco3) give:

| Crossing | Tail Vsd / Vdsat (V) | Xm4 Vsd / Vdsat (V) | Xm1 / Xm3 current (uA) |
|---|---|---|---|
| tt, 1.2 V, 27 C | 0.306 / 0.270 | 0.407 / 0.271 | 59.1 / 50.7 |
| ss, bcs, 1.14 V, -40 C | 0.108 / 0.254 | 0.061 / 0.254 | 27.8 / 60.6 |
| ss, wcs, 1.14 V, -40 C | 0.115 / 0.225 | 0.166 / 0.226 | 42.9 / 45.3 |

Xm4 is in triode at ss with bcs passives, so it no longer mirrors Xm3, and the reference's current
then follows the supply. In band 8 at mid window with the tank oscillating (same crossing, ad hoc
transient) the tail current goes from 5.18 mA at 1.14 V to 6.38 mA at 1.26 V (+23 %) and the
frequency from 3151.8 to 3089.4 MHz.

We tried two fixes on a copy that also carried the tail gate filter, and neither is in the
oscillator. With the filter alone the bandtemp margin at typ is 175.8 mV.

| Attempt | Change | Result |
|---|---|---|
| 1 | Xtail and Xm3 twice as wide at the same ratio, Xm4 10 um, Xm2 40 um, Xshift 2 um | Xm4 keeps 0.199 V against 0.205 V. The tail keeps only 0.101 V against 0.204 V, since the pairs set its drain. Oscillating at ss, bcs, -40 C: +12 % tail current and -42 MHz from 1.14 V to 1.26 V. bandtemp at typ 48.6 mV |
| 2 | attempt 1 with the fixed capacitor trimmed to 1.21 pF to put the bands back | bandtemp at typ 31.4 mV |

The bandtemp margin falls because the headroom changes the reference's drift. With the reference
no longer squeezed at 1.14 V, the tail's DC current from -40 C at 1.26 V to 100 C at 1.14 V
rises by 4.8 % at typ instead of 1.9 % (4.5 % more at ss, 2.2 % more at ff), and by the scaling
in the note on band drift over temperature that moves the band by about 6 MHz from cold to hot.
A larger Xm2 alone gave 3.0 % and the wider tail and diode alone 3.7 %. A fix must trim the
reference's resistor share again, or add headroom some other way, and be checked against
bandtemp at every corner. Widening the tail alone can't bring it into saturation at this
crossing, because its Vdsat falls only with the square root of its width while the pairs hold
its drain near 0.1 V below vdd.
