`timescale 1ps/1ps

// the fine code around reset release stays at the preset integer plus dither
module tb_start;

  `include "check.svh"
  `include "harness.svh"

  parameter logic [19:0] INTEGRAL_RESET = 20'h94A00;
  parameter bit GEAR_RESET = 1'b0;
  parameter bit MODE_RESET = 1'b0;
  parameter logic [1:0] BAND_RESET = 2'd0;
  parameter logic [6:0] COARSE_RESET = 7'd64;
  parameter int START_STATE = 1;

  `include "dut.svh"

  int lowest = 16, highest = -1;

  always @(negedge clk_mod) begin
    lowest  = count_units(unit) < lowest ? count_units(unit) : lowest;
    highest = count_units(unit) > highest ? count_units(unit) : highest;
  end

  // decisions alternate, so the integral stays at the preset and the proportional half
  // unit moves the integer part by at most one either way
  always @(posedge fb)
    early <= !early;

  initial begin
    #1500;
    check(count_units(unit) == int'(INTEGRAL_RESET[19:16]), "reset word holds the preset integer");
    #20000 rst_n = 1;
    repeat (40) @(posedge clk_mod);
    check(lowest >= int'(INTEGRAL_RESET[19:16]) - 2,
          $sformatf("fine code after release never below the preset integer less two (lowest %0d)", lowest));
    check(highest <= int'(INTEGRAL_RESET[19:16]) + 2,
          $sformatf("fine code after release never above the preset integer plus two (highest %0d)", highest));
    finish_bench("start");
  end

endmodule
