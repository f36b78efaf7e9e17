# Model bench: trap ringing in the sharing runs

## Failure

On a copy with the planted fault `cz_unit_on_tune` (one Cz unit moved onto
vtune, so 6.25 pF more on the tune node), the model bench stopped at slow
with no figure, because the drain-node sharing fit of state 3 refused its
charges (`signoff sim`, model bench, schematic, copy of revision 07d0197).
The sharing run read -25.1 fC at rest and 69.8, 70.8, -179.8 and -179.3 fC
in the four periods after the tune steps. With the rest charge taken out,
the second period after the step down carried more than the first, so the
charges did not decay and `dipra_model sharefit` failed as it should.

## Cause

The sharing runs hold vtune with a source through a zero-volt probe and
integrate the probe current. A cap_cmim is a capacitor behind 55 mOhm, and
on a node held by a source that is a time constant of a third of a
femtosecond. Under trap integration such a branch rings from one time
point to the next after every step of the held level. In a hand run of the
failing deck the probe current still swung between about +0.25 and -0.25 mA
at every time point 1.5 to 2.5 ns after the step down, and decayed by only
about 10 % a nanosecond. Against the same deck under gear, the ringing moved
the first period after the step down by -17 fC and the first after the step
up by +21 fC (state 3, slow), enough to turn the decay round. On the
unpatched filter no cap_cmim sits on vtune, and the wide state's run under
trap alternated by under 1 uA (typ).

## Fix

The sharing runs now integrate with gear (`benches/char/pump_sharing.ctl`,
which holds the option beside the charge measure). On the failing deck gear
read -25.7, 86.7, 69.3, -200.8 and -179.8 fC, which decay as the fit
expects. A trap run with a damping factor (`xmu` 0.45) read the same
charges within 0.7 fC, so what is left is the circuit and not the method. Gear
takes 4 to 13 % more time points in these runs (689 to 792 against 660 to
701 in states 0, 3 and 6 at typ).

The measure has known-answer tests (`tests/model/test_sharing_meas.sh`,
`make test-sharing-meas`). A held node with the same steps gets known
charges after each compare and a steady drift, with and without 6.25 pF
behind 55 mOhm on it, and every charge must come out within 0.3 fC. Under
trap the capacitor case reads 15 to 30 fC off and the test fails, so the
test catches a return to trap. A run that ends inside the last window and a
deck without the probe current must fail.

The fit itself is unchanged. It still refuses charges that do not decay
with the right signs, since that means the run did not measure the
sharing.

## Results

On the unpatched netlists at typ the sharing moved by at most 1.4 % with
gear (pF below and above the dummy node, model bench, schematic, revision
07d0197 with trap against b00d871 with gear, same netlists):

| State | 0 | 3 | 5 | 6 |
|---|---|---|---|---|
| trap | 0.1210, 0.1286 | 0.3890, 0.4805 | 2.034, 2.362 | 4.579, 5.071 |
| gear | 0.1219, 0.1277 | 0.3849, 0.4753 | 2.011, 2.365 | 4.581, 5.048 |

`dummy_tau` went from 15.24 to 15.35 ns, `hop_us` from 3.44 to 3.43 us, and
`hop_onestep_us` (4.53 us) and `pm_min_deg` (41.6 deg) did not move. With
gear a 0.05 ns step cap read the capacitances within 0.4 % and the time
constants within 2 % of the 0.1 ns cap (hand runs of states 0, 3 and 6 at
typ).

With gear the patched copy gives figures at every corner, and each fails
the 45 deg of the margin row (model bench, schematic, copy of revision
879b055 with the fault applied, against the same revision unpatched; the
copy of 07d0197 with only the gear change gave the same figures):

| Corner | `pm_min_deg` | `hop_us` | `hop_onestep_us` | Unpatched `pm_min_deg` |
|---|---|---|---|---|
| typ | 31.64 | 4.37 | 4.13 | 41.6 |
| slow | 31.04 | 4.61 | 4.05 | 47.75 |
| fast | 29.32 | 4.32 | 4.92 | 35.13 |

At slow on the patched copy the sharing fit gave `dummy_tau` of 27.3 ns in
the wide state but 45 to 67 ns in states 2 to 5, and the unpatched
netlists show the same at typ (34 to 38 ns in states 3 and 4 against 15 ns
in the wide state). The fit takes the charge after each step as decaying to
zero. A likely reason is that a state's own net charge at vdd/2 - 0.3 V and
vdd/2 + 0.3 V is not the one at vdd/2 that is taken out, which weighs most
where the sharing is small. This has not been checked.
