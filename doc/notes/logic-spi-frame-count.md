# SPI bit count unknown before the first frame

## Failure

In the first Icarus testbench run (`tests/rtl/run.sh`, cold start), the first
SPI read after reset returned 0 for the status register, which should have
read ref_lost and calibrating. Every later frame read correctly.

## Cause

The bit counter was cleared asynchronously while cs_n was high, with cs_n as
its reset. cs_n sits high from time zero in the testbench, so the clear never
saw an edge and the count stayed unknown through the first frame. Silicon
would clear it on the level, but Icarus and Verilator act only on edges, and
a bench that writes over SPI right after reset would have lost its first frame.

## Fix

The counter is now reset with the rest of the logic and restarts at the first
sclk edge of each frame, which it recognises by a toggle that the falling
edge of cs_n flips. A frame with no sclk edge at all is caught the same way
and counted as bad. The same run then passed every case, and the rising edge
of cs_n no longer clears a count that it also captures.
