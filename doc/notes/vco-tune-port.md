# Oscillator: tune-port capacitance

The first varactors were 180 um at 0.25 um (72 fingers) behind 2.2 pF coupling capacitors.
They gave about 80 MHz/V, but the tune port measured 0.89 pF while oscillating (osc bench at
typ, schematic, bands 0, 8 and 15 only), against the 0.6 pF that the filter's Cp budget
assumes. The source and drain junctions of the many short fingers and the depletion
capacitance under the inverted channel both sit on vtune and add nothing to the tuning.

The varactors are now 60 um at 0.5 um (12 fingers) behind 2.4 pF. The longer fingers halve
the junction area per unit of gate, and the larger coupling capacitor loses less of the
varactor's swing. The osc bench at typ (schematic) gives 0.51 pF with 82 MHz/V at mid band.

After the start-up repair the osc bench at typ (schematic) gives 0.51 pF with 66 MHz/V at mid
band. The lower tune gain comes with the larger tail current, as the start-up note explains.

With the two-section varactor (see `doc/notes/vco-tune-range.md`) the tune port reads
420 fF at typ, 410 fF at slow and 443 fF at fast (osc bench, schematic). The upper section hangs on a follower, so only the lower
section and the follower's gate load vtune.
