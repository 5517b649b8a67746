retiming register setup and hold
.param period=0.8n
.include header.spice
.include cells.spice
.include $ROOT/spice/retime_reg.sp

vdd vdd 0 {vdd}

* clk_mod through a copy of the div8 buffer, rising at 0.5 and falling at 1 period
vclk src 0 pulse {vdd} 0 {period/2} 20p 20p {period/2-20p} {period}
rclk src clkin 100
Ndp clk_mod clkin vdd vdd pmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07
Ndn clk_mod clkin 0 0 nmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07
cclkin clkin 0 {cwire*cap_scale}
cclk clk_mod 0 {cwire*cap_scale}

* reset released while clk_mod is high, a quarter period before the first capture
vrst rst_src 0 pwl(0 0 {0.75*period} 0 {0.75*period+15p} {vdd})
rrst rst_src rst_n 1k
crst rst_n 0 {cwire*cap_scale}

* each bit moves its data 5 ps later than the one before, from 60 ps early to 60 ps late around falls 3 and 4
* rising data is captured at fall 3 when early enough, falling data at fall 4
vd0 sd0 0 pulse 0 {vdd} {3*period-60p-7.5p} 15p 15p {period-15p} {100*period}
rd0 sd0 d0 1k
cd0 d0 0 {cwire*cap_scale}
vd1 sd1 0 pulse 0 {vdd} {3*period-55p-7.5p} 15p 15p {period-15p} {100*period}
rd1 sd1 d1 1k
cd1 d1 0 {cwire*cap_scale}
vd2 sd2 0 pulse 0 {vdd} {3*period-50p-7.5p} 15p 15p {period-15p} {100*period}
rd2 sd2 d2 1k
cd2 d2 0 {cwire*cap_scale}
vd3 sd3 0 pulse 0 {vdd} {3*period-45p-7.5p} 15p 15p {period-15p} {100*period}
rd3 sd3 d3 1k
cd3 d3 0 {cwire*cap_scale}
vd4 sd4 0 pulse 0 {vdd} {3*period-40p-7.5p} 15p 15p {period-15p} {100*period}
rd4 sd4 d4 1k
cd4 d4 0 {cwire*cap_scale}
vd5 sd5 0 pulse 0 {vdd} {3*period-35p-7.5p} 15p 15p {period-15p} {100*period}
rd5 sd5 d5 1k
cd5 d5 0 {cwire*cap_scale}
vd6 sd6 0 pulse 0 {vdd} {3*period-30p-7.5p} 15p 15p {period-15p} {100*period}
rd6 sd6 d6 1k
cd6 d6 0 {cwire*cap_scale}
vd7 sd7 0 pulse 0 {vdd} {3*period-25p-7.5p} 15p 15p {period-15p} {100*period}
rd7 sd7 d7 1k
cd7 d7 0 {cwire*cap_scale}
vd8 sd8 0 pulse 0 {vdd} {3*period-20p-7.5p} 15p 15p {period-15p} {100*period}
rd8 sd8 d8 1k
cd8 d8 0 {cwire*cap_scale}
vd9 sd9 0 pulse 0 {vdd} {3*period-15p-7.5p} 15p 15p {period-15p} {100*period}
rd9 sd9 d9 1k
cd9 d9 0 {cwire*cap_scale}
vd10 sd10 0 pulse 0 {vdd} {3*period-10p-7.5p} 15p 15p {period-15p} {100*period}
rd10 sd10 d10 1k
cd10 d10 0 {cwire*cap_scale}
vd11 sd11 0 pulse 0 {vdd} {3*period-5p-7.5p} 15p 15p {period-15p} {100*period}
rd11 sd11 d11 1k
cd11 d11 0 {cwire*cap_scale}
vd12 sd12 0 pulse 0 {vdd} {3*period+0p-7.5p} 15p 15p {period-15p} {100*period}
rd12 sd12 d12 1k
cd12 d12 0 {cwire*cap_scale}
vd13 sd13 0 pulse 0 {vdd} {3*period+5p-7.5p} 15p 15p {period-15p} {100*period}
rd13 sd13 d13 1k
cd13 d13 0 {cwire*cap_scale}
vd14 sd14 0 pulse 0 {vdd} {3*period+10p-7.5p} 15p 15p {period-15p} {100*period}
rd14 sd14 d14 1k
cd14 d14 0 {cwire*cap_scale}
vd15 sd15 0 pulse 0 {vdd} {3*period+15p-7.5p} 15p 15p {period-15p} {100*period}
rd15 sd15 d15 1k
cd15 d15 0 {cwire*cap_scale}
vd16 sd16 0 pulse 0 {vdd} {3*period+20p-7.5p} 15p 15p {period-15p} {100*period}
rd16 sd16 d16 1k
cd16 d16 0 {cwire*cap_scale}
vd17 sd17 0 pulse 0 {vdd} {3*period+25p-7.5p} 15p 15p {period-15p} {100*period}
rd17 sd17 d17 1k
cd17 d17 0 {cwire*cap_scale}
vd18 sd18 0 pulse 0 {vdd} {3*period+30p-7.5p} 15p 15p {period-15p} {100*period}
rd18 sd18 d18 1k
cd18 d18 0 {cwire*cap_scale}
vd19 sd19 0 pulse 0 {vdd} {3*period+35p-7.5p} 15p 15p {period-15p} {100*period}
rd19 sd19 d19 1k
cd19 d19 0 {cwire*cap_scale}
vd20 sd20 0 pulse 0 {vdd} {3*period+40p-7.5p} 15p 15p {period-15p} {100*period}
rd20 sd20 d20 1k
cd20 d20 0 {cwire*cap_scale}
vd21 sd21 0 pulse 0 {vdd} {3*period+45p-7.5p} 15p 15p {period-15p} {100*period}
rd21 sd21 d21 1k
cd21 d21 0 {cwire*cap_scale}
vd22 sd22 0 pulse 0 {vdd} {3*period+50p-7.5p} 15p 15p {period-15p} {100*period}
rd22 sd22 d22 1k
cd22 d22 0 {cwire*cap_scale}
vd23 sd23 0 pulse 0 {vdd} {3*period+55p-7.5p} 15p 15p {period-15p} {100*period}
rd23 sd23 d23 1k
cd23 d23 0 {cwire*cap_scale}
vd24 sd24 0 pulse 0 {vdd} {3*period+60p-7.5p} 15p 15p {period-15p} {100*period}
rd24 sd24 d24 1k
cd24 d24 0 {cwire*cap_scale}

xreg d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 clk_mod rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 vdd 0 retime_reg

* loads: a bank driver on q0, a band driver on q24, gate equivalents elsewhere
xload0 q0 o0 vdd 0 bank_drv
xload24 q24 o24 o24_n vdd 0 band_drv
co0 o0 0 {cwire*cap_scale}
co24 o24 0 {cwire*cap_scale}
co24_n o24_n 0 {cwire*cap_scale}
cq0 q0 0 {cwire*cap_scale}
cq24 q24 0 {cwire*cap_scale}
cq1 q1 0 {(0.24f+cwire)*cap_scale}
cq2 q2 0 {(0.24f+cwire)*cap_scale}
cq3 q3 0 {(0.24f+cwire)*cap_scale}
cq4 q4 0 {(0.24f+cwire)*cap_scale}
cq5 q5 0 {(0.24f+cwire)*cap_scale}
cq6 q6 0 {(0.24f+cwire)*cap_scale}
cq7 q7 0 {(0.24f+cwire)*cap_scale}
cq8 q8 0 {(0.24f+cwire)*cap_scale}
cq9 q9 0 {(0.24f+cwire)*cap_scale}
cq10 q10 0 {(0.24f+cwire)*cap_scale}
cq11 q11 0 {(0.24f+cwire)*cap_scale}
cq12 q12 0 {(0.24f+cwire)*cap_scale}
cq13 q13 0 {(0.24f+cwire)*cap_scale}
cq14 q14 0 {(0.24f+cwire)*cap_scale}
cq15 q15 0 {(0.24f+cwire)*cap_scale}
cq16 q16 0 {(0.24f+cwire)*cap_scale}
cq17 q17 0 {(0.24f+cwire)*cap_scale}
cq18 q18 0 {(0.24f+cwire)*cap_scale}
cq19 q19 0 {(0.24f+cwire)*cap_scale}
cq20 q20 0 {(0.24f+cwire)*cap_scale}
cq21 q21 0 {(0.24f+cwire)*cap_scale}
cq22 q22 0 {(0.24f+cwire)*cap_scale}
cq23 q23 0 {(0.24f+cwire)*cap_scale}

* reset code on the master nodes, which the reset devices hold anyway
.ic v(xreg.x0.m)=0 v(xreg.x1.m)=0 v(xreg.x2.m)=0 v(xreg.x3.m)=0 v(xreg.x4.m)=0 v(xreg.x5.m)=0 v(xreg.x6.m)={vdd} v(xreg.x7.m)={vdd} v(xreg.x8.m)={vdd}
.ic v(xreg.x9.m)={vdd} v(xreg.x10.m)={vdd} v(xreg.x11.m)={vdd} v(xreg.x12.m)={vdd} v(xreg.x13.m)={vdd} v(xreg.x14.m)=0 v(xreg.x15.m)=0 v(xreg.x16.m)=0 v(xreg.x17.m)=0
.ic v(xreg.x18.m)=0 v(xreg.x19.m)=0 v(xreg.x20.m)=0 v(xreg.x21.m)=0 v(xreg.x22.m)=0 v(xreg.x23.m)=0 v(xreg.x24.m)=0
.option rshunt=1e11 noopiter

* at ff with a 400 MHz clk_mod, trap stopped on timestep too small at 9.93 ns on
* vdd's branch, as a data bit fell, at the default abstol of 1 pA; at 0.1 pA it runs
* through, and the margins equal those of a copy under gear to 0.01 ps
.options abstol=1e-13
.tran 1p {5*period}

.control
run

meas tran e1 when v(clk_mod)={vdd/2} fall=3
meas tran e2 when v(clk_mod)={vdd/2} fall=4
let thr = v(vdd)[0]/2
let s1 = e1 + (e2 - e1)/2
let s2 = e2 + (e2 - e1)/2
let lead_rise = vector(25)
let lead_fall = vector(25)
let took_rise = vector(25)
let took_fall = vector(25)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  meas tran tr when v(d$k)={vdd/2} rise=1
  meas tran tf when v(d$k)={vdd/2} fall=1
  meas tran qa find v(q$k) at=$&s1
  meas tran qb find v(q$k) at=$&s2
  let lead_rise[$k] = e1 - tr
  let lead_fall[$k] = e2 - tf
  let took_rise[$k] = qa gt thr
  let took_fall[$k] = qb lt thr
end

* setup is the least lead still captured, hold the least lag no longer captured
* the sweep must hold both outcomes, or the figures are its ends
let window_ok = (vecmax(took_rise) eq 1) and (vecmin(took_rise) eq 0) and (vecmax(took_fall) eq 1) and (vecmin(took_fall) eq 0)
let setup_rise_ps = vecmin(lead_rise + (1 - took_rise))*1e12
let hold_rise_ps = vecmin(-lead_rise + took_rise)*1e12
let setup_fall_ps = vecmin(lead_fall + (1 - took_fall))*1e12
let hold_fall_ps = vecmin(-lead_fall + took_fall)*1e12

* margins against data that moves 0.2 ns after the rising clk_mod
let available_setup_ps = (e2 - e1)/2*1e12 - 200 - 7.5
let available_hold_ps = (e2 - e1)/2*1e12 + 200 + 7.5
let setup_margin_ps = available_setup_ps - max(setup_rise_ps, setup_fall_ps)
let hold_margin_ps = available_hold_ps - max(hold_rise_ps, hold_fall_ps)
print window_ok setup_rise_ps hold_rise_ps setup_fall_ps hold_fall_ps setup_margin_ps hold_margin_ps
rusage
.endc
.end
