Tracking bandwidth of a quiet bang-bang loop
============================================

The model bench puts the tracking gear (kp 1/8, ki 1/512) at a bandwidth of
38.4, 27.3 and 32.5 MHz at tt, ss and ff, against the specification's limit of
10 MHz.

Cause: the detector gain of a bang-bang loop is sqrt(2/pi) over the rms
timing error at its input, and the model finds only 1.1 to 1.5 ps there in
the dithered tracking gear (the modulator's dither, device noise and the limit
cycle together). A proportional step of 1/8 unit moves the phase by 0.58 ps a
reference cycle, so the linearised loop gain per cycle is about 0.4. A
bandwidth under 10 MHz needs kp of 1/32 or less at that error.

Attempt 1 (model, noiseless tracking runs at tt): kp 1/32 and ki 1/2048 gave
13.8 MHz, kp 1/64 and ki 1/4096 gave 5.5 MHz, kp 1/128 and ki 1/16384 gave
2.3 MHz.

Attempt 2 (model): with kp 1/64 and ki 1/4096 from the first update, a start
0.1 unit away from the needed code gave 12 to 14 ps of deterministic jitter
over the last 32 of 36 cycles, because 1/64 unit corrects only 0.07 ps a cycle
against a drift of 0.46 ps a cycle.

Attempt 3 (transistors, loop bench at tt): kp 1/64 and ki 1/4096 in the
tracking gear, entered with 256 updates of settling gains (kp 1/8, ki 1/512)
after every shift, and run B started with 8 settling updates and run for 40
cycles. The model then gave 2.4, 1.0 and 1.9 MHz at tt, ss and ff with random
jitter of 1.9, 3.6 and 2.1 ps, but run B drifted by 0.55 ps a cycle after the
settling updates and read 21.7 ps against dj_dither's limit of 12. Run A at
the same time showed that the characterisation's preset (10.316 at tt) lies
0.15 to 0.2 unit above the code the dithered loop applies (9.98 to 10.15 over
its last 20 to 40 clk_mod cycles), so a gear this weak cannot hold run B's
start within its 36 cycles.

The tracking gear stays at kp 1/8 and ki 1/512, which keeps dj_dither met, and
track_bw is on the pending list with the figures above. A fix needs run B to
start from a settled loop, for example from a characterisation with the
modulator and DWA running open loop at the preset code, so that the weaker
gear can be measured without the preset's error.
