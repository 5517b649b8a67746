Reading the divider at a reference edge
=======================================

The search's count takes {fb, clk_mod, div4} at the reference edges of each
window and reads the quarter of the clk_mod period from clk_mod and div4. In the
ripple divider the third stage is clocked by q2, so q2 moves one stage delay
before div8 (clk_mod). A tap taken straight from q2 therefore moves before the
clk_mod edge it belongs to, and a reference edge between the two reads div4
new and clk_mod old, two quarters wrong.

Attempts, each with an ideal input clock at tt, ss and ff:

1. Four inverters from q2: div4 still came before clk_mod at tt.
2. Six inverters: div4 came 1.8 ps after clk_mod at ff and 5.6 ps at ss, too
   little against the flops' setup window.
3. Seven inverters from qb2: 0.9 ps after clk_mod at ff.

Fix: eight inverters from q2, seven of 1 fin and a 2-fin output (16 devices,
the analog top from 787 to 803). The divider bench (``make divider_sweep
CORNER=...``) runs the divider on the ring at coarse 0 in the highest band the
search reaches and reads the three levels every 0.25 ps across one divider
cycle. Each div4 edge comes 15.7 to 25.9 ps after its clk_mod edge at tt,
23.3 to 40.2 ps at ss and 10.7 to 16.7 ps at ff, and at most 0.146 of a quarter,
and no reading is more than one quarter wrong at any corner or crossing
(schematic, runs of the divider bench on this design). The extra load on q2
delays div8 and div16 by 1.6 to 2.6 ps.
