# Oscillator: tuning slope to both rails

The varactor is split in two sections so that the tuning slope holds from 0 V to vdd rather
than only inside the 0.3 V to vdd - 0.3 V window. A hop forces vtune to a window edge and
beyond, and a flat curve there slows the loop down (see `doc/notes/hop-residual.md`).

## Arrangement

| Section | Devices | Source and drain | Gates |
|---|---|---|---|
| lower | 64 um at 0.5 um a side, behind 2.4 pF | vtune | gbl, about 0.76 V at typ |
| upper | 52 um at 0.5 um a side, behind 1.35 pF | vsf, a source follower of vtune | gbu, about 0.87 V at typ |

The lower section's C-V step sits near 0.35 V of vtune and covers the low half of the range.
The upper section's step has to sit near 0.9 V, which with its source and drain on vtune
would need gates near 1.3 V, above the supply. The follower (20 um at 0.5 um into 2.6 kOhm of
rppd) moves the section's source and drain down by its own Vgs instead, so the step lands
high in the range with gates below vdd. Two more things come with it. The follower's Vgs and
the section's threshold fall together with temperature and move together with process, so
the upper step stays in place. And the section's channel charge comes from the follower, so
the tune port sees only the follower's gate.

The common mode at twice the carrier reaches vsf through the section. A 0.34 pF capacitor
holds vsf there, and with the follower's 2 mS it settles in about 0.2 ns after a tune step. A
first try with 10 kOhm and 1.35 pF settled in about 3 ns, too slow for the osc bench's
windows.

The gate ladder is described in `doc/notes/vco-varactor-bias.md`.

## How it was sized

We measured the tune curve of the old single varactor at nine levels from 0 V to vdd in one
transient (typ, band 8, schematic, ad hoc run in build/work/vco). Its slope was 14.7 MHz/V
from 0 V to 0.3 V, 65.5 MHz/V across the window and 7.3 MHz/V from 0.9 V to 1.2 V. Adding
shifted copies of that measured curve gave a first estimate: two sections about 0.5 V apart
keep the edges near half the mid-window slope with about 1.4 times the varactor.

The runs below are ad hoc transients of the same kind (schematic, nine levels). The edge
figures are the slope from 0 V to 0.3 V and from vdd - 0.3 V to vdd as a share of the
slope across the window, and the worst case named is the worst of the bands and corners run.

| Attempt | Sections (lower / upper) | Result |
|---|---|---|
| 1 | 60 / 30 um, gates 0.69 and 0.83 of vdd | 60 % and 61 %, 71 MHz/V (typ, band 8), but vsf settled in about 3 ns |
| 2 | 66 / 33 um, gates 0.80 V and 1.01 V from the diode ladder | worst 55 % (ss, 1.14 V, 100 C, band 0, upper edge), a dip in the slope near 0.8 V |
| 3 | 54 / 42 um | 59 MHz/V across the window at ss, 1.14 V, 100 C, band 0, under the 65 planned |
| 4 | 60 / 48 um, upper gates 0.97 V | 61 % (ff, 1.26 V, -40 C, band 0, lower edge), 66 to 68 MHz/V in band 0 |
| 5 | 64 / 52 um, fixed capacitor 1.23 pF, tail 7 % up | osc bench: 59.2 % at typ, 63.3 % at slow, 42.8 % at fast (lower edge, every band) |
| 6 | lower gates 40 mV down | 77.3 % at typ, 72.5 % at slow, 63.4 % at fast (osc bench) |
| 7 | upper gates 0.09 V down, NMOS gate shift on 30 kOhm instead of 40 kOhm | osc bench figures below |

The fixed capacitor went from 1.33 pF to 1.23 pF in step 5, because the larger varactor had
moved every band down by about 50 MHz. The tail current rose in the same step for start-up
(see `doc/notes/vco-tail-reference.md`), and the larger swing at fast flattened the lower
edge. An ad hoc run at ff, 1.26 V and -40 C in band 0 gave 75 % instead of 52 % for that
edge with the lower gates 40 mV down, at the cost of about 7 % of the slope across the
window.

## Figures

The osc bench prints `osc.edge_gain_min_pct`, the least edge share over the 16 bands, from
two more tune levels (0 V and vdd) in each band's transient.

Schematic figures of the present oscillator, from the osc deck run by hand at each corner's kit
lines on a copy that differs from the block only in comments (runs `osc_vco_s2_*` in
build/work/vco2):

| Figure | typ | slow | fast |
|---|---|---|---|
| f_low_ghz | 2.829 | 2.782 | 2.864 |
| f_high_ghz | 3.216 | 3.189 | 3.230 |
| overlap_min_pct | 72.7 | 59.1 | 91.5 |
| edge_gain_min_pct | 63.6 | 63.8 | 61.0 |
| Tune gain across the window over the bands (MHz/V) | 66.3 to 81.9 | 68.6 to 87.9 | 64.4 to 79.0 |
| ctune_ff | 409 | 399 | 432 |
| amp_mv (band 8) | 850 | 807 | 894 |
| idd_ma (band 8) | 5.54 | 5.03 | 6.20 |

The tune gain across the window is below the planned 65 MHz/V only in band 0 at fast.

The slope is not flat inside the window, since the two steps overlap less in the upper half.
The loop model takes the curve from its own fit.
