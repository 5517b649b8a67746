* behavioural stand-ins for closing the loop before the transistor blocks;
* bench use only, never part of the IP

* dco: f = fmax*1.35^(band - 1)/(1 + kc*coarse + kf*units), the plan's frequency plan at tt in band 1
.subckt dco b0 b1 c0 c1 c2 c3 c4 c5 c6 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 rst_n outp outn vdd vss
bband band vss v = (v(b0)+2*v(b1))/{vdd}
bcode code vss v = (1*v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5)+64*v(c6))/{vdd}
bunits units vss v = (v(u0)+v(u1)+v(u2)+v(u3)+v(u4)+v(u5)+v(u6)+v(u7)+v(u8)+v(u9)+v(u10)+v(u11)+v(u12)+v(u13)+v(u14)+v(u15))/{vdd}
bctl ctl vss v = 6.6*pow(1.35, v(band) - 1)/(1 + 0.01485*v(code) + 0.00198*v(units))
aosc ctl ph osc
.model osc d_osc cntl_array=[0 10] freq_array=[1e6 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
ainv ph phb inv
.model inv d_inverter rise_delay=1p fall_delay=1p
aout [ph phb] [outp outn] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
.ends dco

* div16: rising-edge dividers, fb toggles after the rising clk_mod edge, and
* div4 rises after every clk_mod edge
.subckt div16 clk div8 div16 div4 vdd vss
ain [clk] [dclk] adc
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ad4 dclk d4 f4
.model f4 d_fdiv div_factor=4 high_cycles=2 i_count=0 rise_delay=40p fall_delay=40p
ad8 dclk d8 f8
.model f8 d_fdiv div_factor=8 high_cycles=4 i_count=0 rise_delay=30p fall_delay=30p
ad16 d8 d16 f2
.model f2 d_fdiv div_factor=2 high_cycles=1 i_count=0 rise_delay=20p fall_delay=20p
aout [d8 d16 d4] [div8 div16 div4] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
.ends div16

* bbpd: fb sampled at the rising clk edge
.subckt bbpd clk fb early early_b vdd vss
ain [clk fb] [dclk dfb] adc
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aff dfb dclk zero zero q qb ff
.model ff d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p
azero zero pulldn
.model pulldn d_pulldown
aout [q qb] [early early_b] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
.ends bbpd

* retime_reg: captures on the falling clk_mod edge; reset to band 0, coarse 64, fine 7 while rst_n is low
.subckt retime_reg d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 clk_mod rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 vdd vss
ain [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 clk_mod rst_n] [dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dd10 dd11 dd12 dd13 dd14 dd15 dd16 dd17 dd18 dd19 dd20 dd21 dd22 dd23 dd24 ck drst_n] adc
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ainv ck ckb inv
arst drst_n drst inv
.model inv d_inverter rise_delay=1p fall_delay=1p
azero zero pulldn
.model pulldn d_pulldown
aff0 dd0 ckb zero drst qq0 nc0 ff
aff1 dd1 ckb zero drst qq1 nc1 ff
aff2 dd2 ckb zero drst qq2 nc2 ff
aff3 dd3 ckb zero drst qq3 nc3 ff
aff4 dd4 ckb zero drst qq4 nc4 ff
aff5 dd5 ckb zero drst qq5 nc5 ff
aff6 dd6 ckb drst zero qq6 nc6 ff
aff7 dd7 ckb drst zero qq7 nc7 ff
aff8 dd8 ckb drst zero qq8 nc8 ff
aff9 dd9 ckb drst zero qq9 nc9 ff
aff10 dd10 ckb drst zero qq10 nc10 ff
aff11 dd11 ckb drst zero qq11 nc11 ff
aff12 dd12 ckb drst zero qq12 nc12 ff
aff13 dd13 ckb drst zero qq13 nc13 ff
aff14 dd14 ckb zero drst qq14 nc14 ff
aff15 dd15 ckb zero drst qq15 nc15 ff
aff16 dd16 ckb zero drst qq16 nc16 ff
aff17 dd17 ckb zero drst qq17 nc17 ff
aff18 dd18 ckb zero drst qq18 nc18 ff
aff19 dd19 ckb zero drst qq19 nc19 ff
aff20 dd20 ckb zero drst qq20 nc20 ff
aff21 dd21 ckb zero drst qq21 nc21 ff
aff22 dd22 ckb zero drst qq22 nc22 ff
aff23 dd23 ckb zero drst qq23 nc23 ff
aff24 dd24 ckb zero drst qq24 nc24 ff
.model ff d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p
aout [qq0 qq1 qq2 qq3 qq4 qq5 qq6 qq7 qq8 qq9 qq10 qq11 qq12 qq13 qq14 qq15 qq16 qq17 qq18 qq19 qq20 qq21 qq22 qq23 qq24] [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
.ends retime_reg

* clk_gate: gp follows clkp and gn follows clkn while en is high; stopped, gp
* is low and gn high
.subckt clk_gate clkp clkn en gp gn vdd vss
ain [clkp clkn en] [dclkp dclkn den] adc
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aand [dclkp den] dgp and2
.model and2 d_and rise_delay=10p fall_delay=10p
ainv den denb inv
.model inv d_inverter rise_delay=1p fall_delay=1p
aor [dclkn denb] dgn or2
.model or2 d_or rise_delay=10p fall_delay=10p
aout [dgp dgn] [gp gn] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
.ends clk_gate

* out_buf: follows inp
.subckt out_buf inp inn out vdd vss
ain [inp] [din] adc
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aout [din] [out] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
.ends out_buf
