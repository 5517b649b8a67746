retiming register: reset, clock stop and capture
.param period=2.5n stop=5n
.include header.spice
.include cells.spice
.include $ROOT/spice/retime_reg.sp

.param release=3n start={release+stop}
.csparam release={release} start={start}

vdd vdd 0 {vdd}

* clk_mod through a copy of the div8 buffer
* high for the first half of the reset, then low through the stop after release
vstop stop 0 pwl(0 0 1.5n 0 1.52n {vdd})
vclk src stop pulse 0 {-vdd} {start} 20p 20p {period/2-20p} {period}
rclk src clkin 100
Ndp clk_mod clkin vdd vdd pmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07
Ndn clk_mod clkin 0 0 nmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07
cclkin clkin 0 {cwire*cap_scale}
cclk clk_mod 0 {cwire*cap_scale}

vrst rst_src 0 pwl(0 0 {release} 0 {release+15p} {vdd})
rrst rst_src rst_n 1k
crst rst_n 0 {cwire*cap_scale}

* logic outputs at the reset code until the clock starts, then 15 ps edges through 1 kohm 0.2 ns after the rising clk_mod
* bits 0 to 12 toggle every cycle, 13 to 24 hold for three cycles
vd0 sd0 0 pulse 0 {vdd} {start+0.2n} 15p 15p {period-15p} {2*period}
rd0 sd0 d0 1k
cd0 d0 0 {cwire*cap_scale}
vd1 sd1 0 pulse 0 {vdd} {start+0.2n} 15p 15p {period-15p} {2*period}
rd1 sd1 d1 1k
cd1 d1 0 {cwire*cap_scale}
vd2 sd2 0 pulse 0 {vdd} {start+0.2n} 15p 15p {period-15p} {2*period}
rd2 sd2 d2 1k
cd2 d2 0 {cwire*cap_scale}
vd3 sd3 0 pulse 0 {vdd} {start+0.2n} 15p 15p {period-15p} {2*period}
rd3 sd3 d3 1k
cd3 d3 0 {cwire*cap_scale}
vd4 sd4 0 pulse 0 {vdd} {start+0.2n} 15p 15p {period-15p} {2*period}
rd4 sd4 d4 1k
cd4 d4 0 {cwire*cap_scale}
vd5 sd5 0 pulse 0 {vdd} {start+0.2n} 15p 15p {period-15p} {2*period}
rd5 sd5 d5 1k
cd5 d5 0 {cwire*cap_scale}
vd6 sd6 0 pulse {vdd} 0 {start+0.2n} 15p 15p {period-15p} {2*period}
rd6 sd6 d6 1k
cd6 d6 0 {cwire*cap_scale}
vd7 sd7 0 pulse {vdd} 0 {start+0.2n} 15p 15p {period-15p} {2*period}
rd7 sd7 d7 1k
cd7 d7 0 {cwire*cap_scale}
vd8 sd8 0 pulse {vdd} 0 {start+0.2n} 15p 15p {period-15p} {2*period}
rd8 sd8 d8 1k
cd8 d8 0 {cwire*cap_scale}
vd9 sd9 0 pulse {vdd} 0 {start+0.2n} 15p 15p {period-15p} {2*period}
rd9 sd9 d9 1k
cd9 d9 0 {cwire*cap_scale}
vd10 sd10 0 pulse {vdd} 0 {start+0.2n} 15p 15p {period-15p} {2*period}
rd10 sd10 d10 1k
cd10 d10 0 {cwire*cap_scale}
vd11 sd11 0 pulse {vdd} 0 {start+0.2n} 15p 15p {period-15p} {2*period}
rd11 sd11 d11 1k
cd11 d11 0 {cwire*cap_scale}
vd12 sd12 0 pulse {vdd} 0 {start+0.2n} 15p 15p {period-15p} {2*period}
rd12 sd12 d12 1k
cd12 d12 0 {cwire*cap_scale}
vd13 sd13 0 pulse {vdd} 0 {start+0.2n} 15p 15p {3*period-15p} {6*period}
rd13 sd13 d13 1k
cd13 d13 0 {cwire*cap_scale}
vd14 sd14 0 pulse 0 {vdd} {start+0.2n} 15p 15p {3*period-15p} {6*period}
rd14 sd14 d14 1k
cd14 d14 0 {cwire*cap_scale}
vd15 sd15 0 pulse 0 {vdd} {start+0.2n} 15p 15p {3*period-15p} {6*period}
rd15 sd15 d15 1k
cd15 d15 0 {cwire*cap_scale}
vd16 sd16 0 pulse 0 {vdd} {start+0.2n} 15p 15p {3*period-15p} {6*period}
rd16 sd16 d16 1k
cd16 d16 0 {cwire*cap_scale}
vd17 sd17 0 pulse 0 {vdd} {start+0.2n} 15p 15p {3*period-15p} {6*period}
rd17 sd17 d17 1k
cd17 d17 0 {cwire*cap_scale}
vd18 sd18 0 pulse 0 {vdd} {start+0.2n} 15p 15p {3*period-15p} {6*period}
rd18 sd18 d18 1k
cd18 d18 0 {cwire*cap_scale}
vd19 sd19 0 pulse 0 {vdd} {start+0.2n} 15p 15p {3*period-15p} {6*period}
rd19 sd19 d19 1k
cd19 d19 0 {cwire*cap_scale}
vd20 sd20 0 pulse 0 {vdd} {start+0.2n} 15p 15p {3*period-15p} {6*period}
rd20 sd20 d20 1k
cd20 d20 0 {cwire*cap_scale}
vd21 sd21 0 pulse 0 {vdd} {start+0.2n} 15p 15p {3*period-15p} {6*period}
rd21 sd21 d21 1k
cd21 d21 0 {cwire*cap_scale}
vd22 sd22 0 pulse 0 {vdd} {start+0.2n} 15p 15p {3*period-15p} {6*period}
rd22 sd22 d22 1k
cd22 d22 0 {cwire*cap_scale}
vd23 sd23 0 pulse 0 {vdd} {start+0.2n} 15p 15p {3*period-15p} {6*period}
rd23 sd23 d23 1k
cd23 d23 0 {cwire*cap_scale}
vd24 sd24 0 pulse 0 {vdd} {start+0.2n} 15p 15p {3*period-15p} {6*period}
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

* powered up holding the inverse of the reset code
.ic v(xreg.x0.m)={vdd} v(xreg.x1.m)={vdd} v(xreg.x2.m)={vdd} v(xreg.x3.m)={vdd} v(xreg.x4.m)={vdd} v(xreg.x5.m)={vdd} v(xreg.x6.m)=0 v(xreg.x7.m)=0 v(xreg.x8.m)=0
.ic v(xreg.x9.m)=0 v(xreg.x10.m)=0 v(xreg.x11.m)=0 v(xreg.x12.m)=0 v(xreg.x13.m)=0 v(xreg.x14.m)={vdd} v(xreg.x15.m)={vdd} v(xreg.x16.m)={vdd} v(xreg.x17.m)={vdd}
.ic v(xreg.x18.m)={vdd} v(xreg.x19.m)={vdd} v(xreg.x20.m)={vdd} v(xreg.x21.m)={vdd} v(xreg.x22.m)={vdd} v(xreg.x23.m)={vdd} v(xreg.x24.m)={vdd}

.tran 1p {start+10.5*period}

.control
run
let thr = v(vdd)[0]/2
let reset_level = vector(25)*0
let reset_level[6] = 1
let reset_level[7] = 1
let reset_level[8] = 1
let reset_level[9] = 1
let reset_level[10] = 1
let reset_level[11] = 1
let reset_level[12] = 1
let reset_level[13] = 1

* reset code before release and at the end of the clock stop
let t_reset = release - 10p
let t_stop = start - 10p
let reset_errors = 0
let stop_errors = 0
let stop_droop = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  meas tran qr find v(q$k) at=$&t_reset
  meas tran qs find v(q$k) at=$&t_stop
  meas tran qmax max v(q$k) from=$&release to=$&start
  meas tran qmin min v(q$k) from=$&release to=$&start
  let reset_errors = reset_errors + ((qr gt thr) ne reset_level[$k])
  let stop_errors = stop_errors + ((qs gt thr) ne reset_level[$k])
  let droop = reset_level[$k]*(v(vdd)[0] - qmin) + (1 - reset_level[$k])*qmax
  let stop_droop = max(stop_droop, droop)
end
let stop_droop_mv = stop_droop*1e3

* every bit against the data at its edge, read one period later
let errors = 0
meas tran e1 when v(clk_mod)={vdd/2} fall=1 td=$&start
meas tran e2 when v(clk_mod)={vdd/2} fall=2 td=$&start
let per = e2 - e1
foreach n 1 2 3 4 5 6 7 8 9
  meas tran edge when v(clk_mod)={vdd/2} fall=$n td=$&start
  let next = edge + per
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
    meas tran dv find v(d$k) at=$&edge
    meas tran qv find v(q$k) at=$&next
    let errors = errors + ((dv gt thr) ne (qv gt thr))
  end
end

* clk_mod fall to q, bit 0 rises after fall 3 and falls after fall 4
meas tran e3 when v(clk_mod)={vdd/2} fall=3 td=$&start
meas tran e4 when v(clk_mod)={vdd/2} fall=4 td=$&start
meas tran qr when v(q0)={vdd/2} rise=1 from=$&e3
meas tran qf when v(q0)={vdd/2} fall=1 from=$&e4
let fall_to_q_rise_ps = (qr - e3)*1e12
let fall_to_q_fall_ps = (qf - e4)*1e12

* held levels, bit 13 is low from fall 1 to fall 4 and high from fall 4 to fall 7
meas tran e7 when v(clk_mod)={vdd/2} fall=7 td=$&start
let h1 = e1 + 150p
let h2 = e4 + 150p
meas tran low_max max v(q13) from=$&h1 to=$&e4
meas tran high_min min v(q13) from=$&h2 to=$&e7
let droop_low_mv = low_max*1e3
let droop_high_mv = (v(vdd)[0] - high_min)*1e3
meas tran ck10 when v(xreg.clk)={0.1*vdd} rise=1 from=$&e3
meas tran ck90 when v(xreg.clk)={0.9*vdd} rise=1 from=$&e3
let clock_rise_ps = (ck90 - ck10)*1e12
print reset_errors stop_errors stop_droop_mv errors clock_rise_ps fall_to_q_rise_ps fall_to_q_fall_ps droop_low_mv droop_high_mv
rusage
.endc
.end
