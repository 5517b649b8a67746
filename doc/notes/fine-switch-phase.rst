Switching the fine units at a ring phase
========================================

Each fine unit's hold keeps its plate off at the level that its node has when
the units switch, vdd on p2 and vss on n2. Both nodes stand within 10% of vdd
of those levels from 0.11 to 0.41 of a ring period after p2 rises, at every
corner and crossing. The unit bits came from the retiming register on the
falling clk_mod edge, through the divider, register and unit driver, whose
delays do not follow the ring period, which the loop holds at 250 ps. The
units switched 0.20 to 0.26 of a period after p2 rose at tt, 0.38 to 0.47 at
ss, on p2's fall, and 0.07 to 0.12 at ff, on its rise, and a switching unit's
node stood up to 3.9%, 44.5% and 20.4% of vdd from its holder's level (first
row of the table below). At ss and ff every dither step therefore pushed
charge through the gates, an error that depends on the code.

Cause: unit enables timed by clk_mod alone, through delays that do not scale
with the ring period.

Measurement
-----------

The dco bench runs one more deck at the band, coarse and fine code that its
tuning table picks for 4 GHz. The real div16 clocks the retiming register,
whose unit inputs rotate by the fine code 0.2 ns after every rising clk_mod, as
the DWA does, so every unit switches on and off within a few clk_mod periods.
``tb/fine_switch.py`` reads every switching between 3 and 10.5 ns.

fine_switch_pct is the largest distance of a switching unit's node from its
holder's level (p2 from vdd for even units, n2 from vss for odd units), in
percent of vdd, from the first to the last crossing of vdd/2 by the unit's u
and ub. That interval holds the holder's gate and both devices of the
transmission gate, for both kinds of unit.

phase_setup_ps and phase_hold_ps come from the same run. For every edge of a
unit bit at a phase flop's d, the capture edge is the last fall of the master
clock before the flop's q takes that edge. Setup is the time from the d edge
to the capture edge, and hold the time from the master clock's fall before the
capture edge to the d edge. Nothing is subtracted for the flop's own setup or
hold time, so the two add up to one ring period. A flop that takes its d one
period late reads a negative hold, and one whose q follows d before a capture
edge a negative setup.

Attempts
--------

Each attempt was the switching deck run alone at the loop bench's first
guesses for 4 GHz (band 1 and coarse 49 at tt, 3 and 63 at ss, 0 and 69 at ff,
2 and 92 at slow_cold, 2 and 94 at fast_hot) with fine code 7, on a copy of
``spice/dco.sp`` (throwaway runs, not kept, schematic). The table gives
fine_switch_pct and, below it, the middle of the switching intervals in
periods after p2 rises.

+------------------------------------------+-----------+-----------+-----------+-----------+-----------+
| Unit enables                             | tt        | ss        | ff        | slow_cold | fast_hot  |
+==========================================+===========+===========+===========+===========+===========+
| From the register (before)               | 3.9%      | 44.5%     | 20.4%     |           |           |
|                                          | 0.20-0.26 | 0.38-0.47 | 0.07-0.12 |           |           |
+------------------------------------------+-----------+-----------+-----------+-----------+-----------+
| One flop a unit on n3's fall, the        | 1.4%      | 13.3%     | 2.1%      |           |           |
| retiming flop without its reset device   | 0.26-0.33 | 0.32-0.40 | 0.23-0.27 |           |           |
+------------------------------------------+-----------+-----------+-----------+-----------+-----------+
| Master on a pulse of p3 and p1, slave on | 1.0%      | 47.4%     | 2.0%      | 42.5%     | 1.3%      |
| n3's fall, the retiming flop's order     | 0.28-0.33 | 0.39-0.47 | 0.23-0.28 | 0.38-0.47 | 0.28-0.32 |
+------------------------------------------+-----------+-----------+-----------+-----------+-----------+
| The same with an nmos slave driving the  | 2.0%      | 3.0%      | 2.5%      | 2.2%      |           |
| unit driver (four-fin clocks)            | 0.23-0.30 | 0.27-0.35 | 0.21-0.26 | 0.24-0.36 |           |
+------------------------------------------+-----------+-----------+-----------+-----------+-----------+
| Transmission-gate slave (built)          | 1.7%      | 1.2%      | 2.1%      | 0.9%      | 2.2%      |
|                                          | 0.25      | 0.28-0.30 | 0.22      | 0.26-0.27 | 0.25      |
+------------------------------------------+-----------+-----------+-----------+-----------+-----------+

The unit bits at the flops' d move 0.15 to 0.21 of a period after p2 rises at
tt, 0.32 to 0.39 at ss, 0.04 to 0.08 at ff, 0.20 to 0.29 at slow_cold and 0.18
to 0.22 at fast_hot. A flop whose capture edge is also its launch edge must
launch about 0.15 after p2 rises, inside that spread, and the second row's
flop took some bits one period late at tt (hold -10.5 ps). The master
therefore closes on its own pulse, clear of the spread, and the slave opens on
n3's fall.

The retiming flop's order puts a one-fin nmos pass and an inverter between the
slave clock and the unit driver. At ss the pass delivers a slow, weak high and
the units switched off up to 0.47 of a period after p2 rose, past its plateau.
A two-fin pass with a two-fin output nmos moved ss to 94.8%. Moving the
polarity inverter into the master leaves the nmos pass and the unit driver's
two inverters after the slave clock, which meets every point at 0.15 fF, but
at 0.30 fF (``cwire=0.30e-15``, the same codes) it read 24.1% at slow_cold and
23.6% at ss, switching up to 0.42 of a period after p2 rose. A transmission
gate as slave read 0.5%, 1.4% and 1.8% at slow_cold, ss and ff at 0.30 fF,
switching at no more than 0.34. With two-fin clock gates the same flop
switched at 0.26 to 0.27, 0.30 to 0.33 and 0.23 to 0.24 at tt, ss and ff,
later and wider than with four fins.

Design
------

``phase_ff`` is a 7-device master-slave flop, placed in the dco between each
unit output of the register and its unit driver. A one-fin nmos passes d
into the master node, two one-fin inverters restore its weak high and give it
d's polarity, and a one-fin transmission gate passes it to q, the unit
driver's input.

+-----------------+------------------------------------------+--------------------------------------+
| Clock           | Gate                                     | Open, in periods after p2 rises      |
+=================+==========================================+======================================+
| clk_master      | OAI of p3, p1 and rst_n, four fins       | 5/8 to 7/8, closing at 0.93 to 0.96  |
+-----------------+------------------------------------------+--------------------------------------+
| clk_slave       | nand of n3 and rst_n, four fins          | 1/8 to 5/8, from n3's fall           |
+-----------------+------------------------------------------+--------------------------------------+
| clk_slave_b     | inverter of clk_slave, four fins         | the same, for the gate's pmos        |
+-----------------+------------------------------------------+--------------------------------------+

The master closes at least 0.54 of a period after the unit bits' latest move
and 0.11 before their earliest. The slave shuts as the master opens, at 5/8,
after the bits' latest move at every point, so a moving bit never passes
straight through both. From n3's fall the unit switches after the nand, the
gate and the unit driver's two inverters, about 0.1 of a period at tt, which
puts the switching at the middle of p2's plateau. n3 sees the nand's input, p3 and p1 the master gate's, and n1 a
four-fin inverter that drives only its wire, so both pairs carry equal gate
loads. Both clocks are high while rst_n is low, so the flops pass the
register's own reset code, fine code 7, with no reset device of their own.
The start-up bench powers them up at the units that the code leaves off and
reads the code at their outputs before release. The loop bench presets them
at its code like the register.

Results
-------

``tclsh scripts/dco_bench.tcl -corner CORNER`` at tt, ss and ff and ``tclsh
scripts/rerun.tcl -name crossings -benches dco -corners CORNER`` at the
crossings, on commit 824e2d1, schematic:

+-------------------------------------------+-----------+-----------+-----------+-----------+-----------+
| Figure                                    | tt        | ss        | ff        | slow_cold | fast_hot  |
+===========================================+===========+===========+===========+===========+===========+
| Band, coarse and fine code of the deck    | 1, 49, 5  | 3, 63, 5  | 0, 69, 6  | 2, 90, 7  | 1, 48, 8  |
+-------------------------------------------+-----------+-----------+-----------+-----------+-----------+
| fine_switch_pct (at most 10)              | 1.62      | 1.20      | 2.12      | 0.90      | 2.30      |
+-------------------------------------------+-----------+-----------+-----------+-----------+-----------+
| Switching, periods after p2 rises         | 0.25      | 0.29-0.30 | 0.22      | 0.26-0.27 | 0.24-0.25 |
+-------------------------------------------+-----------+-----------+-----------+-----------+-----------+
| phase_setup_ps, phase_hold_ps (above 0)   | 185.7,    | 143.8,    | 213.2,    | 164.5,    | 187.4,    |
|                                           | 52.0      | 89.2      | 27.9      | 62.0      | 52.6      |
+-------------------------------------------+-----------+-----------+-----------+-----------+-----------+
| band_overlap, fine_span_steps             | 0.373,    | 0.314,    | 0.451,    | 0.391,    | 0.365,    |
|                                           | 1.596     | 1.458     | 1.820     | 1.643     | 1.574     |
+-------------------------------------------+-----------+-----------+-----------+-----------+-----------+

At tt the range rows moved little: range_low 1.796 GHz, range_high 11.22 GHz,
band_overlap 0.373 and fine_span 1.596 against 1.800 GHz, 11.29 GHz, 0.370 and
1.587 before. The static run's lowest plate voltage is -0.020 V at tt against
-0.003 V before, and -0.015 and -0.025 V at ss and ff, well above the -0.15 V
at which a plate would turn its own gate on. The plates settle within 0.25,
0.40, 0.34, 0.58 and 0.26 ns at tt, ss, ff, slow_cold and fast_hot, inside the
0.72 ns dwell. At ff and slow_cold that is later than the 0.16 and 0.27 ns of
the CI run of commit 2d15bc1 and of ``make crossings`` before, and slow_cold
now keeps 0.14 ns of the dwell.

``make startup`` prints ring_start 1 and register_reset 1 at tt, ss and ff,
with the phase flops at fine code 7 before release from all three power-up
states, and the slowest first edge at 0.331, 0.522 and 0.216 ns. The check
does not prove the clocks' rst_n inputs: with the master gate's rst_n input
tied high in a copy, it still passed, because the register decks start the
ring with p3 and p1 low, which opens the master for the first 50 ps.

Devices and CPU
---------------

The flops add 126 devices to the dco: 16 flops of 7 and 14 for the clocks and
n1's load. The loop bench's analog top grows from 595 to 721 devices (its
device count on this commit, from a zero-length run of its characterisation
deck). An nmos slave would save 18 devices and failed at 0.30 fF, above.

The dco bench at tt took 813 s of ngspice CPU against 393 s on commit 5c8dcc6
on the same machine, 84 s of it the new deck. Run side by side on those two
commits, the bench's band 1 deck at fine code 1 took 67.9 s against 42.0 s,
with the same 8356 time points and the matrix load time up from 38.8 to
63.1 s, so the added devices cost about 60% on every ring deck. At ss, ff,
slow_cold and fast_hot the bench took 824, 885, 700 and 737 s, against 406 and
475 s at ss and ff in the CI run of commit 2d15bc1 under another load. The
start-up bench took 205, 226 and 192 s at tt, ss and ff, against 137, 139 and
108 s in that CI run, not compared on the same machine. The loop bench and the
wire-load reruns of the built design were not run.

With the coarse holders
-----------------------

The coarse holders and the repeated drivers of bits 5 and 6 (note on holding
the coarse switch nets) moved the 4 GHz points, and the dco bench was run
again on commit 742b791 (schematic). fine_switch reads 3.19, 2.83 and 2.99% of
vdd, with setup and hold of 183.7 and 53.1, 143.2 and 89.7, and 214.0 and
27.2 ps, at tt, ss and ff; at slow_cold and fast_hot (``make crossings``'s
rerun of the dco bench) 1.03 and 5.08%, with 163.8 and 62.5, and 187.8 and
52.2 ps; and at 0.30 fF (``make wireload``'s rerun) 2.24, 4.04 and 2.38%,
with 152.1 and 81.3, 89.0 and 138.2, and 193.8 and 44.8 ps at tt, ss and ff.
The loop bench at tt (``tclsh scripts/loop_bench.tcl -corner tt``, 783
devices in the analog top) reads loop.dither_offset_units at 0.0030 unit,
within 1/64, with runs A and B taking 1102 and 1161 s of CPU against 701 and
723 s in the CI run of commit 2d15bc1.
