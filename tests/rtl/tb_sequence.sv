`timescale 1ps/1ps

// search, acquisition, check, lock and the miss path with a closed behavioural loop
module tb_sequence;

  `include "check.svh"
  `include "dco_model.svh"

  parameter logic [1:0] BAND_RESET = 2'd0;
  parameter logic [6:0] COARSE_RESET = 7'd64;
  parameter logic [19:0] INTEGRAL_RESET = 20'h70000;
  parameter bit GEAR_RESET = 1'b0;
  parameter bit MODE_RESET = 1'b0;
  parameter int START_STATE = 0;
  // expected end: 0 lock, 1 cal_fail
  parameter int EXPECT_FAIL = 0;
  parameter int EXPECT_MOVES = 0;
  // the first move: -1 down (faster), 1 up, 0 none
  parameter int FIRST_MOVE = 0;

  `include "dut.svh"

  localparam logic [3:0] EVALUATE = 4'd4, STEADY = 4'd5, LOCKED = 4'd6, FAIL = 4'd8;

  int moves = 0, searches = 0, passes = 0, first_move = 0;
  bit lock_before_pass = 0, out_before_lock = 0, passed = 0;
  logic [6:0] coarse_q;
  logic [3:0] state_q;

  always @(posedge clk_mod)
    if (rst_n === 1'b1) begin
      state_q = dut.sequence_state;
      if (dut.u_sequencer.coarse_set === 1'b1)
        moves++;
      if (state_q == EVALUATE && dut.u_sequencer.miss && first_move == 0)
        first_move = dut.u_sequencer.faster ? -1 : 1;
      if (dut.search_start)
        searches++;
      if (state_q == EVALUATE && !dut.u_sequencer.miss) begin
        passes++;
        passed = 1;
      end
      if (lock && !passed)
        lock_before_pass = 1;
      if (out_en && !lock)
        out_before_lock = 1;
    end

  initial begin
    logic [6:0] held_coarse;
    logic [1:0] held_band;
    logic [19:0] held_integral;

    #(REF_PS * 3.1) rst_n = 1;

    fork
      wait (lock === 1'b1 || cal_fail === 1'b1);
      #(REF_PS * 20000);
    join_any
    disable fork;
    repeat (2) @(posedge clk_mod);
    #1;

    $display("lock %0d, cal_fail %0d, band %0d, coarse %0d, moves %0d, searches %0d, passes %0d, first move %0d, after %0d ref periods",
             lock, cal_fail, band, coarse, moves, searches, passes, first_move, ref_edges);
    check(!out_before_lock, "output gated until lock");
    check(!lock_before_pass, "no lock before a passing check");
    check(moves == EXPECT_MOVES, $sformatf("%0d coarse moves (%0d)", EXPECT_MOVES, moves));
    if (FIRST_MOVE != 0)
      check(first_move == FIRST_MOVE, $sformatf("first move toward the touched limit (%0d)", first_move));
    if (EXPECT_FAIL) begin
      check(cal_fail && !lock && !out_en, "cal_fail with the output gated");
      check(searches == 2, $sformatf("one restart of the search (%0d searches)", searches));
      held_coarse = coarse;
      held_band = band;
      held_integral = dut.integral;
      repeat (2000) @(posedge clk_mod);
      check(cal_fail && !out_en && coarse == held_coarse && band == held_band && dut.integral == held_integral,
            "codes held after cal_fail");
    end else begin
      check(lock && out_en && dut.gear, "lock, output enabled and the tracking gear");
      // the lock count can still send a loop back through the check, so a pass may repeat
      check(passes >= 1, "a passing check before lock");
      // a locked loop makes exactly two clk_mod cycles per reference cycle
      begin
        int start_edges, cycles;
        // count from a reference edge, so the window is exactly 500 periods
        @(posedge ref_clk);
        #1;
        cycles = 0;
        start_edges = ref_edges;
        fork
          forever @(posedge clk_mod) cycles++;
          wait (ref_edges == start_edges + 500);
        join_any
        disable fork;
        $display("clk_mod cycles over 500 reference cycles after lock: %0d", cycles);
        check(cycles >= 999 && cycles <= 1001, $sformatf("frequency locked (%0d cycles in 500 periods)", cycles));
      end
      check(lock && out_en && !ref_lost && !cal_fail, "lock held");
    end
    finish_bench("sequence");
  end

endmodule
