`timescale 1ps/1ps

module tb_fine_range;

  `include "check.svh"
  `include "harness.svh"

  parameter logic [19:0] INTEGRAL_RESET = 20'h10000;
  parameter bit GEAR_RESET = 1'b0;
  parameter bit MODE_RESET = 1'b0;
  parameter logic [1:0] BAND_RESET = 2'd0;
  parameter logic [6:0] COARSE_RESET = 7'd64;
  parameter int START_STATE = 1;
  parameter int BIAS = 50;

  `include "dut.svh"

  localparam int STATE_LIMIT = 4 * 65536;

  int code_wide, code_applied;
  int lowest = 99, highest = -99;

  // the fine code before the 4-bit truncation, and the DWA word it produces
  always @(posedge clk_mod)
    if (rst_n === 1'b1 && dut.running) begin
      code_wide = int'(dut.code_integer) + int'(dut.dither);
      if (!dut.mode) begin
        check(code_wide >= 0 && code_wide <= 15, $sformatf("fine code %0d within 0 to 15", code_wide));
        lowest = code_wide < lowest ? code_wide : lowest;
        highest = code_wide > highest ? code_wide : highest;
      end
      check(dut.code_integer >= 1 && dut.code_integer <= 13, "integer part within 1 to 13");
      check(dut.u_dsm.s1 < STATE_LIMIT && dut.u_dsm.s1 > -STATE_LIMIT
            && dut.u_dsm.s2 < STATE_LIMIT && dut.u_dsm.s2 > -STATE_LIMIT
            && dut.u_dsm.s3 < STATE_LIMIT && dut.u_dsm.s3 > -STATE_LIMIT, "modulator states bounded");
      code_applied = dut.mode ? int'(dut.code_rounded) : code_wide;
      #10;
      check(count_units(unit) == code_applied, "unit count equals the fine code");
    end

  // decisions biased toward the nearer clamp
  always @(posedge ref_clk)
    early <= #200 ($urandom_range(99, 0) < BIAS);

  initial begin
    #5000 rst_n = 1;
    repeat (20000) @(posedge clk_mod);
    $display("fine code range %0d to %0d", lowest, highest);
    finish_bench($sformatf("fine code range from %h with bias %0d", INTEGRAL_RESET, BIAS));
  end

endmodule
