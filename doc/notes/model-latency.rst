Loop latency in the linear model
================================

The model's linearised loop, which gives the tracking bandwidth and the random
jitter figures, took the delay from a decision to the ring as 1.25 reference
periods. The logic took 1.75: the decision is captured one clk_mod period
after the rising fb edge, the filter updates one period later, the unit word
takes the new code on the edge after the update, and the retiming register
takes it on the falling edge after that, 3.5 clk_mod periods in all. The count
had left out the unit word's register. The time-domain runs of the model (lock,
tracking and settling) run the RTL itself and were never affected.

Cause: the constant was written down from the plan's stages rather than read
from the logic.

Fix: the held sum is now registered ahead of the modulator, which adds one
clk_mod period, so the logic takes 4.5 periods (2.25 reference periods), and
the model's constant is 2.25. ``tests/rtl/tb_latency.sv`` turns a decision in
thermometer mode, where the rounded code moves by a whole unit, counts the
clk_mod edges until the unit word changes (4), and the pytest case checks the
model's constant against that count, so the two can no longer part.

With the logic's new latency the model bench on the parameters of the CI run of
commit b9ea796 (``python3 model/bench.py run``, schematic tables) reads the
tracking bandwidth as 31.0, 28.2 and 28.1 MHz at tt, ss and ff (40.4, 30.7 and
34.5 MHz before), random jitter as 0.97, 0.96 and 0.83 ps dithered, and lock in
4.45, 4.58 and 3.75 us worst of 8 starts.
