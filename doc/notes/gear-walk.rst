Walk after the gear shift
=========================

At lock the filter shifts from the acquisition gear (kp 1/2, ki 1/32) to the
tracking gear and loads the integral with the mean applied code of the last
complete block of 64 clk_mod cycles. With the tracking gear at kp 1/32 and ki
1/2048, the model's lock runs at tt, ss and ff (8 start phases each, noiseless,
run on after lock) showed the phase walking away after the shift: the 16-cycle
mean of the phase error about the detector's zero reached 25.7, 18.5 and
37.4 ps, 60 to 190 cycles after the shift.

Cause: the mean is taken over the acquisition gear's own limit cycle, whose
proportional step is half a unit and whose period of about 24 reference cycles
does not divide the 32-cycle block, so a loaded mean sits up to about a tenth
of a unit from the needed code. An error larger than the tracking kp (1/32
unit) cannot be held by the proportional path, so the phase runs at about
0.3 ps a cycle until the integral has moved by the difference at 1/2048 unit a
cycle. Traced at ff (start 7), the error left the detector's zero at the shift
and fell steadily to -37 ps over 190 cycles before it turned.

Fix: every load of the integral (a gear shift, a mode switch, a preset)
starts a settling step of 256 updates at four times the tracking gains, kp 1/8
and ki 1/512. Its kp holds a loaded error of up to an eighth of a unit, and its
time constant of 64 updates brings the integral to within a few of its own ki
of the needed code before the tracking gains take it over as it is, with no
second load. The acquisition gear is not changed, and lock is declared when
the settling step starts, so lock_time does not move. Run B starts in the
tracking gear with no load and so without the settling step.

The model bench measures the walk on its lock runs, each now run on for 784
reference cycles after lock: the largest 16-cycle mean of the error about the
detector's zero, over the windows that start 16 to 255 cycles after the shift
(the first 16 cycles pull in the phase that the acquisition gear's limit cycle
left, up to 9 ps) and 16 to 511 cycles after the settling step
(``bench.gear_walk``, model.gear_walk_ps, a row of the project's own at 2 ps).
On the parameter sets of the tracking-bandwidth note it read 1.18, 1.10 and
1.05 ps after the shift and 0.47, 0.33 and 0.52 ps after the settling step at
tt, ss and ff, against the 25.7, 18.5 and 37.4 ps above; 128 settling updates
gave the same figures. The walk after a mode switch is not measured.

The CI run of commit 51a3b73 (``.ci/run`` on a fresh clone, model estimate
from schematic block benches) gives the same 1.18, 1.10 and 1.05 ps at tt, ss
and ff. With 0.30 fF on every local net (``tclsh scripts/rerun.tcl -name
wireload -benches model -params cwire=0.30e-15``) it reads 1.44, 1.10 and
2.38 ps: at ff the fine unit at 4 GHz grows from 0.108% to 0.133% of the
frequency and the walk passes the row's 2 ps by 0.38 ps. The row is judged at
the specified wire load, and the doubled-load figure went on the pending list;
no attempt was made on it.

With the transmission-gate masters of the phase and retiming flops (18
devices more in the dco), the same rerun on commit abc3413 reads 1.57, 0.91
and 1.30 ps at tt, ss and ff with 0.30 fF, and the fine unit at 4 GHz is
0.150%, 0.128% and 0.133% of the frequency there: the doubled-load walk is
inside 2 ps at every corner, and it left the pending list. Nothing was changed
for it; the masters' load moved the tuning table and with it the walk, as it
moved the walk at the specified load from 1.18 to 1.87 ps at tt.
