Model against loop run A at ss
==============================

The loop bench runs the model on run A's start (its codes, its 40 ps step and
the fine gain that its characterisation measured) and compares the settling
time to within 10 ps. In separate runs of the loop bench with the final logic
(``tclsh scripts/loop_bench.tcl -corner ss -runs a``, and ff alike) the model
settled in 85 ns against the transistor loop's 49 ns at ss (73%), and in 53 ns
against 61 ns at ff (13%). At tt a run with the kp boost after 4 rather than
16 equal decisions gave 57 ns for both, and the last CI, with the final logic,
gave 49, 85 and 53 ns against 49, 49 and 61 ns at tt, ss and ff.

Cause: the two trajectories agree within about 2 ps for the first 16 cycles,
but the model undershoots to -10.7 ps where the transistor loop reaches
-8.0 ps, so the model's error leaves and re-enters the 10 ps band seven cycles
later. The model takes the characterisation's frequency at the preset code as
exact and its detector as ideal. At tt the dithered loop applies a code 0.15
to 0.2 unit below the characterisation's preset (run A's last 20 to 40
clk_mod cycles), so the transistor ring runs slower than the model's by about
0.7 ps a cycle, which lifts its undershoot. A settling time read against a band
close to the limit cycle's swing turns such a few-ps difference into several
cycles.

Not fixed. A characterisation with the modulator and DWA running open loop at
the preset code would give the model, and run B, the frequency that the loop
really sees. model_agreement at ss is on the pending list with its figure.
