`timescale 1ps/1ps

module tb_switch;

  `include "check.svh"
  `include "harness.svh"

  parameter logic [19:0] INTEGRAL_RESET = 20'h70000;
  parameter bit GEAR_RESET = 1'b0;
  parameter bit MODE_RESET = 1'b0;
  parameter logic [1:0] BAND_RESET = 2'd0;
  parameter logic [6:0] COARSE_RESET = 7'd64;
  parameter int START_STATE = 1;
  // In thermometer mode the tracking kp leaves a dead zone of 3/8 unit either side of each
  // integer, so after a load a needed fraction of 0.25 to 0.375 (or 0.625 to 0.75) would hold
  // one code for longer than the 64 checked cycles. The needed codes avoid that band.
  parameter real NEEDED = 7.45;
  parameter real TOLERANCE = 0.25;

  `include "dut.svh"

  localparam logic [7:0] TRACKING_DITHERED       = 8'h01;
  localparam logic [7:0] ACQUISITION_THERMOMETER = 8'h02;
  localparam logic [7:0] TRACKING_THERMOMETER    = 8'h03;

  // dco phase in fine units, lagging while the applied code is above the needed one
  real phase = 0.0;

  always @(posedge clk_mod)
    if (rst_n === 1'b1)
      phase += count_units(unit) - NEEDED;

  always @(posedge ref_clk)
    early <= #200 (phase < 0.0);

  always @(negedge clk_mod)
    if (rst_n === 1'b1)
      check(^{coarse, unit, out_en, lock, dut.integral} !== 1'bx, "no unknown across the switches");

  function automatic real to_real(input logic [19:0] value);
    return real'(value) / 65536.0;
  endfunction

  task automatic mean_code(input int cycles, output real mean);
    int total = 0;
    repeat (cycles) begin
      @(posedge clk_mod);
      #10;
      total += count_units(unit);
    end
    mean = real'(total) / real'(cycles);
  endtask

  task automatic switch_to(input logic [7:0] control, input string name);
    logic [19:0] expected;
    real mean;

    @(negedge clk_mod);
    expected = dut.mean > 20'hDFFFF ? 20'hDFFFF : dut.mean < 20'h10000 ? 20'h10000 : dut.mean;
    reg_addr = 3'd4;
    reg_wdata = control;
    reg_we = 1;
    @(posedge clk_mod);
    #1;
    reg_we = 0;
    check({dut.mode, dut.gear} == control[1:0], {name, ": control register"});
    check(dut.integral == expected, $sformatf("%s: integral %.4f loaded with the mean %.4f",
                                              name, to_real(dut.integral), to_real(expected)));
    check(dut.u_filter.proportional == 0, {name, ": proportional cleared"});
    if (!dut.mode)
      check(dut.u_dsm.s1 == 0 && dut.u_dsm.s2 == 0 && dut.u_dsm.s3 == 0,
            {name, ": modulator starts from zero states"});

    mean_code(64, mean);
    $display("%-28s loaded %.4f, mean code over 64 cycles %.4f, needed %.4f",
             name, to_real(expected), mean, NEEDED);
    check(mean > NEEDED - TOLERANCE && mean < NEEDED + TOLERANCE,
          $sformatf("%s: mean code %.4f within %.2f of %.4f", name, mean, TOLERANCE, NEEDED));
  endtask

  initial begin
    real mean;

    #5000 rst_n = 1;

    // The bench ring has no coarse bank, so the calibration bypass keeps the check from moving
    // the coarse code at needed codes near the fine limits.
    repeat (4) @(posedge clk_mod);
    write_register(4'd8, 8'h02);

    // acquisition, dithered
    repeat (3000) @(posedge clk_mod);
    mean_code(256, mean);
    $display("acquired, mean code %.4f, integral %.4f", mean, to_real(dut.integral));
    check(mean > NEEDED - 0.05 && mean < NEEDED + 0.05, "loop settles at the needed code");

    switch_to(ACQUISITION_THERMOMETER, "dithered to thermometer");
    repeat (2000) @(posedge clk_mod);
    $display("thermometer integral parked at %.4f", to_real(dut.integral));

    switch_to(TRACKING_THERMOMETER, "acquisition to tracking");
    repeat (2000) @(posedge clk_mod);

    switch_to(TRACKING_DITHERED, "thermometer to dithered");
    repeat (1000) @(posedge clk_mod);

    switch_to(TRACKING_THERMOMETER, "dithered to thermometer");
    repeat (1000) @(posedge clk_mod);

    switch_to(ACQUISITION_THERMOMETER, "tracking to acquisition");
    repeat (2000) @(posedge clk_mod);
    $display("thermometer integral parked at %.4f", to_real(dut.integral));

    switch_to(TRACKING_DITHERED, "both at once");
    repeat (1000) @(posedge clk_mod);

    // a write that keeps gear and mode loads nothing
    @(negedge clk_mod);
    reg_addr = 3'd4;
    reg_wdata = TRACKING_DITHERED;
    reg_we = 1;
    #1;
    check(!dut.control_change, "unchanged control is no switch");
    @(posedge clk_mod);
    #1;
    reg_we = 0;
    check(dut.u_filter.proportional != 0, "unchanged control keeps the proportional term");

    finish_bench("integral load at gear shifts and mode switches");
  end

endmodule
