`timescale 1ps/1ps

module tb_freeze;

  `include "check.svh"
  `include "harness.svh"

  parameter logic [19:0] INTEGRAL_RESET = 20'h70000;
  parameter bit GEAR_RESET = 1'b0;
  parameter bit MODE_RESET = 1'b0;
  parameter logic [1:0] BAND_RESET = 2'd0;
  parameter logic [6:0] COARSE_RESET = 7'd64;
  parameter int START_STATE = 1;

  `include "dut.svh"

  time last_ref_edge = 0;
  int steps_after_ref = 0;
  bit ref_stopped = 0;

  always @(posedge ref_clk)
    last_ref_edge = $time;

  // the update that carries the last edge's decision comes 3950 ps after it
  always @(dut.integral)
    if (ref_stopped && rst_n === 1'b1 && $time > last_ref_edge + 3950)
      steps_after_ref++;

  initial begin
    logic [19:0] held;

    #5000 rst_n = 1;
    early = 1;
    repeat (20) @(posedge fb);
    check(dut.integral > INTEGRAL_RESET, "integral climbs while ref runs");

    // stop the reference
    @(negedge ref_clk);
    ref_running = 0;
    ref_stopped = 1;
    repeat (3) @(posedge fb);
    held = dut.integral;
    check(steps_after_ref <= 1, $sformatf("at most one step on a decision with no ref edge (%0d)", steps_after_ref));

    repeat (50) @(posedge fb);
    check(dut.integral == held, "integral frozen with early high");
    check(dut.u_filter.proportional > 0, "proportional up with early high");

    early = 0;
    repeat (50) @(posedge fb);
    check(dut.integral == held, "integral frozen with early low");
    check(dut.u_filter.proportional < 0, "proportional follows early without ref");

    // restart it
    ref_stopped = 0;
    ref_running = 1;
    repeat (10) @(posedge fb);
    check(dut.integral < held, "integral resumes with ref");

    finish_bench("integral freeze");
  end

endmodule
