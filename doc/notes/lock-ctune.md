# Tune-port capacitance in the lock bench

## Failure

The settling run's oscillator stand-in carries the tune port as a plain
capacitor. The first lock bench took it from its own fit deck, a 0.1 V ramp
around vmid over 20 ns with the current integrated only while the ramp ran,
and read 156 fF at typ. The osc bench reads about 506 fF for the same port.
Cp in the settling run was therefore about 30 % low, which flatters the wide
state.

## Fix

The lock bench now takes the port the osc bench's way, at the preset band
(`benches/lock_ctune.cir`). vtune ramps from 0.3 V to vdd - 0.3 V between 6 ns
and 12 ns while the tank runs, a 1 mA, 100 ps current pulse starts the tank,
and the charge is counted between rising zero crossings of the tank that
bracket the ramp and 12 ns of varactor-gate relaxation after it. The value is
printed as `lock.ctune_ff`, and the same value goes into the settling run and
into the ten-period run's pump charge.

The fit deck also parks the pump reference output of the bias cell on 60 kOhm,
as the osc bench does, where it used to float.

## Check

Schematic runs at typ on the blocks as they stood at the time of this change:

| Run | Band | Tune port |
|---|---|---|
| osc bench's capacitance run, copied with the band changed | 6 | 505 fF |
| the same copy at the osc bench's own band | 8 | 506 fF |
| lock bench fit deck, new method | 6 | 505 fF |
| lock bench fit deck, new method without the start pulse | 6 | 573 fF |
| osc bench's capacitance run, copied | 5 | 580 fF |
| lock bench fit deck, new method | 5 | 580 fF |

Without the start pulse the tank is still growing when the ramp begins, and
the port reads 13 % high, so the pulse stays. Note that the port moves with the
band (580 fF in band 5 against 505 fF in band 6 at typ), so the lock bench
takes it at its own preset band rather than reusing the osc bench's band 8
figure. We did not rerun the old ramp
to find out which part of it gave 156 fF.

## Lock bench figures

`lock.ctune_ff` from the lock bench runs at each corner, against the osc
bench's `ctune_ff` (band 8) as the README gives it for the first loop:

| Corner | Preset band | lock.ctune_ff | osc.ctune_ff |
|---|---|---|---|
| typ (run before the last oscillator change) | 5 | 580 | 506 |
| typ | 6 | 513 | 506 |
| slow | 7 | 467 | 475 |
| fast | 6 | 575 | 568 |

In band 5 the port is 15 % above the band 8 figure, and the osc bench's own
method gives the same 580 fF there, so the difference is the band's and not
the method's.
