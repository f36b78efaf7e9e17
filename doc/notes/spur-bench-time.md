# Spur bench: run time

The spur bench runs ten mismatch samples a corner, and each sample is its own ngspice run. At
revision 46a6562 (schematic, run spurosc-spur-old-typ) a sample took 20 to 30 CPU-seconds,
and the ten took 316, 294 and 276 CPU-seconds at typ, slow and fast (user time of the whole
`signoff sim` call, load 5 to 14 on 8 cores; runs spurosc-spur-old-typ, -slow and -fast), against
the 4 CPU-minutes a corner planned. The deck is unchanged.

## Where the time goes

An ad hoc run of seed 1 at typ, from the deck that `signoff sim` wrote, with `rusage` after
each step:

| Step | CPU (s) |
|---|---|
| netlist parsing and parameter expansion of the mismatch models | 3.0 |
| operating point, 377 iterations of dynamic gmin stepping | 2.2 |
| first period after it, 274 time points of which 64 rejected | 4.1 |
| second period, 228 time points of which 54 rejected | 3.4 |
| second piece, a new operating point and three periods | about 8 |

Device evaluation (matrix load) is 90 % of the analysis time. The 250 ps step cap sets only
about 36 of the points in a period, and the rest sit within a nanosecond of the reference edge,
where the truncation error at reltol 1e-4 sets the step. Raising itl4 from 10 to 30 left the
64 rejected points of the first period as they were, so they come from the truncation error
and not from Newton failures. A larger gmin factor (100) took more iterations for the
operating point (456), not fewer.

A sample that runs the second piece again pays for another operating point and three more
periods, about 11 CPU-seconds. Five of the ten samples did so at typ (16 runs for ten samples),
two at slow (14 runs) and four at fast (15 runs).

## KLU

KLU in place of the sparse solver took 18.8 CPU-seconds for seed 5 at typ against 19.7, in a
pair of ad hoc runs side by side at the same load, about 5 % less. It is not in the deck,
because it moved two samples by more than the old deck moves under a small change of its own
step cap. The figures, old deck against KLU on the same netlist (runs spurosc-spur-old-typ,
spurosc-spur-klu-typ, spurosc-spur-old-slow and spurosc-spur-klu-slow, schematic), with the
number of second-piece runs of each:

| Seed | typ before (dBc) | typ KLU | Runs | slow before (dBc) | slow KLU | Runs |
|---|---|---|---|---|---|---|
| 1 | -83.98 | -83.99 | 1, 1 | -78.59 | -78.59 | 1, 1 |
| 2 | -84.49 | -84.44 | 1, 1 | -79.41 | -79.41 | 1, 1 |
| 3 | -93.15 | -93.15 | 1, 1 | -101.15 | -101.15 | 1, 1 |
| 4 | -104.74 | -102.12 | 2, 2 | -86.11 | -86.11 | 1, 1 |
| 5 | -87.55 | -87.55 | 1, 1 | -82.81 | -82.84 | 1, 1 |
| 6 | -87.79 | -87.95 | 2, 2 | -86.76 | -86.69 | 3, 3 |
| 7 | -81.12 | -82.41 | 3, 3 | -76.72 | -77.83 | 3, 3 |
| 8 | -88.41 | -88.28 | 2, 2 | -87.84 | -87.87 | 1, 1 |
| 9 | -85.83 | -85.87 | 1, 1 | -81.42 | -81.42 | 1, 1 |
| 10 | -89.13 | -89.13 | 2, 2 | -85.67 | -85.52 | 1, 1 |

Every sample that settles in one run agrees to 0.15 dB, most to 0.01 dB. The whole call took
280 CPU-seconds at typ and 241 at slow with KLU, against 316 and 294 before, at loads of 11 to
14. Most of that difference is load, which scatters by 10 % or more between calls.

## Scatter of the samples that run again

To see how far seeds 4 and 7 move on their own, we ran the old deck with other step caps
(ad hoc runs old_typ4_t240 to old_slow7_t260, schematic):

| Sample | Cap (ps) | Figure (dBc) | Second pulse (fC) | Last shift (ps) | Left a period (fC) | Runs |
|---|---|---|---|---|---|---|
| seed 4, typ | 240 | -105.87 | -0.30 | 7.52 | -0.025 | 2 |
| seed 4, typ | 250 | -104.74 | -0.29 | 7.60 | -0.036 | 2 |
| seed 4, typ | 260 | -105.84 | -0.30 | 7.59 | -0.018 | 2 |
| seed 4, typ, KLU | 250 | -102.12 | -0.28 | 7.57 | -0.070 | 2 |
| seed 7, typ | 240 | -82.59 | -0.47 | -38.4 | -0.099 | 3 |
| seed 7, typ | 250 | -81.12 | -0.03 | -38.1 | 0.292 | 3 |
| seed 7, typ | 260 | -80.30 | 0.34 | -36.6 | 0.503 | 3 |
| seed 7, typ, KLU | 250 | -82.41 | -0.03 | -39.3 | -0.005 | 3 |
| seed 7, slow | 100 | -75.61 | -0.82 | -52.3 | 0.054 | 2 |
| seed 7, slow | 150 | -76.64 | -0.55 | -46.5 | -0.040 | 2 |
| seed 7, slow | 240 | -76.47 | -0.30 | -51.6 | -0.261 | 3 |
| seed 7, slow | 250 | -76.72 | -0.51 | -41.3 | 0.275 | 3 |
| seed 7, slow | 260 | -75.60 | -1.92 | -52.4 | 0.093 | 2 |
| seed 7, slow, KLU | 250 | -77.83 | -0.51 | -44.1 | -0.726 | 3 |

Seed 4 has a ripple of only 17 to 26 uV, so its figure follows the drift over the measured
periods (drift share 5 to 32 %), and KLU put it 2.3 dB above the other three. Seed 7 sits
40 to 52 ps off the reference, where the ripple grows with the offset. Its first pulse at the
nominal shift puts 3.9 fC on the filter at slow (2.9 fC at typ), the pulse after the first
Newton step moves by up to 1.6 fC with the step cap, and the search ends anywhere from -41 to
-52 ps at slow. Even the two runs that met the 0.1 fC mark there (100 and 150 ps) are 6 ps and
1.0 dB apart. So seed 7, the worst sample at both corners, carries a spread of about 2.3 dB at
typ and 1.1 dB at slow from the search, and KLU fell inside it at typ but 1.1 dB outside it at
slow.
When the third run still leaves more than 0.1 fC a period, the deck prints its figure all the
same. That happened in two of the three old runs of seed 7 at typ (up to 0.50 fC), in three
of the six at slow, KLU among them (0.73 fC, with a drift of 593 uV a period), and at fast,
where seed 7 is the worst sample too (0.25 fC, run spurosc-spur-old-fast).

No change of solver, step or schedule can therefore be checked sample by sample against one
old run while seed 7 is left this way. A search for the offset that ends within its mark in
every sample comes first, or else a sample that misses the mark has to fail.

The search now brackets zero charge and runs the second piece up to eight times, aiming at
0.05 fC a period, and a sample whose best run leaves 0.1 fC or more fails (note "Spur bench",
section "Starting in lock"). At revision 5faab72 every sample met the aim at every corner, with
21, 17 and 15 second-piece runs for the ten samples at typ, slow and fast and 312, 270 and 249
CPU-seconds (runs spurfix-typ, -slow and -fast, schematic, three corners side by side at a
load of about 3 to 6). Seed 7 at typ took six runs. Its figure at 100, 200 and 260 ps of step
cap now spans 0.3 dB, but at the bench's own 250 ps it is still 1.2 to 1.5 dB higher (same
note, section "Offset search and the step cap"), so a change that moves the time steps can
still move that one sample by about as much.

## Attempts that did not hold

One run per sample, with the measured periods following the two Newton pulses without a new
operating point and without the settling period, took 188 CPU-seconds at typ against 316 (run
spurosc-spur-new-typ). It moved the samples by -2.7 to +9.5 dB (seed 4) and the drift share rose
to as much as 166 %. The first pulse at the nominal shift can put 3 fC on the filter, and the
difference it leaves between vtune and Cz decays through Rz over several periods, which the
new operating point of the second piece clears. In seed 1 the same run, carried on to the third
pair of measured periods (drift 0.35 uV a period), read -84.22 dBc, against -83.98 dBc for the
old deck and -84.42 dBc for its first pair.

Keeping the new operating point and dropping only the settling period saves one period a run.
In the first six samples at typ (run spurosc-spur-s0-typ, with KLU as well, stopped there) the
figures moved by -0.3 to +2.3 dB and the drift share rose in four of them, from 17 % to 40 %
in seed 4, so that was not taken either.
