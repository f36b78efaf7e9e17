# Band codes against temperature and supply

A code that the band search stores at one end of the temperature and supply range has to keep
its channel inside the tune window at the other end. The bandtemp bench (method in
`doc/notes/bandtemp-method.md`) checks this between -40 C at 1.26 V (cold) and 100 C at
1.14 V (hot). With the oscillator's tail on ivco it missed at every corner. The tail now has
its own reference (see `doc/notes/vco-tail-reference.md`), and this note gives the cause and
the figures before and after.

## Where the drift came from

We split the drift with ad hoc transients of band 5 at mid window (typ, schematic, the osc
bench's loads, runs `pr_*` in build/work/vco). A zero-volt source in each branch of the tank
gives that branch's current, and the fundamental of the current against the tank voltage
gives the capacitance the branch adds across the tank. The branches add up to the coil's
susceptance within 1e-14 S in every run, so nothing is missed. The fixed capacitor and the
bank don't move (cap_cmim has 3.6 ppm/K), and the coil is an ideal model.

Old oscillator, tail on ivco, varactor gates at 0.82 of vdd:

| | -40 C, 1.26 V | 100 C, 1.26 V | -40 C, 1.14 V | 100 C, 1.14 V |
|---|---|---|---|---|
| Frequency (MHz) | 2988.1 | 2928.6 | 3014.5 | 2958.4 |
| Supply current (mA) | 4.39 | 5.73 | 3.83 | 5.00 |
| PMOS pair (fF) | 485 | 541 | 472 | 520 |
| NMOS pair (fF) | 326 | 369 | 299 | 339 |
| Varactor (fF) | 91 | 105 | 82 | 98 |
| Prescaler and buffer (fF) | 32.5 | 32.9 | 32.4 | 32.7 |

From -40 C to 100 C at 1.26 V the tank gained 113 fF of about 2.8 pF. The pairs took 99 fF of
it and the varactor 14 fF. From 1.26 V to 1.14 V at -40 C it lost 48 fF, 40 fF of that in the
pairs. The pairs' share follows the tail current, which followed ivco: ivco is (vdd/2) over an
rhigh resistor, and rhigh falls about 27 % over the temperature range.

To check that, the same runs were made with an ideal 100 uA sink in place of the bias block's
ivco output (an experiment only, not a design):

| | -40 C, 1.26 V | 100 C, 1.26 V | -40 C, 1.14 V | 100 C, 1.14 V |
|---|---|---|---|---|
| Frequency (MHz) | 2970.1 | 2963.8 | 2978.4 | 2971.1 |
| Supply current (mA) | 4.77 | 4.83 | 4.60 | 4.69 |

Temperature alone then moved the band by -6.3 MHz and the supply alone by +8.3 MHz. Most of
what is left is the varactor (12 fF over temperature as its threshold falls, and 6.5 fF over
supply from the 0.82 vdd gate bias). The PMOS and NMOS pairs moved in opposite directions and
nearly cancelled.

## Present oscillator

Same runs on the oscillator with its own tail reference, the two-section varactor and the
diode-based gate ladder, one step before its last (the lower varactor gates were then 40 mV
higher):

| | -40 C, 1.26 V | 100 C, 1.26 V | -40 C, 1.14 V | 100 C, 1.14 V |
|---|---|---|---|---|
| Frequency (MHz) | 2947.5 | 2934.8 | 2958.5 | 2944.1 |
| Supply current (mA) | 5.61 | 5.82 | 5.31 | 5.54 |
| PMOS pair (fF) | 512 | 522 | 504 | 515 |
| NMOS pair (fF) | 374 | 382 | 363 | 373 |
| Varactor (fF) | 191 | 197 | 189 | 195 |

Cold to hot the band now moves by -3.4 MHz against -29.7 MHz before. Temperature alone moves
it by -12.7 MHz and the supply alone by +11.0 MHz, so the two ends of the bench partly cancel.
The other diagonal, -40 C at 1.14 V against 100 C at 1.26 V, still differs by 23.6 MHz
(85.9 MHz before). The bench checks only the first diagonal. What is left comes mostly from
the pairs again: the tail current still rises about 4 % over temperature, and the supply
moves the tank's common mode and the tail's drain voltage.

## Bench figures

Schematic figures from `signoff sim signoff/dipra.toml bandtemp --corner CORNER` on the
present oscillator. The window is 0.3 V to 0.84 V hot and 0.3 V to 0.96 V cold.

| Corner | Codes cold (3.00 / 3.10 GHz) | Lock points hot | Codes hot | Lock points cold | Margin |
|---|---|---|---|---|---|
| typ | 7 / 12 | 756 / 511 mV | 7 / 12 | 767 / 556 mV | 83.9 mV |
| slow | 9 / 13 | 664 / 586 mV | 9 / 13 | 584 / 533 mV | 176 mV |
| fast | 6 / 11 | 471 / 407 mV | 6 / 10 | 782 / 1111 mV | -151 mV |

With the tail on ivco the margins were -214, -107 and -182 mV. At fast the check still
misses. There the band runs faster hot than cold: band 10 read 3074 MHz at mid window cold
in the bench's run and about 3095 MHz hot by its estimate. The channel at 3.10 GHz then falls
near the middle between bands 10 and 11, the hot end picks band 10, and cold that band reaches
3.10 GHz only at 1.11 V, above the window. The split at the other corners, the
attempts on the fast corner and the margins of the other diagonal are in
`doc/notes/bandtemp-fast-corner.md`.

## What the check needs

With the nearest-band choice the residual at the choosing end can be half a band step
(about 12 MHz). The lock point at the other end then sits (12 MHz + drift)/Kvco from mid
window, which must stay under 0.27 V hot. At 65 to 78 MHz/V across the window that allows 5
to 9 MHz of drift, and the slope inside the window is uneven (about 83 MHz/V in its lower half
and 47 MHz/V in its upper half in band 8 at typ).
