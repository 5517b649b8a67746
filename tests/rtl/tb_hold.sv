`timescale 1ps/1ps

// writes and restarts held to a window's end, and the search's watchdog
module tb_hold;

  `include "check.svh"
  `include "dco_model.svh"

  parameter logic [1:0] BAND_RESET = 2'd0;
  parameter logic [6:0] COARSE_RESET = 7'd64;
  parameter logic [19:0] INTEGRAL_RESET = 20'h70000;
  parameter bit GEAR_RESET = 1'b0;
  parameter bit MODE_RESET = 1'b0;
  parameter int START_STATE = 0;
  // 0: a write and a restart during search windows, 1: a reference that pauses in every window
  parameter int WATCHDOG = 0;

  `include "dut.svh"

  localparam logic [1:0] COUNTING = 2'd2;
  localparam logic [3:0] WAIT_REF = 4'd0, SEARCH = 4'd1, FAIL = 4'd8;

  int searches = 0, windows = 0, discarded = 0;
  int search_edges[$];
  bit counting_q = 0, lost_seen = 0, lock_seen = 0;
  int fail_edge = -1;

  always @(posedge clk_mod)
    if (rst_n === 1'b1) begin
      if (dut.search_start) begin
        searches++;
        search_edges.push_back(ref_edges);
      end
      if (dut.u_count.done && dut.u_count.discard)
        discarded++;
      lost_seen |= ref_lost;
      lock_seen |= lock;
      if (cal_fail && fail_edge < 0)
        fail_edge = ref_edges;
      // a 4-period pause two periods into every window
      if (dut.u_count.state == COUNTING && !counting_q) begin
        windows++;
        if (WATCHDOG == 1)
          fork
            begin
              #(REF_PS * 2.0);
              ref_running = 0;
              #(REF_PS * 4.0);
              ref_running = 1;
            end
          join_none
      end
      counting_q = dut.u_count.state == COUNTING;
    end

  task automatic wait_counting;
    wait (dut.u_count.state == COUNTING);
    @(posedge clk_mod);
    #1;
  endtask

  task automatic wait_window_end(output time ended);
    wait (dut.u_count.done === 1'b1);
    ended = $time;
    @(posedge clk_mod);
    #1;
  endtask

  initial begin
    time ended, restarted_at;
    int first, second;

    #(REF_PS * 3.1) rst_n = 1;

    // a reference that stops for 20 periods in every 300
    if (WATCHDOG == 2)
      fork
        forever begin
          #(REF_PS * 280.0);
          ref_running = 0;
          #(REF_PS * 20.0);
          ref_running = 1;
        end
      join_none

    if (!WATCHDOG) begin
      // a coarse and a gain write in a band window
      wait_counting;
      write_register(4'd0, 8'd20);
      write_register(4'd5, 8'h53);
      reg_addr = 4'd5;
      #1;
      check(coarse == 7'd64 && reg_rdata == 8'h51 && dut.u_count.state == COUNTING,
            "writes held while the window counts");
      wait_window_end(ended);
      reg_addr = 4'd5;
      #1;
      check(coarse == 7'd20 && reg_rdata == 8'h53 && !dut.u_count.discard,
            $sformatf("writes take effect at the window's end, and the window counts (coarse %0d, gains %h, discard %0d)",
                      coarse, reg_rdata, dut.u_count.discard));

      // a restart in a coarse window
      wait (dut.u_search.searching_band === 1'b0);
      wait_counting;
      write_register(4'd8, 8'h01);
      repeat (4) @(posedge clk_mod);
      #1;
      check(dut.sequence_state == SEARCH && dut.u_count.state == COUNTING && !dut.u_search.searching_band,
            "restart held while the window counts");
      wait_window_end(ended);
      wait (dut.restart_command === 1'b1);
      restarted_at = $time;
      wait (dut.search_start === 1'b1);
      repeat (3) @(negedge clk_mod);
      check(restarted_at - ended <= 2 * 2500 && band == 2'd0 && coarse == 7'd64 && searches == 2,
            $sformatf("restart from band 0 at the window's end (%0d ps after it, band %0d, coarse %0d, %0d searches)",
                      restarted_at - ended, band, coarse, searches));
      check(!dut.restarted, "a restart by command is not the watchdog's one restart");
      wait (dut.search_done === 1'b1);
      check(!lost_seen && discarded == 0, "no loss and no window discarded");
    end else if (WATCHDOG == 2) begin
      fork
        wait (cal_fail === 1'b1);
        #(REF_PS * 12000);
      join_any
      disable fork;
      repeat (2) @(posedge clk_mod);
      #1;
      first = fail_edge >= 0 ? fail_edge - search_edges[0] : -1;
      $display("searches %0d, windows %0d, cal_fail %0d reference edges after the first search", searches, windows,
               first);
      check(lost_seen && searches > 4, $sformatf("each stop a loss that restarts the search (%0d searches)", searches));
      check(dut.restarted, "the watchdog's one restart taken");
      // The watchdog counts every fourth edge seen from reset on, through the losses, and acts
      // only in the search state and at a window's end, so each expiry may wait for a return of
      // 32 periods and a window of 96.
      check(cal_fail && first >= 2 * 4096 - 32 && first <= 2 * 4096 + 2 * 160,
            $sformatf("cal_fail after twice 4096 reference edges of search (%0d)", first));
      check(!lock_seen && !out_en, "never lock or out_en");
      check(dut.sequence_state == FAIL, "search stopped in the failed state");
    end else begin
      fork
        wait (cal_fail === 1'b1);
        #(REF_PS * 12000);
      join_any
      disable fork;
      repeat (2) @(posedge clk_mod);
      #1;
      first = search_edges.size() > 1 ? search_edges[1] - search_edges[0] : -1;
      second = fail_edge >= 0 && search_edges.size() > 1 ? fail_edge - search_edges[1] : -1;
      $display("searches %0d, windows %0d, discarded %0d, restart after %0d reference periods, cal_fail %0d after it",
               searches, windows, discarded, first, second);
      check(windows > 20 && discarded == windows, "every window discarded");
      check(searches == 2, $sformatf("the search restarted once (%0d searches)", searches));
      // the count starts one synchroniser delay into the search and a window may run to its end
      check(first >= 4092 && first <= 4096 + 64, $sformatf("restart after 4096 reference cycles (%0d)", first));
      check(second >= 4092 && second <= 4096 + 64, $sformatf("cal_fail 4096 reference cycles later (%0d)", second));
      check(cal_fail && !lock_seen && !out_en && !lost_seen, "cal_fail with no lock and no ref_lost");
      check(dut.sequence_state == FAIL && !dut.search_busy, "search stopped in the failed state");
    end
    finish_bench(WATCHDOG == 2 ? "search watchdog through losses"
                 : WATCHDOG ? "search watchdog" : "writes and restart held to the window's end");
  end

  initial begin
    #(REF_PS * 20000);
    check(0, "bench finished in 20000 reference periods");
    finish_bench("holds");
  end

endmodule
