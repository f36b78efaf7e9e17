# Bandtemp bench: method and accuracy

The band search stores, for each channel, the band whose frequency at vtune = vdd/2 is
nearest the target, and a hop reuses that code without searching again. The bandtemp bench
checks that a code chosen at one end of the temperature and supply range still locks inside
the tune window (0.3 V to vdd - 0.3 V) at the other end. The two ends are -40 C at 1.26 V
(cold) and 100 C at 1.14 V (hot), each with the process and passives of the corner. The
supply moves the bands as well as the temperature. The bench sets both itself: `.temp` after the corner header, and its own
supply source.

The oscillator runs with its coil, the bias cell, the prescaler and output buffer on the
tank and the converter's clock load on the buffer, as wired on the top level. The band code
comes through kit inverters and vtune through 100 Ohm.

## Steps

1. AC at mid window in both conditions. The resonance of each of the 16 bands is the zero of
   the tank's susceptance under a differential probe current.
2. Two cold transients at mid window: the band nearest 3.00 GHz in small signal, then the
   band chosen for 3.10 GHz once the first run has given the transient offset.
3. The bands chosen cold are run hot, and the bands chosen hot are run cold. Each goes from
   mid window to the window edge towards its channel. A band already run at mid window
   gets its edge alone, and one whose estimate at mid window is within 20 MHz of the
   channel, or has no estimate yet, gets the whole window.
4. `benches/bandtemp/codes.awk` chooses the codes and finds the lock points.

Every band has a run of its own, started from its operating point. In an early version of
the bench a band switch inside a run had not settled within a window, and multi-bit
switches read up to 6 MHz low after 3.5 ns. The open switches' plates, which are pulled up
through small devices, are the likely cause (not checked). A window opens 8 ns after the start, or 3 ns
after a tune step, and counts five periods.

A band's mid-window frequency is its transient value where it was run. Otherwise it is the
small-signal value plus the transient-minus-AC offset, fitted as a straight line over the
bands that were run in that condition. The lock point is interpolated linearly between the
measured tune levels that bracket the target, and extrapolated along the last two beyond
them. When the chosen band has no tune levels of its own, it borrows the curve of the
nearest band that has, moved to its own mid-window frequency and scaled by the cube of the
frequency ratio.

| Figure | Meaning |
|---|---|
| `bandtemp.margin_mv` | least distance of a lock point inside the window, over both channels and both directions (negative when outside) |
| `bandtemp.code30_cold`, `code31_cold`, `code30_hot`, `code31_hot` | codes chosen in each condition |
| `bandtemp.vlock30_hot_mv`, `vlock31_hot_mv` | lock points, hot, of the codes chosen cold |
| `bandtemp.vlock30_cold_mv`, `vlock31_cold_mv` | lock points, cold, of the codes chosen hot |
| `bandtemp.ac_error_cold_mhz`, `ac_error_hot_mhz` | largest AC-minus-transient difference at mid window over the bands run |

## Small signal against transient

We meant to take the frequencies from AC and check them against a few transient points.
The gap between the two is too large and too uneven for that. The worst differences at
mid window, from the sign-off bench runs of `signoff sim signoff/dipra.toml bandtemp` on
the schematic, were:

| Corner | Cold | Hot |
|---|---|---|
| typ | 17 MHz | 55 MHz |
| slow | -19 MHz | 7 MHz |
| fast | 96 MHz | 129 MHz |

The small-signal tune gain was also far off. In an ad hoc run at typ, cold, in band 8
(oscillator (A) below), AC gave 71 MHz over
the window against 42 MHz in transient. The swing probably takes the large cross-coupled
pairs and the varactors through most of their capacitance curves, so the averaged
capacitance differs from the one at the balanced operating point (not checked further). AC
therefore only places the bands, and every figure rests on transient points.

## Accuracy

These checks were ad hoc runs outside CI, on the schematic. The oscillator changed while
they were made: (A) marks runs with the varactor gates at 0.88 of vdd, and (B) runs with
the gates at 0.82 of vdd and the fixed capacitor at 20.6 um. The bench runs in the tables
used the oscillator with the gates at 0.82 of vdd and the fixed capacitor at 21 um.

- Trapezoidal steps of 6 ps read an LC tank slow by about (2 pi f h)^2/12, 3 MHz at 3 GHz.
  The bench maps each frequency back through tan(pi f h)/(pi h). At typ, cold, band 8, three
  tune levels (A), the mapped 6 ps values were within 1.5 MHz of a mapped
  1.5 ps run, and mapped 3 ps and 1.5 ps runs agreed within 0.1 MHz.
- Settling. A 40 ns run at typ, cold, band 6 (B) started at 0.3 V and stepped to mid window at 20 ns. Against the values it settled
  to, it read 1.4 MHz low 5 ns after the start, 0.4 MHz low after 8 ns, and about 1 MHz low
  3 to 5 ns after the step up. A step down from mid window to 0.3 V in the bench read within
  0.1 MHz of the settled value. The first window was moved from 5 ns to 8 ns after this run.
- Estimates against direct runs, at typ with the 5 ns start (B).
  Each band chosen in one condition was also run at mid window in the same condition. The
  estimates were 0.8 to 1.8 MHz below those runs, and every choice came out the same. The
  cold choice for 3.00 GHz was close, though: band 5 sat 11.5 MHz above the channel and
  band 4 12.2 MHz below it. Runs of the two bands checked cold, started at 0.3 V, put their
  lock points 35 mV and 20 mV higher than the bench (217 and 300 mV against 183 and 280 mV).
  Their edge points read 1.7 to 2 MHz below the bench's, and the 40 ns run shows that a
  start at the edge reads 1.4 MHz low at 5 ns, so most of that gap was the check's own.

A 1 MHz error moves a lock point by about 15 mV at the measured tune gains (60 to 80 MHz/V
in transient). The choice between two bands is only uncertain when both sit within a few
MHz of being equally far from the channel.

With up to 1 MHz of settling error in a point and about 1 MHz in an estimate, we take the
lock points as good to about 30 mV. That is small against the misses found so far (see
`doc/notes/bandtemp-drift.md`).

Under `signoff sim` the bench took 92, 95 and 107 CPU-seconds (user plus system) at typ,
slow and fast, while other simulations shared the machine. On the oscillator with its own
tail reference it took 105, 87 and 75 CPU-seconds.
