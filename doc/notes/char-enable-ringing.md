# Model bench: pump enable time failed at slow and fast

The model bench stopped at slow and fast in its `pump_enable` run with
"measure last when(WHEN): out of interval" for state 0 after the move from
state 1. The held-tune current itself had settled, but the trapezoidal
integrator rang from one time point to the next by about 2 % (85.8 and
87.7 uA alternately at slow, with the 2 ns largest step), so the error against
the window's mean never fell under 1 % and no last crossing existed.

The deck now integrates with Gear. At slow the same window then reads
86.75 uA with under 0.1 % spread, and the run cost about the same (90 CPU-s).
