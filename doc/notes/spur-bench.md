# Spur bench

The spur bench (`benches/spur.sp`) gives the reference spur of the locked loop
in the nominal state, untrimmed, from the ripple that the pump leaves on
vtune. The bias cell, the PFD and cpf are transistors, and the oscillator and
divider are stand-ins in the phase domain, so the loop is closed but cheap.
The bench runs at every corner with ten mismatch samples, and each sample
prints `spur.ref_dbc`.

## Circuit

| Part | In the bench |
|---|---|
| bias, pfd, cpf | transistors, from the cell list (schematic netlists until cpf is drawn) |
| controls | bw1 to bw6 and hold low, en_cp high, each through 1 kOhm |
| reference | 100 MHz pulse with 50 ps edges through `sg13g2_buf_4`, 20 fF of wire |
| oscillator | a capacitor of the tune port's value on vtune, and a 1 F node that integrates Kvco (vtune - vlock), the phase beyond 3.00 GHz in oscillator cycles |
| divider | fb rises where 100 MHz times the time plus that phase over 30 passes a whole number, shifted by a set delay; a tanh edge about as steep as the reference's, through `sg13g2_buf_4`, 40 fF of wire |

The deck tells the corners apart by vdd and takes its oscillator from the
sign-off run of revision 5df0220 (schematic). The tune port is the osc
bench's `ctune_ff`. The band is the one nearest 3.00 GHz at vdd/2 in the
model bench's parameter file, as in the lock bench. The lock point is where
that band's `osc_f` row crosses 3.00 GHz, and Kvco is the slope there of the
parabola through the three table points nearest it.

| Corner | Band | vlock | Kvco | Tune port |
|---|---|---|---|---|
| typ | 7 | 0.624 V | 61.3 MHz/V | 405.4 fF |
| slow | 9 | 0.490 V | 80.7 MHz/V | 393.0 fF |
| fast | 6 | 0.629 V | 57.3 MHz/V | 430.7 fF |

## Starting in lock

Every sample starts at the lock point, with vtune and Cz at vlock, and needs
the static phase offset at which its own pump puts no net charge on the
filter in a period. The net charge of a pulse is read from Cz times the
change of the Cz node plus Cp times the change of vtune, between points 1 ns
before the reference edges around the pulse, when the pump is idle. The Cp
weight is the model bench's pump and array drains with this bench's tune port
and wire.

The first piece runs two pulses. It starts at the corner's nominal shift,
where the circuit without mismatch comes close to zero net charge, and after
each pulse moves fb by the measured charge over the up current at vlock (one
Newton step). The step after the second pulse is the one that counts,
because the first pulse after an operating point is not typical. In seed 4
at typ it put 0.11 fC more on the filter than the next pulse at the same
shift.

The second piece starts from a new operating point at the shift the first
piece found, settles for one period and is measured over the next two. It
runs again from a corrected shift until the measured periods leave less than
0.05 fC a period, at most eight times. Until runs have left charge of both
signs, the correction is a Newton step on the secant through the last two
runs, or on the up current for the first run and wherever the secant is
below half or above four times the up current. Seed 7 needs the secant,
because its charge moves up to twice as fast with the shift as the up
current says. Once zero is bracketed, the next shift is the false position
between the latest runs on either side, kept a tenth of the bracket inside
its ends so that every run shrinks the bracket. The run that left the least
charge is the one measured. If that run left 0.1 fC a period or more, the
sample fails and prints no figure, and so does a sample whose shift leaves
the 200 ps range or a deck without the up current, the filter weights, the
aim or the mark.

The aim is half the mark because the ripple follows the charge that is left.
In seed 7 at typ the figure of the earlier search rose by 1.5 dB from a run
left at -0.10 fC a period to one left at 0.29 fC, with only the step cap
changed (note "Spur bench: run time", section "Scatter of the samples that
run again"). The earlier search ran the second piece at most three times,
with one Newton step and then one secant, and printed the figure whatever
was left.

The bench prints the net charge left a period over the measured periods
(`qnet_left_fc`) and the drift of vtune over them. A linear drift of D a
period would read D/(pi k) at harmonic k, and `drift_share_pct` gives that
as a share of the worst harmonic's amplitude.

The detector's three flops start in their reset state, with their slave
latches held by `.ic` for the operating point. With nodesets alone, as the
pump and pfdmiss benches have them, some mismatch samples came out with the
miss flop set (seed 9 at typ, seed 4 at slow). That held the pump off at the
start of the first pulse and moved its net charge by 1.0 and 3.4 fC, and the
Newton steps and the settling period then started from a wrong charge. In
seed 4 at slow vtune drifted by 0.52 mV a period over the measured periods,
against a first harmonic of 0.19 mV. Holding the flop outputs alone did not
help there, since the miss output of seed 4 at slow was high again 1 ns into
the run.

## Spur from the ripple

For each harmonic k = 1 to 5 the measure (`benches/spur_meas.ctl`) takes the
Fourier component of vtune over the whole measured periods, after its mean
over them is taken off:

A_k = (2/MT) |integral of (vtune - mean) exp(-j 2 pi k fref t) dt|

A sinusoidal ripple of amplitude A_k frequency-modulates the oscillator with
index beta_k = Kvco A_k / (k fref), and each first sideband is beta_k/2 of
the carrier when beta_k is much less than 1 (narrowband FM, where J1 is
about beta/2 and J0 about 1). The spur is 20 log10(beta_k/2) dBc, and
`ref_dbc` is the worst of the five. At the row's -42 dBc beta is 0.016, where
the approximation is good to far below 0.1 dB. Sidebands of different
harmonics that fall on the same offset are not added, which at these indices
changes nothing visible.

The known-answer tests (`tests/meas/test_spur_meas.sh`, in `make test`) run
the measure on sine ripples with known amplitudes at 100 and 200 MHz in both
orders of size, a 1 ns pulse train on the simulator's uneven steps, a signed
drift, and inputs that must fail (no tune node, a flat trace, a missing or
negative gain, a garbled rate, a window past the run, part of a period).
The same script runs the deck's own offset search, taken from the deck
between its "Second piece" label and its end, on a stand-in circuit
(`tests/cases/spur_search_circuit.sp`) whose pump puts a known charge on the
tune node each period, linear in the shift with zero at -42 ps, plus an
optional step of either sign at the zero:

| Case | Stand-in | Expected |
|---|---|---|
| linear | 0.16 fC/ps, no step, start at -44 ps | passes after 3 runs at -42.0 ps, under 0.05 fC |
| jump, both sides | step of 0.07 fC, start at -44 and -40 ps | passes after 8 runs, with the charge of the run that left the least, which in one case is not the last |
| over the mark | step of 0.11 fC, and of 0.2 fC | fails with no figure |
| falling | slope of the wrong sign | fails once the shift leaves 200 ps |
| missing or garbled input | no up current, a garbled mark, no Cz node | fails with no figure |

## Time step and tolerance

At the default reltol the pump's pulse widths depend on the largest time
step, and so does the net charge, by far more than the ripple needs. Runs by
hand at typ without mismatch (schematic, 41 ns with fb 8 ps ahead of the
reference at the source pins, widths of the first four pulses and net charge
of the first three):

| reltol | Largest step | up pulse | dn pulse | Net charge a pulse |
|---|---|---|---|---|
| 1e-3 | 250 ps | 399.2 to 400.8 ps | 386.4 to 386.6 ps | -0.31 to 0.23 fC |
| 1e-3 | 50 ps | 416.5 to 418.5 ps | 387.6 to 388.7 ps | 1.03 to 1.63 fC |
| 1e-3 | 20 ps | 393.1 to 393.4 ps | 373.0 to 373.4 ps | 0.49 to 0.51 fC |
| 1e-4 | 250 ps | 389.7 to 390.3 ps | 371.0 to 371.9 ps | 0.32 to 0.34 fC |
| 1e-4 | 100 ps | 390.1 to 390.4 ps | 371.2 to 372.0 ps | 0.31 to 0.33 fC |

The bench runs at reltol 1e-4 with a 250 ps largest step, which gives each
harmonic up to the fifth at least eight points a cycle between pulses. Where
the run time goes, and the settings tried to cut it, are in the note "Spur
bench: run time".

## Results

Schematic, `signoff sim signoff/dipra.toml spur --corner C -j 1` at revision
5faab72 with ten samples at each corner (seeds 1 to 10, runs spurfix-typ,
spurfix-slow and spurfix-fast). The table gives the figure, the first
harmonic, the drift share, the charge left a period in the measured run and
the number of second-piece runs:

| Seed | typ dBc | A1 (uV) | Drift (%) | Left (fC) | Runs | slow dBc | A1 (uV) | Drift (%) | Left (fC) | Runs | fast dBc | A1 (uV) | Drift (%) | Left (fC) | Runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | -84.8 | 188 | 1.2 | -0.028 | 1 | -79.2 | 271 | 4.6 | 0.027 | 1 | -87.8 | 142 | 3.0 | 0.005 | 1 |
| 2 | -85.2 | 179 | 1.4 | 0.002 | 2 | -80.1 | 246 | 2.2 | -0.041 | 2 | -88.3 | 135 | 2.2 | 0.007 | 1 |
| 3 | -94.7 | 60 | 1.0 | -0.002 | 2 | -101.0 | 22 | 28.7 | 0.029 | 1 | -95.1 | 62 | 0.9 | 0.002 | 2 |
| 4 | -108.7 | 12 | 48.2 | 0.039 | 2 | -87.4 | 106 | 7.3 | 0.043 | 2 | -106.0 | 17 | 12.0 | -0.004 | 2 |
| 5 | -87.6 | 136 | 7.0 | 0.045 | 1 | -83.8 | 161 | 2.5 | -0.009 | 2 | -90.7 | 102 | 2.1 | 0.001 | 1 |
| 6 | -88.3 | 126 | 5.6 | 0.029 | 1 | -86.9 | 113 | 5.8 | 0.014 | 1 | -90.4 | 105 | 1.7 | -0.010 | 2 |
| 7 | -81.2 | 284 | 21.1 | 0.016 | 6 | -76.8 | 358 | 0.0 | 0.008 | 2 | -86.0 | 176 | 2.9 | 0.013 | 2 |
| 8 | -89.2 | 114 | 3.6 | 0.015 | 2 | -88.1 | 97 | 5.2 | 0.011 | 3 | -91.6 | 91 | 8.0 | -0.047 | 2 |
| 9 | -86.7 | 151 | 0.7 | -0.015 | 2 | -82.1 | 195 | 3.4 | 0.012 | 2 | -89.1 | 123 | 5.8 | 0.038 | 1 |
| 10 | -89.9 | 105 | 1.5 | -0.007 | 2 | -86.5 | 118 | 1.3 | -0.012 | 1 | -91.7 | 90 | 6.7 | 0.049 | 1 |

Every sample met the 0.05 fC aim, and none came near the eight-run limit.
Every sample's worst harmonic is the first. The row holds at every corner
with 34.8 dB to spare, and the stretch row of -45 dBc with 31.8 dB. The worst
sample is seed 7 at every corner, -81.2, -76.8 and -86.0 dBc at typ, slow and
fast. In it vtune dips once a period during the pump pulse (to 5.9 and
6.6 mV below its mean at typ and slow), and the first five harmonics have
about the same amplitude (277 to 290 uV at typ, 358 to 411 uV at slow), so
the 1/k in beta makes the first the worst. The drift share is at most 12.0 % in
every sample but three. Seed 4 at typ (48 % of a first harmonic of 12 uV)
and seed 3 at slow (29 % of 22 uV) have so little ripple that the drift
counts, and seed 7 at typ is the subject of the next section. Counting the
drift's whole D/pi on top of the first harmonic would give -79.5 dBc in seed
7 at typ. The slow figure of seed 7 reads a drift of exactly zero, with
tune_first and tune_last equal in all printed digits, in the sign-off run and
in a hand run of the same deck alike.

The runs took 312, 270 and 249 CPU-seconds for the ten samples at typ, slow
and fast (user time of the whole `signoff sim` call, three corners side by
side at a load of about 3 to 6 on 8 cores), with 21, 17 and 15 second-piece
runs.
A repeat at revision 87c6b9c, which adds the search's input checks, gave
every one of the thirty figures to the printed digit (runs spurfix-final-typ,
-slow and -fast), in 352, 295 and 273 CPU-seconds.

## Offset search and the step cap

Seed 7 at typ was run by hand with other step caps, on the deck that
`signoff sim` writes with only `tmax`, the settling periods and, in two runs, the
measured periods changed
(schematic, revision 5faab72, or e14218d, which adds input checks only):

| Cap (ps) | Settling periods | Runs | Last shift (ps) | Left (fC) | Drift (%) | Figure (dBc) | Run |
|---|---|---|---|---|---|---|---|
| 100 | 1 | 5 | -41.94 | -0.001 | 3.0 | -82.51 | hand, t7c100 |
| 200 | 1 | 3 | -42.38 | 0.003 | 0.6 | -82.67 | hand, t7c200 |
| 250 | 1 | 6 | -40.71 | 0.016 | 21.1 | -81.18 | spurfix-typ |
| 260 | 1 | 2 | -42.48 | -0.044 | 4.2 | -82.37 | hand, t7c260 |
| 100 | 3 | 3 | -42.07 | -0.019 | 2.4 | -82.86 | hand, t7c100s3 |
| 250 | 2 | 3 | -40.74 | -0.048 | 10.1 | -81.96 | hand, t7c250s2 |
| 250 | 3 | 4 | -40.99 | -0.030 | 16.2 | -81.53 | hand, t7c250s3 |

The pair at 100 and 260 ps now agrees to 0.14 dB, where the earlier search
gave 2.3 dB between step caps of 240 and 260 ps. The 250 ps cap of the bench
is the odd one. Its charge crosses zero 1.2 to 1.8 ps later than at the other
caps (about 0.2 fC a period at the slope of seed 7), and near there it is not
monotonic in the shift: in the sign-off run -41.64 ps left -0.09 fC a period
and -41.05 ps left -0.25 fC. Over the measured periods vtune drifts by 140
to 190 uV a period although the net charge is within the aim.

To see where the drift comes from, the same deck was run with six measured
periods in place of two, printing vtune less the Cz node 1 ns before each
reference edge of the measured periods (hand runs t7c100p6 and t7c250p6):

| Cap (ps) | Last shift (ps) | vtune less Cz at the seven edges (uV) | Figure (dBc) |
|---|---|---|---|
| 100 | -41.95 | -39, 39, -23, 9, -11, 62, 108 | -82.51 |
| 250 | -40.58 | -671, -466, -199, -272, -41, 27, 10 | -81.81 |

At 100 ps the node pair moves by under 0.1 fC's worth from period to period.
At 250 ps the settling pulse leaves vtune 0.67 mV below Cz, about 0.7 fC on
Cp, which then drains through Rz (Rz times Cp is about 26 ns) with steps of
up to 0.27 mV between periods. So at this cap the charge of a single pulse
varies by a few tenths of a femtocoulomb from one period to the next, which
the 1 ps of pulse width that reltol 1e-4 holds (section "Time step and
tolerance") allows. More settling periods only shortened the drift (82 and
139 uV a period with two and three), and six measured periods brought the
figure to within 0.7 dB of the 100 ps run. The figure of seed 7 at typ
therefore still depends on the step cap by 1.2 to 1.5 dB, through the charge
of single pulses, which the search for the mean charge cannot remove.

Seed 7 at slow and fast, at one setting of one settling period and two
measured periods (hand runs s7c100, s7c260, f7c100 and f7c260, and the
sign-off runs, schematic):

| Corner | Cap (ps) | Runs | Last shift (ps) | Left (fC) | Drift (%) | Figure (dBc) | Run |
|---|---|---|---|---|---|---|---|
| slow | 100 | 8 | -49.82 | -0.076 | 2.4 | -76.89 | hand, s7c100 |
| slow | 250 | 2 | -43.58 | 0.008 | 0.0 | -76.80 | spurfix-slow |
| slow | 260 | 8 | | 0.244 | | fails | hand, s7c260 |
| fast | 100 | 6 | -31.84 | 0.018 | 2.9 | -85.95 | hand, f7c100 |
| fast | 250 | 2 | -31.43 | 0.013 | 2.9 | -85.96 | spurfix-fast |
| fast | 260 | 3 | -32.22 | 0.003 | 2.1 | -85.99 | hand, f7c260 |

At fast the three caps agree to 0.04 dB. At slow the zero of the charge moves
by 6 ps between 100 and 250 ps of cap, yet the figures agree to 0.1 dB. At
260 ps the slow sample fails, as it should: its charge jumps by about 1 fC
between -48.3 ps (-0.64 fC a period) and -47.7 ps (0.33 fC), and no shift in
between left less than 0.24 fC, so the search ends over the mark and the
sample prints no figure. The earlier search printed a figure for the same
sample at 260 ps (-75.60 dBc with 0.093 fC left, note "Spur bench: run
time"). The 100 ps run at slow reached the eight-run limit between the aim and
the mark, and its best run was the seventh, not the last. A run of the hand
deck at 250 ps (s7c250) gave the sign-off run's figure exactly.

## Not covered

Only the 3.00 GHz channel is run. By the same rule Kvco at the 3.10 GHz
lock point is 63.0, 91.1 and 65.0 MHz/V at typ, slow and fast (bands 11, 13
and 11), 3 to 13 % above the figures here, which would raise the spur by up
to 1.1 dB for the same ripple. The ripple at those lock points (vtune 0.77,
0.44 and 0.55 V) has not been run.

The figures are from schematic netlists. Once cpf is drawn, its extracted
netlist comes in through the cell list, and the deck reads the Cz node as
`xcpf.cz`, which the layout must keep as a net name.
