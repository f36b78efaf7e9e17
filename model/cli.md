# Loop model command line

`build/bin/dipra_model` is built by `make all` (model/rules.mk). Every
subcommand exits with status 0 when it ran and printed all its figures, and
with a non-zero status and a message on standard error when an argument or
input is missing or garbled. Figures are printed as `name = value`, one a
line, and lines starting with `#` say which case set a worst.

## figures

```
build/bin/dipra_model figures PARAMS [--steps T0,..,T6]
```

Prints `hop_us`, `hop_onestep_us` and `pm_min_deg`. It takes under a
CPU-minute (about 10 s on the typ file of the model bench). `--steps` takes
another nominal schedule in place of the logic's reset values, which is how
candidate schedules are compared.

| Figure | What it is |
|---|---|
| `hop_us` | worst hop with the stepped schedule, 3.0 to 3.1 GHz and back, from the end of the channel write to the end of the last reference period whose mean frequency is more than 1 ppm off the new channel, over each of t0..t6 at -15 %, 0 and +15 % of its nominal value (2187 schedules each way) and the forced tune-voltage residuals (both ways, both directions) with the nominal step times |
| `hop_onestep_us` | worst hop with the one-step schedule (wide straight to nominal) over the same 4378 cases |
| `pm_min_deg` | least phase margin of the sampled loop over the seven pump states and sixteen bands |

Both hop figures walk one list of cases. The one-step schedule has a single
time, the wide state's, which is t0 + t1 of the stepped schedule, so in each
case it takes t0 and t1 with that case's spread and leaves the wide state
when the stepped schedule of the same case starts stepping. The spread of t2
to t6 does not reach it, so it repeats the same hop for many cases, and each
distinct hop is run once. The forced residuals run both schedules at nominal
times. `#` lines give the worst spread hop and the worst forced hop of each
schedule and the case that set each figure.

The hops run the Verilated logic. For each direction and forced residual it
starts once from rst_n. The two band codes (the bands nearest each channel
at vdd/2, as the search picks them), cal_done and the reset step times are
written over SPI while the search holds vtune, and a write of the channel
register starts the loop on the old channel. Once the loop sits within
0.1 ppm for 0.5 us, its state and the logic's (saved through Verilator) are
kept. Every hop then starts from a copy of that state, writes the step times
that differ from the reset values and the schedule mode over SPI, and writes
the channel register. The hop's record window covers the whole schedule and
2 us more, and grows 1 us at a time until its last 0.5 us sits within
0.1 ppm, so a late step or glitch is never cut off. A hop that does not
settle within 30 us of its write fails the command. The forced residuals
move the two bands' rows so that the old channel locks at one window edge
and the new one at the other. A `#` line also counts hops in which bw moved
while the pump conducted (a phase error reaching past fb's falling edge) and
hops in which the logic moved a pin off its edge.

## step

```
build/bin/dipra_model step PARAMS --band B --n-from 30 --n-to 31 --vtune V --trace FILE
```

The loop starts locked at N-from with vtune at V in band B and is held in the
wide state (S = 6, no stepping). At t = 0, a compare edge, N-to is
presented to the divider, which takes it at the next reload (band
unchanged), so the period from 10 ns to 20 ns is the first with N-to cycles.
The run lasts 3 us. Note that the oscillator starts at the band's own
frequency at V, which need not be N-from times fref. This is how the agree
case puts the old lock point at one window edge and the new band's at the
other. FILE gets one line a reference period, `t_s f_hz`, with t the end of
the period and f the mean oscillator frequency over it. The command prints
`settle_us` (the last time the error exceeds 100 ppm of the new target,
N-to times fref) and `peak_ppm` (the largest error, as a magnitude in ppm of the
target, after the first period whose mean crosses the target).

## stepfig

```
build/bin/dipra_model stepfig TRACE --target HZ
```

Reads a trace in the same `t_s f_hz` form (from `step` or from a transistor
run) and prints the same two figures, so one measurement serves both sides.
Blank lines and `#` comments are skipped. A line that does not parse, times
that do not rise, or fewer than two lines fail the command.

## Other subcommands

Two more subcommands serve the docs and our own checks. Neither is read by a
bench.

```
build/bin/dipra_model margin PARAMS
build/bin/dipra_model hop PARAMS [--schedule stepped|onestep] [--to 30|31] [--steps T0,..,T6] [--trace FILE]
```

`margin` prints every state, band and lock point with its crossover and
margin as `#` lines, then `pm_min_deg`. `hop` runs one hop with the nominal
step times (or the seven given in fb cycles) and prints `hop_us`. Its trace
has one line a reference period: time from the channel write in us, error in
ppm, vtune, pump state and oscillator band. `doc/plots/hop.sh` draws
`doc/plots/hop_typ.png` from two such traces.

## rule

```
build/bin/dipra_model rule PARAMS [--hold CYCLES]
```

Finds step times by the rule of "Fast-Switching Adaptive Bandwidth Frequency
Synthesizer using a Loop Filter with Switched Zero-Resistor Array" (section
III): each state is left at the first zero crossing of vtune's deviation from
its final value after the move into it. It runs six cases, the two ordinary
hops and the four forced residuals of `figures`, and in each case finds the
states in turn from 6 down to 1. Each hop holds the state under test for
`--hold` fb cycles (1000 unless given), after the times already found. The
deviation is the mean of vtune over each reference period less the mean of
the state's last 20 periods, which must have settled to a thousandth of the
largest deviation, and the crossing is read between period centres, in fb
cycles from the move. A crossing among those last 20 periods does not count.
The wide state's time is split evenly into t0 and t1.

Each case prints its crossings and its step times as `#` lines, and then
`rule_steps` (the longest time of each state over the two ordinary hops) and
`rule_steps_forced` (over all six cases), each as seven comma-separated fb
cycle counts that `figures --steps` takes. A state that does not cross before
it settles fails the command.

## sharefit, enablefit and gainfit

```
build/bin/dipra_model sharefit Q1 Q2 Q3 Q4 --delay T --step V --period T [--rest Q] [--floor Q]
build/bin/dipra_model enablefit Q1 ... Qn --period T
build/bin/dipra_model gainfit Q1 ... Q21 --offsets D6,D5,D4,D3,D2,D1,D0
```

These read the model and agree benches' per-period charges. `sharefit`
takes the charges into a held tune node of the two periods after a step of
vtune by -V on fb's falling edge and of the two after a step by +2V two
periods later, less the charge of a period at rest (`--rest`, 0 unless
given), and prints `share_below`, `share_above` and `dummy_tau` (the
`pump_share` and `dummy_tau` of `model/params.md`), `dummy_tau_up` from the
second step as a check, and `share_none`. The out switches are taken to
close `--delay` after each compare edge, half a period after the step. When
all four charges, less the rest, are smaller than `--floor`, no sharing
remains: the figures are 0 and `share_none` is 1. Otherwise it fails unless
the first pair is positive and falling and the second negative and rising
towards zero.

`enablefit` takes the charges into a held tune node of the compare edges
after a bw move on fb's falling edge and prints `enable`, the time from the
move to the first compare edge whose charge is within 1 % of the last one.
It fails when none is.

`gainfit` takes the 21 charges of the free-node run (`benches/char/pump_free.cir`),
three a state from state 6 down to 0: a period at zero offset, one with up
early by the state's offset and one with dn early by it. It prints
`gain S G`, the charge per second of offset that state S delivers,
(Q(up early) - Q(dn early)) / (2 D), and `rest S Q`, the charge of the
period at zero offset, for S = 0..6. It fails unless there are 21 charges and
seven positive offsets and every state's gain is positive.
