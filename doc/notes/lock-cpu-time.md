# CPU time of the lock runs

The whole loop on transistors holds 1084 PSP devices at typ: 370 in the pump
and filter, 339 in the swallow counter, 176 in the PFD, 82 in the prescaler,
46 in the output buffer, 44 in the oscillator and 27 in the bias cell. With
the 3 GHz tank the time step stays near 10 ps, and one nanosecond of the
whole loop took about 9 s of one core (ten-period run, pass one, 47 ns in
7 min at typ, single-threaded ngspice, other runs sharing the machine). A
lock run from a 0.6 ns phase error through the wide state and six steps
needs about 3 us, so the whole-transistor run would take about 7.5 hours a
corner. That is far over the 30 minutes a corner that the specification
allows, so the lock bench uses the two-run form:

| Run | Devices on transistors | Simulated time | CPU time at typ |
|---|---|---|---|
| oscillator fit (nine points of the chosen band, band search included) | oscillator, coil, bias, prescaler, buffer | 30 ns each | about 3 min |
| settling run | bias, PFD, pump and filter (573 devices) | 3.0 us | 26 min |
| ten periods, two passes | every block (1084 devices) | about 180 ns | about 22 min |

The figures are from runs on this machine with other simulations sharing its
cores, so they are upper estimates. The settling run's time step is capped
at 100 ps between pump pulses. With a 500 ps cap it ran twice as fast, but
one run jumped vtune by 0.55 V at a step, so the cap stays at 100 ps.

The whole-transistor run stays a make target (`make lock-full`) that has not
been run to its end. It stands in `signoff/pending` as `lock-full`.
