.subckt retime_reg d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 clk_mod rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 vdd vss

* clock phases
* reset holds the master closed and the slave open, so the reset node of every
* flop meets no fight and the release itself never makes a capture edge
* nand of four fins, drives the 25 slave passes, the 25 master pmos and the phase inverter
Nclk_pa clkb clk_mod vdd vdd pmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07
Nclk_pb clkb rst_n vdd vdd pmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07
Nclk_na clkb clk_mod nand vss nmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07
Nclk_nb nand rst_n vss vss nmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07
* four fins drive the 25 master nmos
Nclk_p clk clkb vdd vdd pmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07
Nclk_n clk clkb vss vss nmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07

* active-high reset of the flops that clear
* two fins for 17 gates, its timing is not critical
Nrst_p rst rst_n vdd vdd pmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07
Nrst_n rst rst_n vss vss nmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07

Cw_clkb clkb vss {cwire*cap_scale}
Cw_nand nand vss {cwire*cap_scale}
Cw_clk clk vss {cwire*cap_scale}
Cw_rst rst vss {cwire*cap_scale}

* coarse 0 to 6, reset to 64
x0 d0 clk clkb rst q0 vdd vss retime_ff
x1 d1 clk clkb rst q1 vdd vss retime_ff
x2 d2 clk clkb rst q2 vdd vss retime_ff
x3 d3 clk clkb rst q3 vdd vss retime_ff
x4 d4 clk clkb rst q4 vdd vss retime_ff
x5 d5 clk clkb rst q5 vdd vss retime_ff
x6 d6 clk clkb rst_n q6 vdd vss retime_ff_set

* fine units 0 to 15, reset to the pattern of fine code 7
x7 d7 clk clkb rst_n q7 vdd vss retime_ff_set
x8 d8 clk clkb rst_n q8 vdd vss retime_ff_set
x9 d9 clk clkb rst_n q9 vdd vss retime_ff_set
x10 d10 clk clkb rst_n q10 vdd vss retime_ff_set
x11 d11 clk clkb rst_n q11 vdd vss retime_ff_set
x12 d12 clk clkb rst_n q12 vdd vss retime_ff_set
x13 d13 clk clkb rst_n q13 vdd vss retime_ff_set
x14 d14 clk clkb rst q14 vdd vss retime_ff
x15 d15 clk clkb rst q15 vdd vss retime_ff
x16 d16 clk clkb rst q16 vdd vss retime_ff
x17 d17 clk clkb rst q17 vdd vss retime_ff
x18 d18 clk clkb rst q18 vdd vss retime_ff
x19 d19 clk clkb rst q19 vdd vss retime_ff
x20 d20 clk clkb rst q20 vdd vss retime_ff
x21 d21 clk clkb rst q21 vdd vss retime_ff
x22 d22 clk clkb rst q22 vdd vss retime_ff

* band 0 and 1, reset to band 0
x23 d23 clk clkb rst q23 vdd vss retime_ff
x24 d24 clk clkb rst q24 vdd vss retime_ff

.ends
