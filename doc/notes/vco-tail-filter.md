# Oscillator: tail gate filter

The tail (Xtail) and the NMOS gate shift (Xshift) should take their gate from a node (pg)
filtered from the reference diode's gate pa, by about 0.5 MOhm of rhigh (Xrfilt) into 20 pF of
cap_cmim (Xcfilt) to vdd. The corner is near 16 kHz. The capacitor goes to vdd, so the tail's
source-gate voltage holds when the supply moves faster than the filter. The pd pull-up (Xpd_pg)
moves onto pg, so pd still cuts the tail directly, and pa follows pg up through the resistor.

| Instance | Device | Value |
|---|---|---|
| Xrfilt (pa to pg) | rhigh, w=0.5u l=180u | about 0.5 MOhm |
| Xcfilt (pg to vdd) | cap_cmim, w=l=115u | 20 pF |
| Xpd_pg (pg to vdd, gate pdb) | sg13_lv_pmos, w=1u l=1u | replaces the 2 um by 0.13 um pull-up on pa |
| Xtail, Xshift | gates on pg instead of pa | unchanged sizes |
| Cw_pg | wire estimate | 20 fF |

This filter has been run on a copy of the oscillator but is not in the block. It meets every osc
and start-up row, and bandtemp passes at every corner, but with less margin than the present
oscillator, and the tune gain falls by 5 to 7 % (see the bench figures below).

## Why

The pairs' capacitance follows the tail current, by about -41 MHz/mA at typ in band 8. With the
tail gate straight on pa, the noise of the small diode Xm3 and of the Xm1/Xm2 loop reached the
tail unfiltered and became frequency noise. In the unfiltered oscillator Xm3 alone gave 0.97 of
the 1.01 nA/rtHz of tail current noise at 1 MHz (typ).

## Noise, before and after

These are estimates. The tail current noise comes from .noise at the DC point with the coil
replaced by 5 Ohm and the default sparse solver (KLU breaks .noise), sensing the tail's drain
current (schematic, runs `noise_base_*` and `noise_a9_*` in build/work/vco3). The jitter is
that noise taken through the static sensitivity of -41 MHz/mA (tt, band 8) and the nominal loop
of the plan (80 MHz/V, 25 kOhm, 25 pF, 1 pF, 100 uA), integrated from 10 kHz to 50 MHz, from
this path alone. The same sensitivity is used at every crossing.

| Crossing | Filter | 10 kHz | 100 kHz | 1 MHz | 10 MHz | Jitter estimate |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | none | 10.1 | 3.22 | 1.01 | 0.424 | 3.26 ps |
| tt, 1.2 V, 27 C | 16 kHz | 8.37 | 0.811 | 0.136 | 0.035 | 0.57 ps |
| ss, wcs, 1.14 V, -40 C | none | 7.89 | 2.47 | 0.458 | 0.119 | 1.90 ps |
| ss, wcs, 1.14 V, -40 C | 16 kHz | 6.98 | 1.90 | 0.298 | 0.027 | 1.38 ps |
| ff, bcs, 1.26 V, -40 C | none | 10.3 | 3.28 | 1.07 | 0.453 | 3.39 ps |
| ff, bcs, 1.26 V, -40 C | 16 kHz | 9.15 | 0.841 | 0.125 | 0.036 | 0.53 ps |

The noise columns are in nA/rtHz. With the filter in, the largest source at 1 MHz is Xshift's
own channel noise, which reaches the NMOS gates through the common-mode sense node and moves the
pair's current. At ss, 1.14 V and -40 C it is 0.28 of the 0.30 nA/rtHz, because the tail sits
out of saturation there and the NMOS pair sets the current. The filter does nothing for this
path. On a copy that also carried the headroom changes of the note on the tail squeezed by the
cross-coupled pairs, a corner of 32 kHz (10 pF) gave 0.74 ps at tt and 1.39 ps at ss against
0.53 and 1.31 ps with 20 pF, so we kept 20 pF.

## Release from pd

The filter holds the tail off for a while after pd falls, because pg must come down from vdd
through the filter. Ad hoc transients of the oscillator and bias block with the coil replaced by
5 Ohm, pd released at 2 us and raised again at 152 us (schematic, runs `pd_*` in
build/work/vco3):

| Crossing | Tail to 90 % | Tail to 99 % | Tail below 1 % after pd rises |
|---|---|---|---|
| tt, 1.2 V, 27 C | 46 us | 75 us | 0.32 us |
| ss, wcs, 1.14 V, -40 C | 77 us | 119 us | 0.26 us |
| ff, bcs, 1.26 V, 100 C | 25 us | 41 us | 0.34 us |

Without the filter the tail reached 90 % in 0.4 us at tt. The pump's own current needs up to
4.4 us after pd, so the oscillator now sets the wake-up time. The specification has no row for
the time from a pd release to lock, and the cold start is a model run, so we took the lower
noise over the faster wake-up.

## Leakage into pg

pg is a high-impedance node, so any leakage into it shifts the tail's bias. With 1 MOhm and the
old 2 um by 0.13 um pull-up, the tail read 3.28 mA at ff, wcs passives, 1.14 V and 100 C against
3.53 mA without the filter (ad hoc operating points, schematic). With a 1 um by 1 um pull-up pg
still sat 2.9 mV above pa there. With that pull-up and 0.5 MOhm, pg sits 1.4 mV above pa at that
crossing and within 1.2 mV elsewhere, and the tail reads 3.50 mA, 1 % under the unfiltered
oscillator. The start-up loop gain there in band 0 at 0.3 V reads 2.06, against 2.07 without the
filter (runs `lg_vco_a9_*` and `lg_vco_base_*` in build/work/vco3).

## Bench figures

The osc, start-up and bandtemp decks were run by hand on the filtered copy with each corner's kit
lines (schematic, runs `osc_vco_a9_*`, `startup_vco_a9_*` and `bt_vco_a9_*` in build/work/vco3).
The present oscillator's figures are in parentheses (runs `osc_vco_s2_*`, `startup_vco_s2_*`
and `bt_vco_s2_*` in build/work/vco2, on a copy that differs from the block only in comments).

| Figure | typ | slow | fast |
|---|---|---|---|
| osc.f_low_ghz | 2.829 (2.829) | 2.784 (2.782) | 2.861 (2.864) |
| osc.f_high_ghz | 3.212 (3.216) | 3.188 (3.189) | 3.220 (3.230) |
| osc.overlap_min_pct | 59.4 (72.7) | 49.4 (59.1) | 73.9 (91.5) |
| osc.edge_gain_min_pct | 66.7 (63.6) | 66.2 (63.8) | 65.4 (61.0) |
| Tune gain across the window (MHz/V) | 61.5 to 75.6 (66.3 to 81.9) | 64.6 to 82.3 (68.6 to 87.9) | 59.5 to 71.8 (64.4 to 79.0) |
| osc.ctune_ff | 405 (409) | 393 (399) | 431 (432) |
| osc.idd_ma (band 8) | 5.53 (5.54) | 5.02 (5.03) | 6.20 (6.20) |
| startup.amp_mv, -40 C / 100 C | 823 / 755 (822 / 757) | 795 / 749 (791 / 750) | 848 / 759 (850 / 764) |
| startup.time_ns, -40 C / 100 C | 4.16 / 4.84 (3.81 / 4.50) | 5.67 / 5.67 (5.31 / 5.66) | 3.40 / 4.06 (3.39 / 4.06) |
| bandtemp.margin_mv | 175.8 (199.4) | 21.4 (55.9) | 58.3 (129.8) |

Every osc and start-up row holds. With the filter the tune gain across the window falls under
the planned 65 MHz/V in bands 0 to 4 at typ, band 0 at slow and bands 0 to 6 and 8 at fast. The
supply current and the amplitude in band 8 are the same as before, but the tune gain across the
window falls by 5 to 7 %, and every band sits 1 to 3 MHz lower. We take it that the unfiltered
tail followed vtune a little through pa, which added to the tune gain, and that the filter stops
this, but we did not check it. The lower bands and the smaller gain shift the lock voltages of
the bandtemp check. At slow the hot end of band 8 then needs 819 mV against the 840 mV that the
window allows.

Two further copies did not bring bandtemp back. With rhigh's share of the reference's resistor
at 47.7 % instead of 50 % the drift of the tail current from cold to hot fell by 1 % at every
corner, but slow read 18.3 mV, because the cold end moved as well. With the fixed capacitor
0.3 % smaller, which lifts every band by about 1.5 MHz, slow read 37.1 mV, now limited at the
low end of the window (runs `bt_vco_a13_slow` and `bt_vco_a14_slow`). A trim of the band plan
alone can't reach the present 55.9 mV at slow.
