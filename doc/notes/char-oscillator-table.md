# Oscillator table of the model bench

The model needs f(band, vtune) for all 16 bands. Transient points cost about
0.6 s of CPU time per simulated ns (the osc bench takes about 7 minutes for 16
bands at three levels), so the model bench measures one band in transient and
takes the steps between bands from a small-signal run.

## What was tried first

We first read the whole table from the small-signal resonance: an .ac probe
current across the tank at the balanced operating point, 16 bands by 13 tune
levels in one ngspice run. The pairs give a net negative conductance there,
but the imaginary part of the tank impedance still crosses zero at the
resonance. That run took 324 s at typ, and its tune curves are wrong in shape.
The small-signal varactor capacitance is read at one bias point, so band 0
moved by only 6 MHz from 0.1 V to 0.6 V and then by 42 MHz from 0.6 V to 0.9 V
(schematic, typ, ad hoc run). Under the tank swing the varactor's C-V curve is
averaged and the real curve is smooth. No correction by a few transient points
can fix that shape, so the small-signal run is now used only at vdd/2.

## How the table is built

Three runs at each corner give:

| Run | Reading |
|---|---|
| `osc_ac` | small-signal resonance f_ac(b) of each band at vdd/2 |
| `osc_bands` | band 0 at vdd/2 in transient, then band 15 after a band change, 30 ns later |
| `osc_tune` | seven tune levels in transient of the band nearest 3.10 GHz |

We write 1/f^2 = 1/f_ac(b)^2 + d(b) + g(v). The large-signal offset d is known
at bands 0 and 15 and at the measured band, and is taken piecewise linear in
1/f_ac^2 between them. At typ it was about twice as large at band 0 as at band
15, which is why one offset for all bands does not serve. The tune term g(v)
is the measured band's 1/f^2 less its value at vdd/2, used for every band. The
measured band's own row is therefore exact, and the 3.10 GHz band of the hop
and the agree run is that band.

The bands run first gave band 15 about 13 MHz low. It was read 6.6 ns after
the band change, and after a band change the frequency keeps creeping for tens
of ns while the varactor gates relax. The run now waits 30 ns, which leaves
under 1 MHz. The band nearest 3.10 GHz is chosen with the offsets of bands 0
and 15 alone, before the tune run.

## Error

Ad hoc transient runs of the same tune deck at bands 0, 6 and 15 were compared
with the table of the model bench at typ (schematic, same netlists):

| Band | Worst error of the table | Kvco of the table, 0.3 V to vdd - 0.3 V | Kvco in transient |
|---|---|---|---|
| 0 | -2.5 MHz at 0.15 V | 54.3 MHz/V | 59.8 MHz/V |
| 6 | -2.8 MHz at 0.15 V | 61.9 MHz/V | 64.5 MHz/V |
| 9 (measured band) | 0 | 66.2 MHz/V | 66.2 MHz/V |
| 15 | -2.0 MHz at vdd - 0.15 V | 76.9 MHz/V | 71.3 MHz/V |

So the table holds every frequency within 3 MHz (0.1 %) at typ, but its Kvco
spreads too widely across the bands, 9 % low at band 0 and 8 % high at band
15. Taking the tune term as a capacitance common to every band is the cause,
because the tank swing and so the varactor's averaged C-V curve change with
the band. The phase margin, whose worst case is the top band in the wide
state, is therefore read with a Kvco that is too high there. A second tune run
at another band would bound this at about 35 s of CPU time more per corner.
The three check runs gave the tune port as 511, 513 and 517 fF, against 515 fF
in the bench's own run in band 9.

## band_settle

The frequency jumps within about a nanosecond of a band change and then
creeps by about 1 MHz per 100 MHz of jump for tens of ns. The model takes one
time constant, so the bench gives the one with the same phase: the area
between the frequency and its final value over the 30 ns after the change,
divided by the jump. At typ that is 1.3 ns for band 0 to 15. The creep itself
is slower than that, and the model does not show it.
