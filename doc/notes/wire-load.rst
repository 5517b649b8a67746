Coarse bank with doubled wire loads
===================================

With 0.30 fF on every local net in place of 0.15 fF (``make wireload``, dco
bench at tt, ss and ff, schematic), the band overlap fell from 0.36 to -1.49,
-1.57 and -1.47 and the fine span from 1.56 to 0.40, 0.39 and 0.41 coarse
steps. The range rows held (3.2 to 4.8 GHz is still covered at every corner),
and at the 4 GHz codes themselves the 12 fine units still span about 1.37
coarse steps.

Cause: the binary coarse weights include the wire load and junctions of each
bit's switch net, trimmed for 0.15 fF. A switched-off bit leaves its capacitor
in series with that net, so the bit switches C^2/(C + Cx). The wire is a large
share of Cx for the small bits and a negligible one for bit 5 and bit 6, so
doubling it takes about a fifth off bits 0 to 4 and almost nothing off the
large bits. The carries from code 31 to 32 and 63 to 64 then step about 2.1%
of the frequency at band 0 and tt, three to four times the LSB step at those
codes, wider than the fine range.

The bank was then built so that each bit's wire grows with its weight.

Fix: every coarse bit is an array of unit cells of 2.1 fF, each with six
switch fins and its own length of switch net, so bit k carries 2^k cells' wire,
switch fins and junctions and switches C/(1 + a) with one a for every bit.
Bits 2 to 6 sit on every ring node in one switch net each, 1 to 16 cells long.
Bits 0 and 1 are single cells on two and on four ring nodes (``coarse_cell``),
so no bit is smaller than one cell. The carries then hold at any wire load,
and the loop deck gains 22 devices (the fine bank's gates included), under 4%.

With the present cells, ``make wireload`` (dco bench at 0.30 fF) gives
band_overlap and fine_span at tt, ss and ff in the datasheet's wire-load
table, each met. Doubling the wire lowers the coarse step by about a tenth,
because a grows, and raises the fine unit, whose plate wire is part of it, so
both rows move up.
