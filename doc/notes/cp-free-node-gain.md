# Pump: charge per ps of phase offset at a free tune node

## Failure

In the wide state at a free tune node the pump delivers far less than its 6.4 fC per ps of
phase offset. We measure it with a hand deck (build/pumprun/gain_body.sp and run_gain.sh in
the run folder, not a bench): cp with rzarray and lfcaps as in cpf, vtune loaded by a
cap_cmim of the oscillator's tune port (405, 393 and 431 fF at typ, slow and fast) and 30 fF
of wire, up and dn every 10 ns through an inv_2 and an inv_4 with the PFD's reset width, one
of them leading by 20 ps. The charge of a period is the integral of the pump's output current
over periods 3 to 5, and the gain is the difference between +20 and -20 ps over 40 ps.

| Pump | 0.3 V | vmid | vdd - 0.3 V | Run |
|---|---|---|---|---|
| before this work (84 pF reservoir, switched tails) | 0.85 fC/ps, 13 % | 3.44, 54 % | 0.26, 4 % | gain_base_typ |
| fixed input stage, 84 pF | 0.80, 13 % | 2.44, 38 % | 0.20, 3 % | gain_f13a_typ |
| same, 25 pF reservoir | 0.77, 12 % | 2.41, 38 % | 0.21, 3 % | gain_res3_typ |
| same, sources at half width and length | 0.41, 6 % | 1.59, 25 % | 0.22, 3 % | gain_cd1_typ |
| same, ideal sources with the drain capacitance kept | 1.61, 25 % | 3.42, 54 % | 0.26, 4 % | gain_ideal_typ |

All rows are typ, schematic, hand runs of the gain deck. The last row replaces each leg's
source and sink by an ideal current source with a linear capacitor of the device's drain
(23 and 6 fF a unit); it is a diagnostic, not a design.

## Cause

A faster dummy node does not help. The 25 pF reservoir let the dummy node follow vtune about
three times faster and changed nothing, because the charge that a switched drain node carries
away is its capacitance times the difference between vtune when the out switch opens and the
dummy node before it closed. The dummy node can't know the first in advance, whatever its
time constant.

Three effects are at work, and the probe runs of the gain deck (probe_f13a, probe2, probe3,
typ) show them.

- The two sides do not switch together. At zero offset the sink's out switch closes about
  30 ps before the source's, and the source's opens about 40 ps after the sink's. vtune dips
  110 mV at the start of each pulse and jumps 140 mV at its end, then relaxes through Rz
  over several ns. The net charge is small, but the ripple is large.
- At the window ends that ripple takes the pump out of compliance. At vdd - 0.3 V vtune
  reaches 1.04 V within the pulse, the source of leg 6 drops from 3.15 to 2.96 mA, and its out
  switch carried the same 1.26 pC with 20 ps more on-time as without it. At 0.3 V the sinks
  do the same. Ideal sources do not help there (4 % at vdd - 0.3 V), because the out switch
  itself runs out of headroom.
- At vmid the switched drain capacitance and the sources' output conductance each take a part.
  Ideal sources raised vmid from 38 to 54 %, and shorter sources, with half the drain
  capacitance but a lower output resistance, lowered it to 25 %.

## Status

Not fixed. The first step is the driver timing (equal edges on both sides from one
make-before-break cell), which takes out most of the ripple and so the compliance loss at the
window ends. A smaller switched drain node needs the sources' drains kept away from out, for
example by a cascode, which the 0.3 V of headroom at vdd - 0.3 V leaves little room for.
