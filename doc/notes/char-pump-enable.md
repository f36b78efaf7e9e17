# Model bench: pump enable time of 253 ns

## Failure

The model bench gave the wide state a `pump_enable` of 253 ns at typ for the
move from 0 to 6, and 383 ns for the move from 1 to 0, against 1.0 to 1.4 ns
a leg from the pump bench. The model ramps joining legs with that time, so a
hop began with a pump far weaker than the real one.

## Cause

The deck held up on without a break for 2.4 us while bw moved, with vtune
held at vdd/2. With up on, every leg's sink current is steered to the dummy
node, so in the wide state the replica amplifier has to supply 6.4 mA into
its 84 pF reservoir for as long as up stays on. The held current into vtune
then settled with the amplifier and the reservoir over hundreds of ns. A
locked loop never holds a pump side on for more than a nanosecond or so, so
that settling was a property of the deck and not of a hop.

## Fix

The enable time is now read as the loop sees it. In the net-charge run the
PFD is driven with the reference 1 ns early after the move from 0 to 6 on
fb's falling edge, and the charge of each of the three following periods is
compared. At typ the first period after the move gave 6.372 pC, the second
6.333 pC and the third 6.318 pC (schematic, model bench, this revision), so
the first compare edge, 5 ns after the move, is already within 1 % and
`pump_enable 6` is 5 ns. A longer run at the default reltol (ad hoc, 32
periods) stayed within 0.5 % of its end value from the first period on. The
model's ramp with that time is within 1 % by the first compare edge too.

The held-tune deck is gone, and with it the Gear integration that it needed
against trapezoidal ringing at slow and fast.
