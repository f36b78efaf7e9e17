# Phase error read from sampled edges

## Failure

The first settling run at typ (behavioural oscillator with a straight 80 MHz/V
stand-in, 2.6 us) read a peak-to-peak phase error of 9.0 ps over the last 32
reference cycles, close to the 10 ps row, and the error jumped by several ps
from one cycle to the next.

## Cause

The jumps came from the measurement, not the loop. The buffered ref and fb
edges rise in about 30 ps, while the run's time step grows to 100 ps between
pump pulses. Linear interpolation between the written time points misplaced
each crossing by a few ps. The oscillator phase of the same run, read at each
reference edge, moved by only 1.5 ps over those 32 cycles.

## Fix

In the settling run the phase error is now taken where it is exact. The
reference edge comes from the reference source, a piecewise-linear pulse whose
corners are time points of the run, and the fb edge is the time at which the
oscillator phase passes a multiple of N (`lockmeas settle --fb-phase`). The
buffers in front of the PFD add the same delay on both sides and drop out of
the peak-to-peak figure. The ten-period run on transistors still reads the
real fb edges, because its oscillator has no phase node.
