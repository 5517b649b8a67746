Banks drawn by hand
===================

The fine bank, the coarse bank, the coarse cell, the unit driver and the clock
gate were sheets written by a Python script, every device in a grid of
labels. They are now drawn sheets. The coarse bank places its unit cell
(``coarse_cell``, a 2.1 fF capacitor with its stretch of switch-net wire) in
rows of 1, 2, 4, 8 and 16 on one switch net a bit, with one switch a row
sized with the row, and bits 0 and 1 are ``coarse_bit``, one unit cell behind
its own switch. The fine bank places two leaf cells as 8-wide instance
arrays, ``fine_unit_high`` on np (plate held at vdd when off) and
``fine_unit_low`` on nn (plate held at vss). The unit driver and the clock
gate have no repeated part and are drawn device by device. The symbols of the
three unit cells are primitives, so each sheet netlists to its own
subcircuit alone and a change to a unit cell reaches every bench through its
own netlist.

Check against the written sheets
--------------------------------

Before any size changed, both versions were compared at commit 23ee8b3 and
on the redrawn sheets:

* Flattened netlists of the dco subcircuit (``spice/dco.sp`` with every
  netlisted cell), by a throwaway script that expands the hierarchy, maps the
  fine plates ``xhigh[k].pl`` and ``xlow[k].pl`` to the old ``pl2k`` and
  ``pl2k+1``, and compares transistors by model, size, junction parameters
  and nets, and capacitors by their total between each pair of nets. Both
  hold the same 294 transistors on the same 181 nets, and the same total
  capacitance on each of 199 net pairs (the rows' parallel unit capacitors
  add up to the written bank's single capacitor of each bit). The script is
  not kept.
* ``unit_drv`` and ``clk_gate`` netlist to the same lines as before.
* ``tclsh scripts/dco_bench.tcl -corner tt`` on both versions prints the same
  figures to the last digit (f_low 1.80047 GHz, f_high 11.2854 GHz,
  band_overlap 0.370014, fine_span 1.58734, the 4 GHz point at band 1 and
  code 49, drift 0.033225%), and its tuning table differs in one of 74
  entries, by 1 kHz (schematic, 436 and 425 s of ngspice CPU).

The fine bank's port order follows its bus pins, ``u[15:0]`` and
``ub[15:0]`` from bit 15 down, and ``spice/dco.sp`` connects it in that
order. The planted fault ``fine_unit_small`` now edits the capacitor of both
unit cells.
