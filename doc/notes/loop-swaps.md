# From behavioural blocks to transistors

The loop was first closed on ideal blocks (see the behavioural loop note),
then the transistor blocks went in. They went in as three groups rather than
one block at a time, because a single settling run with the PFD, pump and
filter on transistors already takes about 20 minutes. Each group's run and
what it changed are below. All runs are at the typical corner.

| Step | On transistors | Oscillator and divider | Run | Result |
|---|---|---|---|---|
| 1 | nothing | ideal, 80 MHz/V | `benches/loop_behav.sp`, 6 us | locked within 0.5 us; model figures |
| 2 | bias, PFD, pump and filter | straight 80 MHz/V line through 3.0 GHz at vmid, 0.6 pF tune port | settling deck, 2.6 us | locked; 1.5 ps peak to peak from the phase node, 4.6 ppm, a static offset of -56 ps |
| 3 | bias, PFD, pump and filter | fitted to the transistor oscillator (band 6, nine points) | lock bench settling run, 3.0 us | 619 ps at the start, 1.5 ps peak to peak, 3.2 ppm, a static offset of -62 ps |
| 4 | every block | on transistors | lock bench ten-period run | see the README's results |

What changed at each step:

- Step 2 showed that the pump and PFD on transistors hold fb about 60 ps
  ahead of the reference in the nominal state. At 100 uA that is a net charge
  of about 6 fC a period from the pump's switches, because the up and down
  switches do not open and close at the same instants (the pump bench reads
  78 fC in the wide state with equal 150 ps pulses). The offset does not
  affect lock, but it moves at every bandwidth step and the loop model must
  carry it.
- Step 2 also showed that edges read from the written waveforms were off by
  several ps (see the note on edge sampling), so the settling run now reads
  its phase error from the oscillator phase.
- Step 3 replaced the straight line by the oscillator's own curve, whose
  gain falls off outside the tune window. The lock bench's own ramp read the
  tune port as 0.39 pF in this run and 0.16 pF once the fit deck started the
  tank without a kick, against 0.51 pF from the osc bench, so that reading
  is not yet trusted (pending row `lock-ctune`). The lock was unchanged.
- Step 4 needed a way to start the whole loop near lock without a settling
  run of hours. The reference now starts after a first pass has found fb's
  phase, with vtune held at vmid, and one extra reference edge clears the
  PFD's stale dn state first. Without that edge a stale dn at the first
  reference edge would make the PFD pair each fb edge with the following
  reference edge and pump down for most of every period (worked through by
  hand from the PFD's state sequence; not simulated).
