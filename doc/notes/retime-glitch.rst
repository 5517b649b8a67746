Glitch on a held zero in the retiming flop
==========================================

At each capture edge the internal node qn of the retiming flop dipped to
0.23 V at ss while a zero was held, and q glitched by 110 to 140 mV
(a per-corner retiming deck at ss, since merged into ``tb/cells/retime.sp``).

Cause: node b was still high when the clock rose, so the clocked pull-down
of qn conducted briefly.

Fix: the two devices of that branch are 3 fins instead of 1. qn now stays
above 0.44 V and q moves by 8 mV at most.

The 11-device flop has since been replaced by a 7-device static-output flop
with an asynchronous reset or set (see the note on the retiming reset). Its
output is driven by an inverter at all times, and the held q stays within
2.8 mV of its rail while the clock runs (``tb/cells/retime.sp`` at tt, ss and
ff).
