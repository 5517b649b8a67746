`timescale 1ps/1ps

// clk_mod edges from a decision's rising fb edge to the unit word that carries it
module tb_latency;

  `include "check.svh"
  `include "harness.svh"

  // locked in thermometer mode at 7.25, where kp of 1/2 moves the rounded code by one
  parameter logic [19:0] INTEGRAL_RESET = 20'h74000;
  parameter bit GEAR_RESET = 1'b1;
  parameter bit MODE_RESET = 1'b1;
  parameter logic [1:0] BAND_RESET = 2'd0;
  parameter logic [6:0] COARSE_RESET = 7'd64;
  parameter int START_STATE = 3;

  `include "dut.svh"

  initial begin
    int units_before, edges;

    early = 1;
    #5000 rst_n = 1;
    repeat (12) @(posedge fb);
    units_before = count_units(unit);
    check(units_before == 8, $sformatf("rounded code 8 with the decision early (%0d)", units_before));

    // the reference edge comes with fb, so the detector turns just after it
    @(posedge fb);
    #100 early = 0;
    edges = 0;
    while (count_units(unit) == units_before && edges < 20) begin
      @(posedge clk_mod);
      #50;
      edges++;
    end
    check(count_units(unit) == 7, "rounded code 7 after the decision turns");
    $display("latency_edges = %0d", edges);
    finish_bench("latency");
  end

endmodule
