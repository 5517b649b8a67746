Phase flop master
=================

The phase flop's master was a one-fin nmos pass, open for a quarter of the
ring period (about 52 ps at 4.8 GHz), and it passed a high of vdd less the
nmos threshold. At slow_cold (ss models, -40 C, 0.665 V) that high reached
0.385 V against the restoring inverter's trip point of 0.322 V. With the
specified mismatch on all seven devices and ideal 10 ps clock edges, 3 of 300
fixed-seed samples failed to pass a 1 (design review, DR-46). A flop that
fails leaves its fine unit switched off, and DWA turns that unit into a large
periodic error.

Cause: a single nmos cannot pass a full high, and at the cold slow corner the
threshold drop leaves only about 60 mV above the next trip point, three
standard deviations of the mismatch between them.

Fix: the master is a one-fin transmission gate. Its pmos takes
``clk_master_b`` from a two-fin inverter on ``clk_master`` inside the dco, so
that p3 and p1 carry no more load than before. A level restorer on the master
node was rejected, since the register's output stage would have to overwrite
it through two one-fin nmos in series on every write of a 0 (DR-48). The
mismatch bench drives the flop's d through the register's own flop and the
logic's output resistance for that reason.

Results, schematic: the mismatch bench reads no failing sample in 200 at tt,
ss, ff, slow_cold and fast_hot, with the held master node 10.5 (slow_cold) to
25.8 standard deviations clear of its reader's trip point
(the mismatch bench, ``tclsh scripts/mismatch_bench.tcl -corner CORNER``, in
the CI run of commit abc3413). At slow_cold the least margin is the change to 0, which the
master takes from the register's own flop within the shortest opening. In the
CI run of commit abc3413 the dco bench reads fine_switch 3.20, 2.84 and 3.00%,
phase_setup 176, 133 and 209 ps and phase_hold 46, 82 and 22 ps at tt, ss and
ff, against 3.19, 2.83 and 2.99%, 184, 143 and 214 ps and 53, 90 and 27 ps
before; the hold is now read from the complement clock's rise, which shuts the
pmos an inverter delay after ``clk_master`` falls (``tb/fine_switch.py
--clock-late``). The change adds 18 devices to the dco (16 pmos and the
inverter).
