# Osc bench: run time

A first version of the osc bench started a fresh transient for every band and tune level
(48 runs of 17 ns). With the prescaler and output buffer as loads each run took about 25 s,
which put the bench near 20 minutes a corner against a limit of 10.

The bench now runs one transient per band. vtune steps from 0.3 V to vdd/2 and to vdd-0.3 V
inside the run, and each level is measured over six periods, 3.5 ns after its step. The
tune-port capacitance has a run of its own with a ramp. At typ the whole bench took 7 min 49 s
in an ad hoc run and 6 min 53 s under signoff sim.

Two errors are left in the frequencies. The varactor gates relax with a time constant near
6 ns, which leaves under 1 MHz at the end of a window. Trapezoidal integration at 6 ps
steps (50 a period at the top band) reads about 2 MHz low at 2.86 GHz compared with 1.5 ps
steps. Both are small against the 20 to 29 MHz band step.

The first full run printed its figures as `osc.f_low_ghz = ...`, and signoff read none of
them, because it adds the bench name itself. The bench now prints bare names such as
`f_low_ghz`.

With the core of the start-up repair the bench took 259 s of CPU at typ, 246 s at slow and
307 s at fast under `signoff sim`.

For the tuning slope outside the window each band's transient now also holds vtune at 0 V
before the window and at vdd after it. To keep the cost down the tune levels are 4.9 ns
apart, each measured over four periods from 3 ns after its step, and the run is 27.5 ns. The
slope error of the shorter wait is about 1 MHz at a level, small against the 20 MHz or more
between levels. With the two-section varactor the bench took 346, 291 and 360 CPU-seconds at typ, slow
and fast under `signoff sim`, while other helpers' simulations shared the machine, against
259, 246 and 307 s for the three-level bench on the old core.
