# Band codes against temperature and supply

A code that the band search stores at one end of the temperature and supply range does not
keep its channel inside the tune window at the other end. The bandtemp bench (method in
`doc/notes/bandtemp-method.md`) misses at every corner. The figures below are from the
schematic, in the bench runs `signoff sim signoff/dipra.toml bandtemp --corner CORNER`.
The window is 0.3 V to 0.84 V hot (1.14 V) and 0.3 V to 0.96 V cold (1.26 V).

| Corner | Codes cold (3.00 / 3.10 GHz) | Lock points hot | Codes hot | Lock points cold | Margin |
|---|---|---|---|---|---|
| typ | 6 / 10 | 903 / 1054 mV | 7 / 11 | 208 / 301 mV | -214 mV |
| slow | 7 / 11 | 947 / 932 mV | 8 / 12 | 389 / 323 mV | -107 mV |
| fast | 6 / 10 | 766 / 1022 mV | 7 / 11 | 193 / 452 mV | -182 mV |

## Cause

At a fixed code and vtune at mid window the oscillator runs slower hot than cold, by 32 to
35 MHz at typ, 22 to 28 MHz at slow and 20 to 24 MHz at fast in the bands near the
channels (the bench's estimates from the same runs). That is about a band step (22 to
26 MHz there), while the tune gain in transient is 60 to 80 MHz/V, so half a window
(0.27 V hot) covers only 16 to 22 MHz. A code chosen cold sits within half a band step of
its channel, so hot it lies the drift plus or minus that half step below the channel (20 to
47 MHz at typ) and must find it in the upper half of the window. A code chosen hot must
find the same in the lower half cold.

Ad hoc transients of band 5 at mid window, typ, split the drift into its two causes. They
ran on the oscillator just before its fixed capacitor went from 20.6 um to 21 um. That
change moved the bands by a few MHz, and the bench's drift estimate for band 5 at typ went
from 28 MHz before it (with its first window then at 5 ns) to 30 MHz after it.

| Temperature | 1.26 V | 1.14 V |
|---|---|---|
| -40 C | 3013.0 MHz | 3040.3 MHz |
| 100 C | 2952.6 MHz | 2983.2 MHz |

Temperature alone moves the band by about -59 MHz (-0.42 MHz/K), and the lower supply
moves it up by about 29 MHz, so the two conditions of the check differ by 30 MHz in this
band. The varactor bias is 0.82 of vdd, but the gap between it and mid window changes by
only 38 mV over the supply range, worth 3 MHz at these gains. Most of the supply term therefore comes
from elsewhere in the core. Over the same runs the differential swing went from 1.54 V to
1.64 V at 1.26 V and the supply current from 11.6 mA to 13.8 mA between -40 C and 100 C.
We have not split the temperature term further.

## What the oscillator would need

With the nearest-band choice the residual at the choosing end can be half a band step
(about 12 MHz). The lock point at the other end then sits (12 MHz + drift)/Kvco from mid
window, which must stay under 0.27 V. For example:

| Drift | Kvco needed on that half of the window |
|---|---|
| 35 MHz (typ now) | 174 MHz/V |
| 24 MHz (fast now) | 133 MHz/V |
| 7 MHz | 70 MHz/V (about the gain now) |

The planned loop allows 65 to 127 MHz/V, so raising the tune gain alone can't close the
typical corner. The drift must come down to about a fifth of today's at typ, for example
with a varactor bias that falls with temperature and tracks mid window rather than vdd,
or, if the pairs' capacitance turns out to carry the temperature term, with less of the
tank in it. A finer bank (five bits) would halve the 12 MHz residual. Any such change needs the osc bench's overlap and range rows
checked again. Until then the row stays unmet in the pending list.
