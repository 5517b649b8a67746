`timescale 1ps/1ps

module tb_update;

  `include "check.svh"
  `include "harness.svh"

  parameter logic [19:0] INTEGRAL_RESET = 20'h70000;
  parameter bit GEAR_RESET = 1'b0;
  parameter bit MODE_RESET = 1'b0;
  parameter logic [1:0] BAND_RESET = 2'd0;
  parameter logic [6:0] COARSE_RESET = 7'd64;
  parameter int START_STATE = 1;

  `include "dut.svh"

  // Drive early unknown except around the one edge that must capture it, one period after
  // the rising fb edge. Any other path from early would show up as an unknown output.
  bit decision = 1;
  bit masking = 0;
  time fb_rise = 0;

  always @(posedge fb)
    fb_rise = $time;

  always @(posedge fb) begin
    if (masking) begin
      early <= 1'bx;
      #1700 early <= decision;
      #600 early <= 1'bx;
    end
  end

  int updates = 0;
  time last_update = 0;

  always @(posedge clk_mod)
    if (dut.update && rst_n) begin
      // the update edge comes two clk_mod periods after the rising fb edge
      check($time - (fb_rise - 20) == 4000, "update two periods after the fb edge");
      if (last_update != 0)
        check($time - last_update == 4000, "one update every two clk_mod periods");
      last_update = $time;
      updates++;
    end

  always #100
    if (rst_n === 1'b1)
      check(^{coarse, unit, out_en, lock} !== 1'bx, "outputs known while early is unknown");

  initial begin
    logic [19:0] start_value;

    #5000 rst_n = 1;
    masking = 1;

    decision = 1;
    repeat (8) @(posedge fb);
    @(posedge clk_mod);
    start_value = dut.integral;
    repeat (20) @(posedge fb);
    check(dut.integral == start_value + 20 * 20'h800, "integral climbs by ki on every update");
    // after 16 equal decisions the acquisition gear's kp of 1/2 is doubled
    check(dut.u_filter.proportional == 18'sh10000, "proportional +1 after a run of equal decisions");

    decision = 0;
    repeat (4) @(posedge fb);
    @(posedge clk_mod);
    start_value = dut.integral;
    repeat (20) @(posedge fb);
    check(dut.integral == start_value - 20 * 20'h800, "integral falls by ki on every update");
    check(dut.u_filter.proportional == -18'sh10000, "proportional -1 after a run of equal decisions");

    check(updates > 40, $sformatf("updates seen (%0d)", updates));
    finish_bench("update phase");
  end

endmodule
