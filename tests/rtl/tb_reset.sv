`timescale 1ps/1ps

module tb_reset;

  `include "check.svh"
  `include "harness.svh"

  parameter logic [1:0] BAND_RESET = 2'd0;
  parameter logic [6:0] COARSE_RESET = 7'd64;
  parameter logic [19:0] INTEGRAL_RESET = 20'h70000;
  parameter bit GEAR_RESET = 1'b0;
  parameter bit MODE_RESET = 1'b0;
  parameter int START_STATE = 0;

  `include "dut.svh"

  logic [28:0] outputs;
  assign outputs = {band, coarse, unit, out_en, lock, ref_lost, cal_fail};

  bit watching = 0;
  string phase = "reset";

  // sample every output 100 ps apart
  initial begin
    #1;
    watching = 1;
  end

  always #100
    if (watching)
      check(^outputs !== 1'bx, $sformatf("outputs known during %s (%b)", phase, outputs));

  always @(negedge clk_mod)
    early <= #($urandom_range(1900, 100)) $urandom_range(1, 0);

  initial begin
    #21337 rst_n = 1;
    phase = "run";
    check(coarse == 7'd64 && band == 2'd0, "band 0 and coarse 64 at release");

    repeat (3000) @(posedge clk_mod);
    write_register(3'd4, 8'h03);
    repeat (500) @(posedge clk_mod);

    #777 rst_n = 0;
    phase = "second reset";
    #10000 rst_n = 1;
    phase = "run after reset";
    repeat (1000) @(posedge clk_mod);

    finish_bench($sformatf("reset with mode %0d, start state %0d", MODE_RESET, START_STATE));
  end

endmodule
