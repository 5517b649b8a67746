Drift of the coarse plates
==========================

A 60 ns static run of the dco bench (band 1, coarse 64, fine 7, from the
start) shows the frequency still moving after the fine plates have settled:
by +0.033%, -0.006% and +0.037% from the window at 2 to 4 ns to the last 2 ns
at tt, ss and ff, about a third of a fine unit at tt and ff (dco bench,
schematic). A static run of the earlier ring at tt (band 1, coarse 53, fine 7)
showed the same creep, 0.05% over 60 ns, with the plate of coarse bit 6 rising
from 0.14 to 0.23 V on average.

Cause: a coarse bit that is off leaves its switch net floating, as the fine
units did. Its plate swings with the node, dips below vss and is pumped up
through its own switch, whose conduction falls exponentially as the dip
shrinks, so the level creeps for tens of nanoseconds. Bits are static in lock,
so no dither moves them, and the fine plates are now held.

Not fixed: a holder on every coarse switch net would need a resistance that no
single 20 nm device holds across the corners, and a transmission gate and hold on
each of the 46 switch nets would add 92 devices and load each node with the
gates' junctions. The drift is
about 4% of a coarse step, tracked by the loop and well inside the search's
count resolution. The dco bench reads each code 0.7 ns after its step, so a
coarse step measured across a bit that switches off can read up to about a
third of a unit off, and the characterisation and the transistor loop runs,
which start from the same state, see the same creep. The pending list carries
it as coarse_plate_drift.
