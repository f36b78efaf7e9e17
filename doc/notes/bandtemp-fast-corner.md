# Band codes against temperature at the process corners

The bandtemp check misses at fast (-151.2 mV) while typ and slow pass. The oscillator's
drift from cold to hot depends on the process corner, and no trim of the tail reference can
bring it near zero at every corner. Two changes together pass the check at every corner in
runs on a copy: the NMOS gate shift at 0.15 V instead of 0.2 V (30 kOhm sense resistors), and
the upper varactor gates 0.09 V lower (0.87 V at typ), which gives the upper half of the tune
window more slope. They are not in the oscillator yet, because they also raise the tune gain
by about 13 % and lower the edge share at typ from 77 % to 64 %, and the loop's other benches
were run on the oscillator as it is.

## Drift at each corner

Each run is an ad hoc transient of one band at mid window with a zero-volt source in each
tank branch, as in `doc/notes/bandtemp-drift.md` (schematic, present oscillator, runs
`pr_vco_basep_*` in build/work/vco2). The band is the one that carries 3.10 GHz at that
corner. Cold is -40 C at 1.26 V and hot is 100 C at 1.14 V. Passives follow the process (wcs
at ss, bcs at ff).

| Corner, band | Cold (MHz) | Hot (MHz) | Drift (MHz) | PMOS pair (fF) | NMOS pair (fF) | Varactor (fF) | Amplitude cold / hot (V) |
|---|---|---|---|---|---|---|---|
| ss, band 13 | 3107.0 | 3099.7 | -7.4 | +3.8 | +4.0 | +2.1 | 0.905 / 0.820 |
| tt, band 12 | 3105.5 | 3105.6 | 0.0 | -0.4 | -4.8 | +2.4 | 0.903 / 0.796 |
| ff, band 10 | 3074.4 | 3092.1 | +17.7 | -9.4 | -24.7 | +2.3 | 0.904 / 0.764 |

The capacitance columns are the change from cold to hot. The varactor and the bank move
the same way at every corner. The pairs do not, and the NMOS pair most of all. At ff the
amplitude falls by 15 % from cold to hot, against 12 % at tt and 9 % at ss, and the tank's
common mode falls by 50 mV against 41 mV and 33 mV. We take the pairs' capacitance under
full swing, which follows the amplitude, to be why the band runs faster hot at ff.

At ff the two terms of the bench's diagonal add. Band 10 reads 3083.7 MHz at 100 C and
1.26 V (temperature alone +9.3 MHz) and 3086.7 MHz at -40 C and 1.14 V (supply alone
+12.3 MHz).

The tail current itself is nearly flat. At DC with the core not yet oscillating (ad hoc
operating points, `op_vco_base_*`) it reads 4.95 mA cold and 5.04 mA hot at tt, and 5.69 mA
cold and 5.65 mA hot at ff. The 2.6 % between the two corners accounts for about 6 MHz of the
18 MHz difference in drift. The rest comes from the pairs at a given current.

## What the check can take

The bench's margin is set by the weaker upper half of the tune window. The nearest-band
choice leaves a residual of up to half a band step (12 to 16 MHz, the step being largest at
slow). In every miss seen here, for either sign of drift, the far end had to reach up into
the upper half. In band 11 hot at typ (attempt 2 below) that half gives only 15.4 MHz over
0.27 V, against 25 MHz in the lower half. So the drift must stay within a few MHz of zero at every
corner, while the oscillator spreads it over 25 MHz from ss to ff.

## Attempts

Each margin is from `benches/bandtemp.sh` run by hand on a copy of the oscillator, with that
corner's kit lines (schematic, runs `bt_vco_*` in build/work/vco2). The same harness on the
present oscillator gives -151.2 mV at fast, as `signoff sim` does. The share is rhigh's part of
the tail reference's resistor, whose total stays at 6.6 kOhm. A lower upper gate bias (gbu)
moves the upper varactor step down and puts more slope into the upper half of the window.

| Attempt | Change | typ | slow | fast |
|---|---|---|---|---|
| present | 50 % rhigh, shift 0.2 V | 83.9 | 176 | -151.2 |
| 1 | 70 % rhigh | drift only, below | | |
| 2 | 60 % rhigh | -101.5 | | 181.8 |
| 3 | 55 % rhigh | 56.1 | | -139.0 |
| 4 | 60 % rhigh, gbu 47 mV lower | -54.3 | | 176.9 |
| 5 | 60 % rhigh, gbu 95 mV lower | -9.0 | | 169.9 |
| 6 | 58 % rhigh, gbu 95 mV lower | 1.6 | | |
| 7 | 60 % rhigh, gbu 139 mV lower | 29.8 | -76.0 | 18.6 |
| 8 | 57 % rhigh, gbu 153 mV lower | | -55.4 | 23.0 |
| 9 | 50 % rhigh, shift 0.15 V | | -21.9 | 52.6 |
| 10 | 50 % rhigh, shift 0.15 V, gbu 93 mV lower | 199.4 | 55.9 | 129.8 |

Attempt 1 was run as drift only. It took the drift to +0.8 MHz at ff but to -18.9 MHz at tt,
because more rhigh raises the tail current hot by about 9 % at both corners (4.72 to 5.21 mA
at tt at DC). Each step of the share moves every corner by about the same amount, about 2 MHz
of drift per percent of tail current, so it can't close a spread between the corners.
Attempt 7 passes at typ and fast but misses at slow, where the drift became -13.6 MHz in
band 12 and the channel sat 12 MHz above that band's mid-window point. Attempt 8 eased the
share back and still missed at slow, while fast held only through a favourable band choice.

The smaller shift of attempt 9 raises the tank's common mode by about 25 mV, and it works on
the spread itself. The same drift runs as above give:

| Corner, band | Drift with 0.2 V (MHz) | Drift with 0.15 V (MHz) | NMOS pair cold to hot, 0.15 V (fF) |
|---|---|---|---|
| ss, band 13 | -7.4 | -6.5 | +2.9 |
| tt, band 12 | 0.0 | -3.1 | -1.2 |
| ff, band 10 | +17.7 | +7.4 | -13.6 |

The spread from ss to ff falls from 25 MHz to 14 MHz. Every band also moves up by about
14 MHz, since the pairs carry less capacitance. Attempt 10 adds the lower upper tap and
passes at every corner.

## Attempt 10 on the other benches

The osc and start-up decks were run by hand on the same copy (schematic, runs `osc_vco_s2_*`
and `startup_vco_s2_*` in build/work/vco2).

Figures of attempt 10, with the present oscillator's from `signoff sim` in parentheses:

| Figure | typ | slow | fast |
|---|---|---|---|
| osc.f_low_ghz | 2.829 (2.816) | 2.782 (2.770) | 2.864 (2.850) |
| osc.f_high_ghz | 3.216 (3.194) | 3.189 (3.169) | 3.230 (3.206) |
| osc.overlap_min_pct | 72.7 (55.1) | 59.1 (43.9) | 91.5 (74.1) |
| osc.edge_gain_min_pct | 63.6 (77.3) | 63.8 (72.5) | 61.0 (63.4) |
| Tune gain across the window (MHz/V) | 66.3 to 81.9 (58.8 to 72.4) | 68.6 to 87.9 (61.8 to 78.2) | 64.4 to 79.0 (57.2 to 69.5) |
| osc.ctune_ff | 409 (420) | 399 (410) | 432 (443) |
| osc.idd_ma (band 8) | 5.54 (5.56) | 5.03 (5.07) | 6.20 (6.23) |
| startup.amp_mv, -40 C / 100 C | 822 / 757 | 791 / 750 | 850 / 764 |
| startup.time_ns, -40 C / 100 C | 3.81 / 4.50 | 5.31 / 5.66 | 3.39 / 4.06 |

Every row of the osc and start-up benches holds. The tune gain across the window rises by 11
to 13 %, which brings the lowest bands up to the planned 65 MHz/V at typ and slow, and the
edge share at typ falls to 64 %, still above its 50 % limit. The loop's model, agree and lock
benches would have to be run again on it.

The smaller shift takes some of the tail's headroom back. The loop gain (see
`doc/notes/vco-startup-gain.md`) at ss, 1.14 V and -40 C in band 0 at 0.3 V falls from 2.74 to
2.55, and at ff with wcs passives, 1.14 V and 100 C it goes from 2.06 to 2.07.

## Other diagonal

The bench checks -40 C at 1.26 V against 100 C at 1.14 V. The same script with the supplies
swapped, -40 C at 1.14 V against 100 C at 1.26 V (run by hand, `btd_vco_base_*`), gives on
the present oscillator:

| Corner | Codes cold (3.00 / 3.10 GHz) | Codes hot | Margin (mV) |
|---|---|---|---|
| typ | 7 / 11 | 8 / 12 | -233.8 |
| slow | 8 / 12 | 10 / 14 | -614.7 |
| fast | 6 / 11 | 6 / 11 | 144.0 |

Along that diagonal the temperature and supply terms add at typ and slow. Band 11 at typ
reads 3094.2 MHz cold and 3072.2 MHz hot, and band 12 at slow 3091.3 MHz and 3058.8 MHz. On
attempt 10 the same runs give -216.5 mV at typ and -280.9 mV at slow (fast was not run). The
bench does not check this diagonal.

## Temperature or supply alone

The same script with one variable held, run with `signoff sim signoff/dipra.toml bandtemp
--corner C` on copies of revision a742806 whose two conditions were changed (runs `bt_t126`,
`bt_t114`, `bt_sm40` and `bt_s100`, schematic), gives these margins in mV. Each margin is the
least over both channels, with codes chosen at either end and locked at the other.

| Move | typ | slow | fast |
|---|---|---|---|
| -40 C to 100 C at 1.26 V | 28.3 | -189.4 | 214.7 |
| -40 C to 100 C at 1.14 V | -73.0 | -179.7 | 41.6 |
| 1.26 V to 1.14 V at -40 C | -132.1 | 152.9 | -56.2 |
| 1.26 V to 1.14 V at 100 C | 61.0 | -86.4 | 29.4 |

Only the bench's own diagonal holds at every corner, because there the temperature and supply
terms partly cancel. At slow the 3.00 GHz code chosen at -40 C and 1.26 V (band 8) reaches its
channel at 100 C and 1.26 V only at 1149 mV of tune, against the window's 960 mV. At typ the
3.10 GHz code chosen at -40 C and 1.14 V (band 10) needs 1092 mV at -40 C and 1.26 V. A stored
code therefore can't follow the temperature and supply ranges, and the register map asks for a
new search after either has moved.
