Thermometer mode in the tracking gear
=====================================

After a switch into thermometer mode in the tracking gear, with needed codes of
7.3, 7.7 or 1.3, the loop held one code for more than 64 clk_mod cycles (mean
7.000 against 7.3), even with the integral loaded with the mean code
(``tests/rtl/tb_switch.sv``, behavioural loop).

Cause: with the tracking kp of 1/8 the rounded code does not move while the
integral is within 3/8 of an integer, and a ki of 1/512 needs up to about 38
updates to reach the edge where the code starts to toggle. Thermometer mode in
the tracking gear behaves this way with or without a switch.

Fix: none in the logic. The loop runs dithered from acquisition on, and
thermometer mode is the fallback. The switch test uses needed codes outside
that band and says so. Clamping the loaded mean into the band next to the
nearest code is an option if thermometer switches must also settle within a
quarter unit.

Later change: in thermometer mode the proportional term is never below half a
unit, whatever the gear's kp, so the rounded code toggles between the two codes
around the integral and the loop holds its phase. The switch test above passes
with it, and the model's thermometer-mode figures (rj_therm, dj_therm) use it.
