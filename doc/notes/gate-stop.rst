Output after both gates stop
============================

With junctions on every device, the output bench at ff read a shortest pulse
of 37.0% (pulse_gate, CI on the resized ring, schematic), against 49.8% before.
The pulse follows a disable at 1.135 ns in the bench's first sweep. A rerun of
that deck with the gates' nets saved shows gn stopping low after 1.249 ns and
gp after 1.374 ns, and clk_out still crossing mid-rail at 1.401, 1.551 and
1.644 ns, and then resting high until the next enable.

Cause: both clock gates stop low, so the output buffer's input inverters drive
both of its internal nodes high while its cross-coupled pair pulls each down
against the other. That state is not a valid differential input, and with the
junctions' extra load at ff it relaxes through mid-rail more than once.

Not fixed yet. The gate on the complement should stop high, so the buffer
sees a valid differential pair when the output is held, or the buffer's pair
should be released while both gates are stopped. The row is on the pending
list.
