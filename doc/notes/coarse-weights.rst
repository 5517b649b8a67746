Coarse bit weights and switch resistance
========================================

With 1-fin switches on bits 0 to 2 the product of on-resistance and bit
capacitance ran from 2.6 to 8 ps, and the larger bits came out about 9% light
against bit 0 (a bit-weight deck at tt, since replaced by the dco bench).

Cause: a switch that does not fully charge its capacitor within the ring's
transition reduces the switched load of that bit.

Fix: the switch fins double from bit 2 on, so that every bit has a time
constant of about 4 ps, and the capacitors were trimmed again. The weights near
4 GHz are now within 1.5% of binary at tt.

The drive bands changed this again: the weights moved with the band, not the
corner, and the switch fins now follow the capacitance of every bit. The note
on the drive bands gives the present sizes and carries, and the dco bench
judges the overlap at every major carry in every band at tt, ss and ff.
