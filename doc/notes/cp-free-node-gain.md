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
| fixed input stage, 101 pF, one make-before-break cell and local drivers | 0.16, 3 % | 1.24, 19 % | 0.20, 3 % | gain_f15b_typ |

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

## Attempts

1. The rebuilt pump (one fixed input stage, 101 pF reservoir, the dummy node within 3.7 ns)
   gave 3.84, 5.84 and 1.31 % at typ, slow and fast (pump bench, revision ba61097). A faster
   dummy node does not mend the gain, for the reason above.
2. One make-before-break cell with local final drivers (note on steering driver timing) cut
   the jump at the end of each pulse from +140 to +40 mV, but the sink still closed 28 ps
   before the source, and the gain at vmid fell to 19 % in the gain deck (typ, run
   gain_f15b_typ), so equal edges alone are not enough.
3. Saturated steering (note on saturated steering): the switches became the sources'
   cascodes with their on-levels on two bias lines, one timing cell drove every leg, and
   sources and sinks doubled in width. The pump bench gave 56.1 % at typ and 30.2 % at fast
   (4.72, 5.16 and 3.59 fC/ps at 0.3 V, vdd/2 and vdd - 0.3 V at typ), and 48.8 % at slow in
   an earlier form of it. It was not landed, because it broke the enable disturbance, the
   start after power-down and the net-charge rows. The gain stays short of 90 % because the
   node between a source and its saturated switches still moves by about 90 mV in every pulse,
   as the two switches hand over and as the gate charge reaches the bias lines, and because
   at vdd - 0.3 V a 20 ps lead lifts vtune about 0.14 V within the pulse, where no source and
   switch of the kit that we swept stay within 0.5 % of their current.

## Status

Not fixed. The pump keeps its triode switches. The gain deck has no known-answer test and is
not a bench; the figures of attempt 3 come from the pump bench.
