.subckt div16 clk div8 div16 div4 vdd vss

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

* div4 tap
* q2 clocks the third stage, so div8 moves 17 to 48 ps after a rising q2.
* Eight inverters put div4 11 to 40 ps after every div8 edge at tt, ss, ff
* and the crossings, where six left under 2 ps at ff and four led div8
* one fin, the least load on q2
Nd4_1p chain1 q2 vdd vdd pmos_lvt nfin=1 l=20n asej=4.59e-16 adej=4.59e-16 psej=8.8e-08 pdej=8.8e-08
Nd4_1n chain1 q2 vss vss nmos_lvt nfin=1 l=20n asej=4.59e-16 adej=4.59e-16 psej=8.8e-08 pdej=8.8e-08
* one fin, the most delay per device
Nd4_2p chain2 chain1 vdd vdd pmos_lvt nfin=1 l=20n asej=4.59e-16 adej=4.59e-16 psej=8.8e-08 pdej=8.8e-08
Nd4_2n chain2 chain1 vss vss nmos_lvt nfin=1 l=20n asej=4.59e-16 adej=4.59e-16 psej=8.8e-08 pdej=8.8e-08
Nd4_3p chain3 chain2 vdd vdd pmos_lvt nfin=1 l=20n asej=4.59e-16 adej=4.59e-16 psej=8.8e-08 pdej=8.8e-08
Nd4_3n chain3 chain2 vss vss nmos_lvt nfin=1 l=20n asej=4.59e-16 adej=4.59e-16 psej=8.8e-08 pdej=8.8e-08
Nd4_4p chain4 chain3 vdd vdd pmos_lvt nfin=1 l=20n asej=4.59e-16 adej=4.59e-16 psej=8.8e-08 pdej=8.8e-08
Nd4_4n chain4 chain3 vss vss nmos_lvt nfin=1 l=20n asej=4.59e-16 adej=4.59e-16 psej=8.8e-08 pdej=8.8e-08
Nd4_5p chain5 chain4 vdd vdd pmos_lvt nfin=1 l=20n asej=4.59e-16 adej=4.59e-16 psej=8.8e-08 pdej=8.8e-08
Nd4_5n chain5 chain4 vss vss nmos_lvt nfin=1 l=20n asej=4.59e-16 adej=4.59e-16 psej=8.8e-08 pdej=8.8e-08
Nd4_6p chain6 chain5 vdd vdd pmos_lvt nfin=1 l=20n asej=4.59e-16 adej=4.59e-16 psej=8.8e-08 pdej=8.8e-08
Nd4_6n chain6 chain5 vss vss nmos_lvt nfin=1 l=20n asej=4.59e-16 adej=4.59e-16 psej=8.8e-08 pdej=8.8e-08
Nd4_7p chain7 chain6 vdd vdd pmos_lvt nfin=1 l=20n asej=4.59e-16 adej=4.59e-16 psej=8.8e-08 pdej=8.8e-08
Nd4_7n chain7 chain6 vss vss nmos_lvt nfin=1 l=20n asej=4.59e-16 adej=4.59e-16 psej=8.8e-08 pdej=8.8e-08
* two fins drive the logic's input with edges like div8 and div16
Nd4_8p div4 chain7 vdd vdd pmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07
Nd4_8n div4 chain7 vss vss nmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07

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
Cchain1 chain1 vss {cwire*cap_scale}
Cchain2 chain2 vss {cwire*cap_scale}
Cchain3 chain3 vss {cwire*cap_scale}
Cchain4 chain4 vss {cwire*cap_scale}
Cchain5 chain5 vss {cwire*cap_scale}
Cchain6 chain6 vss {cwire*cap_scale}
Cchain7 chain7 vss {cwire*cap_scale}

.ends
