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
shift. One step alone also left seed 7, which starts 2.2 fC off, 0.42 fC a
period off, since its charge moved about a fifth faster with the shift than
the up current says. The second piece starts from a new operating point at the
final shift, settles for one period and is measured over the next two. Where
the measured periods still leave more than 0.1 fC a period, the piece runs
again from a shift corrected by that charge, at most three times in all, and
the third time on the secant through the first two. Seed 7 at slow needs
this: its measured periods were left 0.54 fC a period off after the first
piece, and over settled periods its charge moved about twice as fast with the
shift as the up current says, so a plain Newton step overshot to 0.35 fC the
other way. The secant brought it to 0.10 fC.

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

Schematic, `signoff sim signoff/dipra.toml spur` with ten samples at each
corner (seeds 1 to 10), with cp and cpf already without their wire estimates,
which the drawn block replaces:

| Seed | typ dBc | A1 (uV) | Drift (%) | slow dBc | A1 (uV) | Drift (%) | fast dBc | A1 (uV) | Drift (%) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | -85.2 | 179 | 5.4 | -80.5 | 234 | 2.1 | -89.0 | 124 | 4.1 |
| 2 | -82.9 | 233 | 1.9 | -78.0 | 311 | 0.9 | -85.8 | 179 | 4.3 |
| 3 | -89.5 | 109 | 1.8 | -88.6 | 92 | 11.2 | -91.3 | 95 | 2.1 |
| 4 | -95.4 | 55 | 12.5 | -96.0 | 39 | 47.8 | -95.8 | 57 | 6.5 |
| 5 | -89.3 | 111 | 10.6 | -88.3 | 96 | 3.5 | -92.4 | 84 | 4.4 |
| 6 | -98.0 | 41 | 12.1 | -95.7 | 41 | 1.1 | -96.1 | 55 | 2.1 |
| 7 | -83.8 | 211 | 6.3 | -77.9 | 316 | 2.0 | -86.5 | 165 | 7.2 |
| 8 | -85.3 | 177 | 2.5 | -81.0 | 222 | 8.1 | -88.2 | 136 | 0.7 |
| 9 | -86.6 | 153 | 8.8 | -82.8 | 179 | 1.9 | -90.1 | 109 | 3.2 |
| 10 | -86.5 | 153 | 2.6 | -83.0 | 176 | 5.4 | -89.4 | 118 | 2.0 |

Every sample's worst harmonic is the first. The row holds at every corner
with 35.9 dB to spare, and the stretch row of -45 dBc with 32.9 dB. The worst
sample of each corner is -82.9, -77.9 and -85.8 dBc at typ, slow and fast.
In the worst sample of each corner vtune dips 4.0 to 4.8 mV below its mean
once a period, during the pump pulse, and the dip's area is that of about a
quarter of a nanosecond at full depth. The first five harmonics then have
about the same amplitude (233 to 238 uV in seed 2 at typ), and the 1/k in
beta makes the first the worst. The drift share is at most 12.5 % in every
sample but seed 4 at slow, where it is 48 % of a first harmonic of only
39 uV. Counting the drift's whole D/pi on top of that harmonic would give
-92.6 dBc there. The second piece ran again in seed 7 at slow (three runs)
and seed 6 at fast (two runs).

The runs took 316, 392 and 339 CPU-seconds for the ten samples at typ, slow
and fast, on a machine shared with other runs (a load of 5 to 14 on 8 cores).

## Not covered

Only the 3.00 GHz channel is run. By the same rule Kvco at the 3.10 GHz
lock point is 63.0, 91.1 and 65.0 MHz/V at typ, slow and fast (bands 11, 13
and 11), 3 to 13 % above the figures here, which would raise the spur by up
to 1.1 dB for the same ripple. The ripple at those lock points (vtune 0.77,
0.44 and 0.55 V) has not been run.

The figures are from schematic netlists. Once cpf is drawn, its extracted
netlist comes in through the cell list, and the deck reads the Cz node as
`xcpf.cz`, which the layout must keep as a net name.
