# refmiss in the model's PFD

The first PFD of the model raised refmiss only for an fb edge that found dn
on and up off. With the typ file of the model bench, the logic bench's
search case then saw no refmiss at all during the band search, although the
trials of fast bands gain several fb edges on the reference (3 extra edges in
2 us at band 8, 15 at band 15). With pfd_reset at 397 ps and pfd_delay at
688 ps, the extra fb edge lands inside the reset delay, where up and dn are
both on, and the model ignored it.

The PFD block's miss flop samples dn alone, so an fb edge inside the reset
delay sets it too, and the reset that follows clears it again. The model now
does the same. A unit test checks that every extra fb edge of an oscillator
5 % fast raises refmiss once, and the logic bench's search case counts 249
rises during the search and still finishes without extra trials.
