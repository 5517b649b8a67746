pll_ctrl in d_cosim, output order
* Compile first, in the run folder:
*   iverilog -g2012 -o pll_cosim -s pll_cosim -P pll_cosim.BAND_RESET=2 -P pll_cosim.COARSE_RESET=66
*     -P pll_cosim.GEAR_RESET=1 -P pll_cosim.MODE_RESET=1 -P pll_cosim.START_STATE=2
*     -P pll_cosim.WRITE_AFTER=100 -P pll_cosim.WRITE_ADDR=8 -P pll_cosim.WRITE_DATA=2
*     tb/cosim/pll_cosim.sv rtl/*.sv
* Thermometer mode at an integral of 7 gives units 0 to 6, and band 2 and coarse 66 are not
* symmetric. The loop starts one update short of lock, the write after 100 clk_mod edges
* selects the bypass (lock low, out_en high), and the reference stops at 250 ns (ref_lost).

.param vdd=0.7 tclk=2n

* inputs
vrst rst_src 0 pwl(0 0 10n 0 10.015n {vdd})
vrefp ref_run 0 pulse(0 {vdd} 1.05n 15p 15p {2*tclk/2-15p} {2*tclk})
bref ref_src 0 v = v(ref_run) * u(250n - time)
vfb fb_src 0 pulse(0 {vdd} 1.05n 15p 15p {2*tclk/2-15p} {2*tclk})
vclk clk_src 0 pulse(0 {vdd} 1n 15p 15p {tclk/2-15p} {tclk})
vdiv4 div4_src 0 pulse(0 {vdd} 1.01n 15p 15p {tclk/4-15p} {tclk/2})
vearly early_src 0 0
vstop stop_src 0 0
rrst rst_src rst 100
rref ref_src ref 100
rfb fb_src fb 100
rclk clk_src clk 100
rdiv4 div4_src div4 100
rearly early_src early 100
rstop stop_src stop 100

.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=15p t_fall=15p)
.model dut d_cosim simulation="ivlng" sim_args=["pll_cosim"] delay=200p

aadc [rst ref fb clk div4 early stop] [d_rst d_ref d_fb d_clk d_div4 d_early d_stop] adc
adut [d_rst d_ref d_fb d_clk d_div4 d_early d_stop]
+ [d_b1 d_b0
+  d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+  d_u15 d_u14 d_u13 d_u12 d_u11 d_u10 d_u9 d_u8 d_u7 d_u6 d_u5 d_u4 d_u3 d_u2 d_u1 d_u0
+  d_out_en d_lock d_ref_lost d_cal_fail] dut
adac [d_b1 d_b0
+  d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+  d_u15 d_u14 d_u13 d_u12 d_u11 d_u10 d_u9 d_u8 d_u7 d_u6 d_u5 d_u4 d_u3 d_u2 d_u1 d_u0
+  d_out_en d_lock d_ref_lost d_cal_fail]
+ [b1 b0
+  c6 c5 c4 c3 c2 c1 c0
+  u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0
+  out_en lock ref_lost cal_fail] dac

* outputs loaded so that they are analog nodes
rb1 b1 0 100k
rb0 b0 0 100k
rc6 c6 0 100k
rc5 c5 0 100k
rc4 c4 0 100k
rc3 c3 0 100k
rc2 c2 0 100k
rc1 c1 0 100k
rc0 c0 0 100k
ru15 u15 0 100k
ru14 u14 0 100k
ru13 u13 0 100k
ru12 u12 0 100k
ru11 u11 0 100k
ru10 u10 0 100k
ru9 u9 0 100k
ru8 u8 0 100k
ru7 u7 0 100k
ru6 u6 0 100k
ru5 u5 0 100k
ru4 u4 0 100k
ru3 u3 0 100k
ru2 u2 0 100k
ru1 u1 0 100k
ru0 u0 0 100k
rout_en out_en 0 100k
rlock lock 0 100k
rref_lost ref_lost 0 100k
rcal_fail cal_fail 0 100k

.control
set num_threads=1
tran 5p 400n
foreach time 100n 395n
  echo "bits at $time"
  foreach node b1 b0 c6 c5 c4 c3 c2 c1 c0 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0 out_en lock ref_lost cal_fail
    meas tran level find v($node) at=$time
    echo "bit $time $node $&level"
  end
end
.endc

.end
