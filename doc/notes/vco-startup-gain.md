# Oscillator: start-up loop gain at slow and cold is short

The plan asks for a start-up loop gain of about 3 at ss, 1.14 V and -40 C. The first cut does
not reach it. This check is unmet.

The loop gain was taken from ad hoc AC runs of the schematic, with the bias block, coil,
prescaler and output buffer around the oscillator and vtune at 0.3 V. A second copy of the
core had its pair gates held at the closed loop's DC common mode, which breaks the loop but
keeps every bias. The loop gain is 1 - G(closed)/G(open), where G is the real part of the
differential tank admittance at the frequency where the closed loop's susceptance is zero.

| Band | typ (tt, 1.2 V, 27 C) | ss, 1.14 V, -40 C |
|---|---|---|
| 0 | 2.16 | 1.15 |
| 8 | 2.33 | 1.26 |
| 15 | 2.43 | 1.34 |

Two things set it. At slow and cold the pairs need almost the whole supply, so the tail is
fully on with 0.044 V across it and the core draws only 1.1 mA before start-up (3.0 mA at
typ). The tank is also lossier than the coil alone. At typ in band 0 the open loop sees
about 15 mS differential (69 Ohm), of which the coil is about 6 mS, the prescaler and
output buffer inputs 1.4 mS and the varactor feeds 0.6 mS. Most of the rest is the bank
switches and the varactor channels.

A trial with both pairs at 0.2 um and twice the width raised the slow and cold figure to 1.76
in band 0, but it added about 1 pF to the tank and moved band 0 to 2.45 GHz, so it was not
taken. Closing the gap needs a lower-loss bank, longer pairs, and the fixed capacitor
trimmed to restore the band plan. A transient start-up check at slow and cold has not been
run.
