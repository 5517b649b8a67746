A circuit fault on a model row
==============================

The specification asks that one of the two circuit faults move a row of the
model. The planted fine-unit slip (``tests/faults/fine_unit_small.patch``, the
unit capacitor at 0.07 fF for 0.17 fF) is aimed at lock_time, which failed at
ss without it until the search counted in quarters. With lock_time met, the
model bench was run once on a patched copy at each corner (``tclsh
scripts/model_bench.tcl -corner CORNER``, schematic tables, on the tree of
commit e5d6cb2):

.. list-table::
   :header-rows: 1

   * - Lock, worst of 8 starts
     - tt
     - ss
     - ff
   * - without a fault
     - 4.44 us
     - 4.57 us
     - 3.73 us
   * - unit capacitor 0.07 fF (fine_unit_small)
     - 4.63 us
     - 4.83 us
     - 4.35 us
   * - coarse cell capacitor 3.10 fF for 2.10 fF
     - 4.80 us
     - no value
     - 7.91 us
   * - unit capacitor 0.017 fF (fine_unit_digit)
     - 6.91 us
     - 4.47 us
     - 4.42 us

The 0.07 fF slip makes each unit about a fifth smaller, and every model row
stays met, the jitter rows lower than without it. It stays on the pending list
as a miss with this run. Two further slips were tried. A coarse cell drawn
at 3.10 fF for 2.10 fF broke lock_time at ff with two coarse moves, but at ss
the model bench stopped: its slowest tuning deck no longer held two whole
periods in its window. Sign-off counts no crash as a catch, and a doubled
coarse cell stopped the bench at tt as well, where 4 GHz needed fine code 0.87.
A dropped digit in the unit capacitor (0.017 fF) leaves every bench able to
run and breaks lock_time at tt, where two starts of eight needed two coarse
moves, so it is planted beside the first as ``fine_unit_digit``.
