`timescale 1ps/1ps

// the settling step after a load: four times the tracking gains for 256 updates
module tb_settle;

  `include "check.svh"
  `include "harness.svh"

  parameter logic [19:0] INTEGRAL_RESET = 20'h78000;
  parameter bit GEAR_RESET = 1'b1;
  parameter bit MODE_RESET = 1'b0;
  parameter logic [1:0] BAND_RESET = 2'd0;
  parameter logic [6:0] COARSE_RESET = 7'd64;
  parameter int START_STATE = 3;

  `include "dut.svh"

  always #7 early = $random;

  initial begin
    int updates;

    #5000 rst_n = 1;
    repeat (40) @(posedge clk_mod);
    check(dut.gear && !dut.settling, "a start in the tracking gear does not settle");
    check(dut.kp_applied == 5 && dut.ki_gear == 11, "tracking gains kp 1/32, ki 1/2048");

    // back to acquisition: its own gains, whatever the step
    write_register(4'd4, 8'h00);
    repeat (4) @(posedge clk_mod);
    check(!dut.gear && dut.settling, "the load of a gear shift starts the step");
    check(dut.kp_applied <= 1 && dut.ki_gear == 5, "acquisition gains during the step");

    // and to tracking again, counting the updates at the settling gains
    write_register(4'd4, 8'h01);
    @(posedge clk_mod);
    #1;
    updates = 0;
    while (dut.settling && updates < 400) begin
      check(dut.kp_applied == 3 && dut.ki_gear == 9, "settling gains kp 1/8, ki 1/512");
      @(posedge clk_mod);
      #1;
      if (dut.update)
        updates++;
    end
    check(updates >= 255 && updates <= 256, $sformatf("settling step of 256 updates (%0d)", updates));
    repeat (8) @(posedge clk_mod);
    check(dut.kp_applied == 5 && dut.ki_gear == 11, "tracking gains after the step");

    // a mode switch loads the mean and settles again
    write_register(4'd4, 8'h03);
    write_register(4'd4, 8'h01);
    @(posedge clk_mod);
    check(dut.settling, "a mode switch starts the step");

    finish_bench("settle");
  end

endmodule
