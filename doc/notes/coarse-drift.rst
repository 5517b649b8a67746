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

Fixed by a diode-connected holder on every row's switch net and faster
drivers for bits 5 and 6 (note on holding the coarse switch nets). The dco
bench's creep run measures the drift at the 4 GHz code, from the tuning decks'
first window to 150 ns after the code's off bits switch off: 0.648 fine unit
at tt with no holder, and 0.0029, 0.0053 and 0.0017 unit at tt, ss and ff
with the holders (schematic), against the project row coarse_creep's 1/64.
