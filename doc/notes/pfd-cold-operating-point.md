# pfdmiss bench: no operating point at ss, 1.14 V, -40 C

## Cause

At the crossing ss, 1.14 V and -40 C (`make crossings`), the pfdmiss bench
stopped before its transient began. Dynamic gmin stepping, true gmin stepping
and source stepping all failed, and the transient operating point ended with
every node of the four detectors at NaN, the kit inverters that drive ref and
fb included. The bench holds four detectors, each with three kit flip-flops
in a reset loop, and it gave ngspice no starting state for them. We did not
trace which loop Newton lost its way in, because a starting state for the
flops was enough. The pump bench, which holds one detector, already set its
flops' internal nodes to the reset state, which halved the time of each of
its operating points.

The circuit itself is not at fault. With a starting state the detector starts
and passes the missing-reference case at that crossing.

## Fix

The bench now sets `.nodeset` on the three flops of each detector (net5 low,
net2 and net1 high, the reset state), as the pump bench does. A nodeset is
released once the operating point has converged, and every figure is taken
from the third reference cycle on, after the clocks have set the flops.

## Results

Schematic, `signoff sim` of the pfdmiss bench with the nodesets:

| Figure | typ | slow | fast | ss, 1.14 V, -40 C |
|---|---|---|---|---|
| `pfdmiss.miss_ok` | 1 | 1 | 1 | 1 |
| `pfdmiss.reset_ps` | 381.7 | 530.1 | 275.5 | 516.9 |
| `pfdmiss.skew_ps` | 2.8 | 3.7 | 1.5 | 7.6 |
| `pfdmiss.power_uw` | 92.3 | 81.7 | 104.4 | 81.4 |

At typ every printed figure is the same as with the deck before the change
(both decks run). The runs at typ and at the cold crossing took 47 and 46
CPU-seconds, against 58 s for the earlier deck at typ.
