Retiming flop master
====================

The mismatch bench's first run at ss found the retiming flops' master node
(one-fin nmos pass, open while clk_mod is high) too close to its reader at
slow_cold. Over 200 samples the held high cleared the master inverter's trip
point by 118.5 mV on average with a spread of 26.4 mV, 4.49 standard
deviations in retime_ff and 4.50 in retime_ff_set, under the project's 4.5
(``tclsh scripts/mismatch_bench.tcl -corner ss``, slow_cold point). No
sample failed. The slave's held high, also behind a one-fin nmos, cleared its
reader by 5.44 standard deviations.

Cause: the same threshold drop as in the phase flop (note on the phase flop
master). The retiming flop's longer opening lets the weak high settle, but
not rise above vdd less the threshold.

Fix: the master is a one-fin transmission gate whose pmos takes the
register's own ``clkb``, so the register's clock drivers take 25 more gates
on ``clkb`` and no new net. The slave keeps its single nmos, which clears its
reader by over 5 standard deviations, and a pmos there would add 25 more
devices to every transistor loop deck. While ``clkb`` falls the master's pmos
starts to conduct before the slave's nmos has shut, so d reaches the slave for
a fraction of that edge. d is then still the value taken at the falling edge
as long as the logic's outputs move later than that overlap after the rising
clk_mod edge; the loop decks give the logic 200 ps of clock-to-output, and the
flow's timing of the outputs does not check this overlap.

Results, schematic: at slow_cold the slave's weak high, 5.42 and 5.18
standard deviations clear of its reader in retime_ff and retime_ff_set, is
the least margin of the retiming flops (the mismatch bench in the CI run of
commit abc3413, slow_cold point). The master node cleared its reader by 22.0
and 24.1 standard deviations there in a run of ``tclsh
scripts/mismatch_bench.tcl -corner ss`` on an earlier state of this change,
which did not land; the bench prints only each cell's worst capture. The change adds 25
devices to the retiming register.

The register's timing deck (``tb/cells/retime_window.sp``) at ff with a
400 MHz clk_mod then stopped on timestep too small at 9.93 ns under trap,
on vdd's branch as a data bit fell, where the single-nmos master had run
through. Cause: the Newton check on that branch's current at the default
absolute tolerance of 1 pA; with ``.options abstol=1e-13`` in the deck it
runs through, and its setup and hold margins, 1047 and 1448 ps, equal
those of a copy under gear integration to 0.01 ps. With that option the
deck gives setup margins of 196, 199 and 197 ps at 1.25 GHz and 1046, 1049
and 1047 ps at 400 MHz, and hold margins of 594, 591 and 598 ps and 1444,
1441 and 1448 ps, at tt, ss and ff (``tclsh scripts/sim.tcl -corner CORNER
-param period=P tb/cells/retime_window.sp``, schematic, run while writing
this note).
