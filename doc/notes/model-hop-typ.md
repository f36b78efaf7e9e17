# Hop time at typ misses 6 us in the forced residuals

All figures here are model figures. The parameter file is the one written by
the model bench at typ (`signoff sim signoff/dipra.toml model --corner typ`,
schematic netlists), and each figure comes from `build/bin/dipra_model` on
it with the nominal step times (40, 40, 6, 8, 11, 15, 22 fb cycles).
These figures predate the model's fix of the both-on interval at a rail,
after which the forced hop reads 11.86 us (`doc/notes/hop-both-on-rail.md`).

| Figure | Value | Set by |
|---|---|---|
| hop_us | 10.79 us | 3.10 to 3.00 GHz, residual forced from vdd - 0.3 V to 0.3 V |
| worst of the 4374 spread hops | 4.99 us | 3.00 to 3.10 GHz |
| hop_onestep_us | 4.20 us | 3.10 to 3.00 GHz |
| pm_min_deg | 57.08 deg | wide state, band 15 |

## Ordinary hops

The wide state acquires within 0.8 us (0.07 ppm at 0.75 us), and the steps
down to state 1 move the frequency by at most a few hundred ppm. The last
step (1 to 0) is the one that counts. The pump's net charge at zero phase
error goes from +1.7 fC a period in state 1 to -52 fC in state 0, so vtune
drops by about 44 mV a period until the loop has built the new static phase
offset of about 0.5 ns. That kick reaches 3000 ppm, and the nominal loop's
slow Cz tail takes about 3 us to bring it within 1 ppm (`doc/plots/hop_typ.png`).
The state-0 figure is far off the trend of the other states (+1.7, +4.5 and
+6.6 fC in states 1 to 3), so it is worth measuring again before the pump is
changed for it.

## Forced residuals

With the old channel locked at one window edge and the new one at the other,
the wide state clips. Its Icp times Rz is 6.4 mA times 3.26 kOhm, about 21 V,
so any pump pulse longer than about 0.1 ns puts vtune on a rail. In the
3.10 to 3.00 GHz hop vtune overshoots from 0.9 V to 0 V within 0.25 us. There
the oscillator rows are nearly flat (band 6 gains only 2 MHz from 0.15 V to
0.3 V, and the model holds the row's end value below 0.15 V), so the phase
lead built up during the slew unwinds only at the floor's 640 ppm, about
6.4 ps a period. vtune stays pinned for about 2.5 us, the schedule runs out
meanwhile, and the nominal loop finishes the job at 10.79 us.

Step times do not reach this case. These runs of the same hop
(`dipra_model hop ... --to 30 --residual down --steps ...`) were made:

| t0..t6 (fb cycles) | Hop |
|---|---|
| 40, 40, 6, 8, 11, 15, 22 (nominal) | 10.79 us |
| 100, 100, 6, 8, 11, 15, 22 | 11.24 us |
| 150, 150, 6, 8, 11, 15, 22 | 12.27 us |
| 40, 40, 12, 16, 22, 30, 44 | 10.78 us |
| 20, 20, 6, 8, 11, 15, 22 | 10.73 us |
| 25, 25, 3, 4, 6, 8, 11 | 10.76 us |

Extending the oscillator rows linearly past their grid instead of holding
their end values (a copy of the file, not a measurement) gave 9.70 us, so the
flat end of the rows is not the whole story. What is left for the design is
the wide state's clipping, the lock point's distance from the window edge
(the bands nearest each channel at vdd/2 can put it anywhere inside the
window) and the state-0 net charge. These are not step-time questions, so
the nominal times stay as chosen in `doc/notes/model-step-times.md`.
