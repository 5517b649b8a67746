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

Fix: none in this design. The overlap holds only if the layout keeps the
switch nets of coarse bits 0 to 4 near the estimated 0.15 fF, or the bank is
trimmed again from the extracted layout. A bank built from repeated unit
cells, each with its own switch net, would carry wire in proportion to the
weight and hold the carries at any wire load, at the cost of about 1000
switch devices on the ring. The datasheet lists this as a risk of the layout.
