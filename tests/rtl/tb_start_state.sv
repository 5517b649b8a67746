`timescale 1ps/1ps

// the bench presets: state, gear and status from reset release
module tb_start_state;

  `include "check.svh"
  `include "harness.svh"

  parameter logic [1:0] BAND_RESET = 2'd2;
  parameter logic [6:0] COARSE_RESET = 7'd77;
  parameter logic [19:0] INTEGRAL_RESET = 20'h68000;
  parameter bit GEAR_RESET = 1'b0;
  parameter bit MODE_RESET = 1'b0;
  parameter int START_STATE = 0;

  `include "dut.svh"

  initial begin
    int ref_cycles;
    ref_cycles = 0;

    #5000 rst_n = 1;
    repeat (3) @(posedge clk_mod);
    #1;
    check(band == BAND_RESET && coarse == COARSE_RESET && dut.integral == INTEGRAL_RESET, "preset codes");
    case (START_STATE)
      0: check(!dut.running && !out_en && !lock && dut.sequence_state <= 4'd1, "search: loop open, output gated");
      1: check(dut.running && !dut.gear && !out_en && !lock && dut.sequence_state == 4'd2,
               "acquire: loop closed in the acquisition gear");
      2: check(dut.running && !out_en && !lock && dut.sequence_state == 4'd5, "steady: one update short of lock");
      3: check(dut.running && dut.gear && out_en && lock && dut.sequence_state == 4'd6,
               "locked: tracking gear, output enabled");
      default: check(0, "known start state");
    endcase

    // run C: lock, gear shift and a mode switch within 12 reference cycles of release
    if (START_STATE == 2) begin
      fork
        forever @(posedge ref_clk) ref_cycles++;
        begin
          wait (lock === 1'b1);
          @(posedge clk_mod);
          #1;
          check(dut.gear, "gear shift at lock");
          write_through_edge(4'd4, 8'h03);
          check(dut.mode && dut.gear, "mode switch written");
        end
      join_any
      disable fork;
      $display("lock, gear shift and mode switch after %0d reference cycles", ref_cycles);
      check(ref_cycles <= 12, $sformatf("within 12 reference cycles (%0d)", ref_cycles));
    end

    repeat (100) @(posedge clk_mod);
    check(!cal_fail && !ref_lost, "no fault flag");
    finish_bench($sformatf("start state %0d", START_STATE));
  end

endmodule
