Ring range across corners
=========================

The first-cut ring covers 2.30 to 6.62 GHz at tt, as planned, but only 1.35 to
4.17 GHz at ss and 3.95 to 10.22 GHz at ff (an end-point deck since
replaced by the dco bench, schematic, coarse 0 with fine 1 and coarse 127 with fine 13). The frequency
moves by 1.54 to 1.72 between tt and the extreme corners, against the 1.3 the
plan assumed.

Cause: the ss corner is also hot and at low supply (125 C, 0.665 V) and the ff
corner cold and at high supply (-40 C, 0.735 V), on top of the 15% capacitor
shift. A ring of the same stages at L = 20n and with almost no latch showed the
same spread, so the sizing of the stage is not the cause.

Fix: the plan added a 2-bit drive band of switched legs in every stage
inverter, about 2.5 from band 0 to band 3, so that the band search takes up the
corner spread and 4 GHz falls near the same coarse code at every corner. The
dco bench now measures 1.01 to 7.29 GHz at ss and 2.81 to 15.4 GHz at ff, and
range_low and range_high are met at tt, ss and ff (see the note on the drive
bands).
