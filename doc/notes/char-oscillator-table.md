# Oscillator table of the model bench

The model needs f(band, vtune) for all 16 bands from 0 V to vdd, because a
hop that starts at one window edge drives vtune to a rail (see
`doc/notes/hop-residual.md`). Transient points cost about 0.65 s of CPU time
a simulated nanosecond, so the bench measures the tune curve of four bands in
transient and takes the steps between bands from a small-signal run.

## How the table is built

| Run | Reading |
|---|---|
| `osc_ac` | small-signal resonance f_ac(b) of each band at vdd/2 |
| `osc_edge` | tune curves of bands 0 and 15 |
| `osc_bandN` | tune curves of the bands nearest 3.00 and 3.10 GHz at vdd/2 |

A tune curve is read on nine levels: 0, 0.15 and 0.3 V, vdd/2 and 0.15 V
either side of it, vdd - 0.3, vdd - 0.15 and vdd. The levels go up in that
order, 4 ns apart (the first also holds the 8 ns start-up), and each is read
over three periods at the end of its 4 ns.

We write 1/f^2 = 1/f_ac(b)^2 + d(b, v). The large-signal term d is known at
the four measured bands and is taken linear in 1/f_ac^2 between the two
measured bands on either side of a band, so a measured row is the curve as it
was measured, and the tune term changes with the band as the tank swing does.
`benches/char/osc_table.awk` does this, and `tests/meas/test_osc_table.sh`
checks it on an ideal tank whose tune capacitance grows with the band (every
row exact within 1e-6), on a measured row that does not follow the others,
and on missing or garbled input.

The small-signal run alone gives curves of the wrong shape. The varactor's
capacitance is read at one bias point, while under the tank swing its C-V
curve is averaged, so the small-signal run is used only for the steps
between bands at vdd/2.

The tune-port capacitance is the charge that the tune source delivers over
the steps from 0.3 V to vdd - 0.3 V in the 3.10 GHz band, to the end of the
vdd - 0.3 V level, divided by vdd - 0.6 V. At typ it read 493 fF against 515
fF from the 12 ns ramp that the bench used before, because the last step has
4 ns rather than 12 ns to relax.

## Error

The curves step up through the levels, and the varactor gates follow a step
through their 1.5 kOhm feeds with a time constant of about 4 ns. So every
level reads a little of the level before. In band 0 at typ, vdd/2 read
2.8660 GHz coming up from 0.45 V and 2.8677 GHz coming down from vdd
(schematic, model bench, this revision), about 20 mV of vtune at that slope.

The one-band table that the bench used before took the tune term of one band
for all bands. Its Kvco was 9 % low in band 0 and 8 % high in band 15 against
transient runs at typ, and it held the end values of 0.15 V and vdd - 0.15 V
beyond them. Both are gone with the measured curves.

## band_settle

The frequency jumps within about a nanosecond of a band change and then
creeps by about 1 MHz per 100 MHz of jump for tens of ns. The model takes one
time constant, so the bench gives the one with the same phase: the area
between the frequency and its final value over the 30 ns after the change,
divided by the jump. At typ that is 1.33 ns for band 0 to 15. The creep itself
is slower than that, and the model does not show it.
