`timescale 1ps/1ps

// loss of the reference in lock and its return
module tb_monitor;

  `include "check.svh"
  `include "dco_model.svh"

  parameter logic [1:0] BAND_RESET = 2'd0;
  parameter logic [6:0] COARSE_RESET = 7'd64;
  parameter logic [19:0] INTEGRAL_RESET = 20'h70000;
  parameter bit GEAR_RESET = 1'b1;
  parameter bit MODE_RESET = 1'b0;
  parameter int START_STATE = 3;

  `include "dut.svh"

  initial begin
    real delay;
    logic [19:0] held;
    bit moved;

    #(REF_PS * 3.1) rst_n = 1;
    repeat (200) @(posedge ref_clk);
    check(lock && out_en && !ref_lost, "locked from the preset");

    for (int trial = 0; trial < 3; trial++) begin
      // stop the reference at a different phase each time
      #(REF_PS * (0.13 + 0.29 * trial));
      @(posedge clk_mod);
      #(trial * 311);
      ref_running = 0;
      wait (ref_lost === 1'b1);
      delay = real'($time - last_ref_edge) / REF_PS;
      $display("trial %0d: ref_lost %.2f reference periods after the last edge", trial, delay);
      check(delay > 6.0 && delay <= 8.0, $sformatf("ref_lost within 6 to 8 periods (%.2f)", delay));
      repeat (2) @(posedge clk_mod);
      #1;
      check(!lock && !out_en, "lock and output dropped with the reference");
      held = dut.integral;
      moved = 0;
      repeat (400) begin
        @(posedge clk_mod);
        moved |= dut.integral != held;
      end
      check(!moved, "integral frozen while the reference is lost");
      check(ref_lost && !cal_fail, "flag held while lost");

      // return
      ref_running = 1;
      fork
        wait (ref_lost === 1'b0);
        #(REF_PS * 20);
      join_any
      disable fork;
      check(!ref_lost, "flag cleared within 20 periods of the return");
      check(!out_en && !lock, "output gated until the loop has locked again");
      fork
        wait (lock === 1'b1);
        #(REF_PS * 2000);
      join_any
      disable fork;
      repeat (2) @(posedge clk_mod);
      #1;
      check(lock && out_en && dut.gear && dut.u_sequencer.misses == 0, "checked and locked again after the return");
    end
    finish_bench("reference monitor");
  end

endmodule
