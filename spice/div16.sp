.subckt div16 clk div8 div16 vdd vss

* input inverter
* the ring edge is squared here because a tspc stage clocked by a slow
* falling edge discharges qb while b precharges and toggles twice a cycle
Nin_p ck clk vdd vdd pmos_lvt nfin=1 l=20n asej=4.59e-16 adej=4.59e-16 psej=8.8e-08 pdej=8.8e-08
Nin_n ck clk vss vss nmos_lvt nfin=1 l=20n asej=4.59e-16 adej=4.59e-16 psej=8.8e-08 pdej=8.8e-08

* ripple chain
x1 ck q1 qb1 vdd vss tspc_div2
x2 q1 q2 qb2 vdd vss tspc_div2
x3 q2 q3 qb3 vdd vss tspc_div2
x4 q3 q4 qb4 vdd vss tspc_div2

* output buffers
* both buffers invert qb, so div8 rises with the clock of the last stage
* and div16 moves one stage delay after it
Nd8_p div8 qb3 vdd vdd pmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07
Nd8_n div8 qb3 vss vss nmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07
Nd16_p div16 qb4 vdd vdd pmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07
Nd16_n div16 qb4 vss vss nmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07

* wire load
Cck ck vss {cwire*cap_scale}
Cq1 q1 vss {cwire*cap_scale}
Cqb1 qb1 vss {cwire*cap_scale}
Cq2 q2 vss {cwire*cap_scale}
Cqb2 qb2 vss {cwire*cap_scale}
Cq3 q3 vss {cwire*cap_scale}
Cqb3 qb3 vss {cwire*cap_scale}
Cq4 q4 vss {cwire*cap_scale}
Cqb4 qb4 vss {cwire*cap_scale}

.ends
