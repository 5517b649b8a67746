Thermometer mode's limit cycle on the resized ring
===================================================

The stretch row dj_therm (noiseless model, tracking gear, thermometer mode,
last 32 reference cycles) read 10.7, 11.3 and 8.1 ps at tt, ss and ff before
the ring was resized, and 21.1, 20.6 and 22.5 ps after it (CI run of commit
2d15bc1, model estimate from schematic block benches). It gates nothing.

Cause: in thermometer mode the applied code is the rounded sum of the integral
and the proportional step, so the loop limit-cycles across a whole unit, and
the shape of that cycle depends on where the 4 GHz code's fraction falls
against the rounding point. The resize moved the 4 GHz codes to 8.11, 8.14 and
9.82 (from 3.31, 4.57 and 6.55). With the detector's offset set to zero in one
model run at tt the figure was 16.9 ps, so the offset is the smaller part.
In this mode the proportional term is held at half a unit, so the applied code
is the integral's integer part plus one after an early decision and the
integer part after a late one. The integral must settle where the share of
early decisions equals the code's fraction; with a fraction near 0 or 1 that
point lies at the edge of an integer cell, so the integral crosses it and the
code visits three levels. The noiseless run at tt shows it: over the last 64
cycles the phase error rises by 4.2 ps a cycle at the code above the needed
one, drifts by -0.5 ps a cycle at the one below, and falls by 5.3 ps a cycle
at the level under that, a cycle of about 18 reference periods between -9
and +12 ps.

``python3 model/bench.py therm-sweep --params PARAMS --work DIR`` runs the
same noiseless tracking run with the reference raised in ten steps of a tenth
of a unit, which moves the needed fine code down across one whole unit. On the
parameters of that CI run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Needed fine code
     - dj_therm over the ten shifts
     - Shifts under 12 ps
   * - tt
     - 8.11
     - 11.2 to 27.2 ps
     - 1 of 10
   * - ss
     - 8.14
     - 9.2 to 21.5 ps
     - 4 of 10
   * - ff
     - 9.82
     - 3.3 to 22.5 ps
     - 6 of 10

The same sweep on the model parameters of the earlier ring at tt (needed code
3.31, from a model bench run at tt on the cells of commit 85b316f) gave 10.7 to 60.2 ps, under 12 ps at 3 of 10 shifts, so the earlier
figures were where that ring's fractions happened to fall. On the present
tracking gear the row is met only for some fractions at every corner, and
which fraction a part lands on is set by the process and the target
frequency, not by the design. The gear's kp and ki are still to be set for
track_bw, which moves this figure too, so no attempt was made on the present
gear. The row stays on the pending list as a stretch row.

At the tracking gear of kp 1/32 and ki 1/2048
---------------------------------------------

Thermometer mode keeps its kp of 1/2 in every gear, so the new tracking gear
changes only its ki, from 1/512 to 1/2048. The model at tt (model bench
parameters of the tree of commit 12a054d, the last 32 of 4096 noiseless
reference cycles) reads 30.7 ps, and the ten-step sweep across one unit
13.8 to 31.3 ps, none under 12 ps. Over the first 400 cycles the same sweep
reads 3.6 to 19.0 ps, so at this ki the limit cycle is still growing after
400 cycles; the model bench's tracking runs are now 4096 cycles long.
Run D, run B's transistor twin in thermometer mode, reads 15.1 ps over the
last 32 of its 36 cycles at tt (CI run of commit 3004c87), and 16.2 ps with
the transmission-gate masters of the phase and retiming flops (``make
loop_therm CORNER=tt`` on commit ec3be19), so it sees only the start of that
walk and is reported as measured, beside dj_dither, with no row of its own.

A floor of 1/512 on thermometer mode's ki, like its floor on kp, left the
model's figure at tt unchanged to five digits, because the cycle is set by the
proportional step across a whole unit and the integral stays within one
integer cell. The row stays a stretch row on the pending list.

The model's linearised loop for thermometer mode had taken the tracking kp,
while the logic applies 1/2 there. It now takes the logic's floor
(``bench.THERM_KP_SHIFT``, tied to the RTL by a test), so the thermometer
bandwidth at tt reads 8.6 MHz rather than 0.76 MHz, and rj_therm 1.03 ps
rather than 5.28 ps, on the same parameters.
