# Divider bench: order of the cases and time step

The divider bench runs the prescaler and swallow counter on transistors, with
the bias cell for the prescaler's tail, for one transient. It had grown to
about 6.6 CPU-minutes a corner when it gained the hop and the wrong-state
start. CPU time here goes with devices times time points, and every time
point sat at the step limit, so we shortened the run and widened the step.

## Order of the cases

The run now goes through the cases in this order:

| Time | Case |
|---|---|
| 0 to 30 ns | wrong-state start (ring in 10101110 by `.ic`), then two good periods that give `ratio30` |
| 30 ns | hop up presented at the compare edge (h0), band 10 written at h1 |
| 60 ns | hop down presented at h3, band 6 written at h4 |
| 80.5 to 81.5 ns | rst_n asserted and released, then fb's first edge (`reset_to_fb_ns`) |

Before, the reset came at 33 ns and the hops followed it, two periods later.
Those two periods cannot go, because the reset clears the band latches and the
pending flops, so the oscillator runs in band 0 until the first band write
after the reset. In a trial that presented the hop at the first compare edge
after the reset, the period before that write was 10.534 ns (30 cycles at
2.85 GHz), and the hop from band 0 to 10 gave 22.7 ps where the hop from 6 to
10 gives 8.3 ps. The hops now run on the periods that follow the wrong-state
start instead, and the reset is last. This run is 85 ns long against 107 ns.

Every check of the earlier bench is still made. N and band move at the reload
and the next compare edge, n31 is taken at the reload, and every period from
h0 to h5 is judged against 10 ns. The wrong-state figure still needs the
counter to count right by the third edge (about 30 ns), as before.

## Time step

The oscillator is a stand-in whose phase is the integral of its frequency,
so the step sets no frequency error. The step only has to place the edges of
the prescaler and counter. At typ (schematic) the three steps gave:

| Figure | 6.67 ps | 10 ps | 13.3 ps |
|---|---|---|---|
| `hop_step_ps` | 14.303 | 14.358 | 14.301 |
| `hop_up_ps` | 8.326 | 8.335 | 8.446 |
| `before_up_ps` | 2.668 | 2.665 | 2.611 |
| `before_down_ps` | 1.997 | 1.971 | 1.943 |
| `wrong_state_periods` | 0.99664 | 0.99669 | 0.99675 |
| `ratio30`, `ratio31` | 30.000, 31.000 | 30.000, 31.000 | 30.000, 31.000 |
| `power_uw` | 435.3 | 435.0 | 434.9 |
| CPU time (s) | 266 | 231 | 170 |

No period moved by more than 0.12 ps, so the bench uses 13.3 ps (25 steps a
cycle at 3 GHz). The CPU times are `signoff sim` runs on a machine shared with
other simulations, so they vary by about 10 %.

## Figures and CPU time

Schematic, `signoff sim signoff/dipra.toml divider` at each corner with the
bench as it stands:

| Figure | typ | slow | fast |
|---|---|---|---|
| `ratio30` | 29.9999 | 29.9998 | 30.0000 |
| `ratio31` | 30.9999 | 30.9999 | 30.9998 |
| `hop_step_ps` | 14.30 | 16.88 | 11.60 |
| `wrong_state_periods` | 0.997 | 1.013 | 0.983 |
| `reset_to_fb_ns` | 1.85 | 2.02 | 1.72 |
| CPU time (s) | 171 | 172 | 156 |

The earlier bench took 344 s at typ in the same way. At the four crossings
(`benches/crossings.toml`) every row held, with `hop_step_ps` from 13.09 to
17.95 (ss with low-R and low-C passives) and `wrong_state_periods` from 0.991
to 1.014, at 167 CPU-seconds a run.

## Measures and their tests

The edge finder, the wrong-state search and the period arithmetic are in
`benches/divider_meas.ctl`, which the bench includes after its transient.
`tests/meas/test_divider_meas.sh` runs the same file on decks of PWL sources
with known edges. It checks every printed figure against its known value
(periods to 0.02 ps), puts each of the four judged periods first in turn as
the worst, with both signs, and feeds a short run, a run without the hop, a
band move one period early, a counter that never counts right, a flat fb and
a missing reload. Each of those must stop the measure with an error.
