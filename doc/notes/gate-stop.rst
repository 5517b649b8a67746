Output after both gates stop
============================

With junctions on every device, the output bench at ff read a shortest pulse
of 37.0% (pulse_gate, CI on the resized ring, schematic), against 49.8% before.
The pulse follows a disable at 1.135 ns in the bench's first sweep. A rerun of
that deck with the gates' nets saved shows gn stopping low after 1.249 ns and
gp after 1.374 ns, and clk_out still crossing mid-rail at 1.401, 1.551 and
1.644 ns, and then resting high until the next enable.

Cause, first part: both clock gates stopped low, so the output buffer's input
inverters drove both of its internal nodes high while its cross-coupled pair
pulled each down against the other. That state is not a valid differential
input, and with the junctions' extra load at ff it relaxed through mid-rail
more than once.

First attempt: one cell gates both phases, gp = clkp and en stopping low and
gn = clkn or not en stopping high, from one enable flip-flop, the same TSPC
flip-flop as before. The output bench at ff then read 43.7%: the last high
time before the output rests was short. Saving the flip-flop's nets showed
the second cause: the TSPC flip-flop shares charge. Its enabled qb, which
floats while the clock is high, rose to 0.165 V from its series node at ff and
125 C, and after a disable its middle node rose to 0.33 V from its own series
node, so qb crept up over a whole period. The half-driven qb slowed gp's last
rise by 12 ps.

Fix: the gate's enable is held by a static latch, transparent while clkp is
low and closed through a fed-back transmission gate while clkp is high, with
no dynamic node. Both gates take it, and it changes only while gp is held low
and gn held high. The cell has 20 devices where the two gates had 30. The
output bench at ff then read 49.7% (``make output CORNER=ff``, schematic).
