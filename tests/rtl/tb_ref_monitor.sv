`timescale 1ps/1ps

module tb_ref_monitor;

  `include "check.svh"

  logic clk = 0, rst_n;

  // reset is asserted by an edge at time zero, as a power-on reset would be
  initial rst_n = 0;
  logic toggle_fast = 0, toggle_slow = 0, stop = 0, closed = 0, relearn = 0;
  logic ready, known, pause, ref_lost, lost_sync, tick;
  logic [9:0] expected_gap;

  bit pause_seen = 0, lost_seen = 0;
  int cycle = 0, last_toggle = 0;

  ref_monitor dut (
    .clk(clk), .rst_n(rst_n), .toggle_fast(toggle_fast), .toggle_slow(toggle_slow),
    .stop(stop), .closed(closed), .relearn(relearn), .ready(ready), .known(known), .pause(pause),
    .ref_lost(ref_lost), .lost(lost_sync), .tick(tick), .expected_gap(expected_gap)
  );

  always #1000 clk = !clk;

  always @(posedge clk) begin
    cycle++;
    pause_seen |= pause === 1'b1;
    lost_seen |= ref_lost === 1'b1;
  end

  // toggles placed just after a rising edge and counted from the last one, so that each gap
  // is exactly the cycles between them
  task automatic toggle_after(input int cycles);
    while (cycle < last_toggle + cycles) begin
      @(posedge clk);
      #1;
    end
    #9 toggle_slow = !toggle_slow;
    last_toggle = cycle;
  endtask

  task automatic gaps(input int a, input int b, input int c, input int d);
    toggle_after(a);
    toggle_after(b);
    toggle_after(c);
    toggle_after(d);
  endtask

  // the monitor has taken the last toggle, and the expected gap has followed, five cycles after it
  task automatic settle;
    repeat (5) @(posedge clk);
    #10;
  endtask

  // one gap of the given length with the pause and loss flags watched over it
  task automatic probe(input int cycles, output bit paused, output bit lost);
    pause_seen = 0;
    lost_seen = 0;
    toggle_after(cycles);
    settle;
    paused = pause_seen;
    lost = lost_seen;
  endtask

  initial begin
    bit paused, lost;
    int wait_cycles;

    #3100 rst_n = 1;
    check(!ready && !known && !pause && !ref_lost, "nothing learned after reset");

    // learning: the first gap, then the mean of two, then of four
    toggle_after(5);
    toggle_after(9);
    settle;
    check(ready && known && expected_gap == 10'd36, $sformatf("first gap of 9 gives 9.00 (%0d/4)", expected_gap));
    toggle_after(10);
    settle;
    check(expected_gap == 10'd38, $sformatf("gaps 9 and 10 give 9.50 (%0d/4)", expected_gap));
    toggle_after(10);
    settle;
    check(expected_gap == 10'd40, $sformatf("gaps 10 and 10 of the last two give 10.00 (%0d/4)", expected_gap));
    toggle_after(10);
    settle;
    check(expected_gap == 10'd39, $sformatf("gaps 9, 10, 10 and 10 give 9.75 (%0d/4)", expected_gap));
    toggle_after(11);
    settle;
    check(expected_gap == 10'd41, $sformatf("gaps 10, 10, 10 and 11 give 10.25 (%0d/4)", expected_gap));
    check(!pause_seen && !lost_seen, "no pause or loss in normal gaps");

    // 1.375 times 9.75 plus one is 14.41: 14 is normal, 15 a pause, and a dropped fraction
    // (9.00, 13.375) would call 14 a pause
    gaps(9, 10, 10, 10);
    settle;
    check(expected_gap == 10'd39, $sformatf("9.75 again (%0d/4)", expected_gap));
    probe(14, paused, lost);
    check(!paused && !lost, "a gap of 14 at 9.75 is no pause");
    gaps(9, 10, 10, 10);
    settle;
    probe(15, paused, lost);
    check(paused && !lost, "a gap of 15 at 9.75 is a pause");
    check(expected_gap == 10'd39, $sformatf("a pause is not learned (%0d/4)", expected_gap));

    // at exactly 8 the threshold is 12: 11 and 12 are normal and 13 is a pause
    gaps(8, 8, 8, 8);
    settle;
    check(expected_gap == 10'd32, $sformatf("8.00 (%0d/4)", expected_gap));
    probe(11, paused, lost);
    check(!paused && !lost, "a gap of 11 at 8.00 is no pause");
    gaps(8, 8, 8, 8);
    settle;
    probe(12, paused, lost);
    check(!paused && !lost, "a gap of 12 at 8.00, exactly the threshold, is no pause");
    gaps(8, 8, 8, 8);
    settle;
    probe(13, paused, lost);
    check(paused && !lost, "a gap of 13 at 8.00 is a pause");

    // a whole missing gap (16) is a pause and no loss, and the loss comes over 19
    gaps(8, 8, 8, 8);
    settle;
    probe(16, paused, lost);
    check(paused && !lost, "a gap of 16 at 8.00 is a pause and no loss");
    gaps(8, 8, 8, 8);
    settle;
    probe(19, paused, lost);
    check(paused && !lost, "a gap of 19 at 8.00 is no loss");
    gaps(8, 8, 8, 8);
    // the gap counts from the cycle in which the edge leaves the synchroniser
    @(posedge tick);
    wait_cycles = 0;
    while (ref_lost !== 1'b1) begin
      @(posedge clk);
      #10;
      wait_cycles++;
    end
    check(wait_cycles == 20, $sformatf("ref_lost 20 cycles after the last edge at 8.00 (%0d)", wait_cycles));
    check(expected_gap == 10'd32, "8.00 through the stop");

    // after a loss each gap starts the learning again, so the first normal gap sets it
    toggle_after(0);
    toggle_after(8);
    settle;
    check(expected_gap == 10'd32, $sformatf("first gap after the return sets 8.00 (%0d/4)", expected_gap));
    repeat (9) toggle_after(8);
    settle;
    check(!ref_lost && expected_gap == 10'd32, "flag cleared after the return, 8.00 kept");

    // relearning: ready falls with the change, an edge within the settling cycles starts
    // no gap, and the first whole gap at the new code sets the expected gap
    gaps(8, 8, 8, 8);
    pause_seen = 0;
    lost_seen = 0;
    toggle_after(8);
    @(negedge clk);
    relearn = 1;
    @(negedge clk);
    relearn = 0;
    #10;
    check(!ready && known && expected_gap == 10'h3FF, "ready falls with the change and the old gap is cleared");
    @(posedge clk);
    #10;
    check(dut.slow_pause_limit == 10'h3FF && dut.slow_lost_limit == 10'h3FF, "the old limits are cleared");
    toggle_after(11);
    settle;
    check(!ready, "an edge just after the change starts no gap");
    toggle_after(11);
    settle;
    check(ready && expected_gap == 10'd44, $sformatf("first whole gap at the new code gives 11.00 (%0d/4)", expected_gap));
    toggle_after(12);
    settle;
    check(expected_gap == 10'd46, $sformatf("and the next refines it to 11.50 (%0d/4)", expected_gap));
    check(!pause_seen && !lost_seen, "no pause or loss across the change");

    // a band step from a gap of 6 to one of 8: a stop of one whole gap at the new code lasts
    // 16 cycles, over the old code's loss limit of 15, and stays a pause
    gaps(6, 6, 6, 6);
    settle;
    check(expected_gap == 10'd24, $sformatf("6.00 before the step (%0d/4)", expected_gap));
    @(negedge clk);
    relearn = 1;
    @(negedge clk);
    relearn = 0;
    toggle_after(8);
    toggle_after(8);
    settle;
    check(ready && expected_gap == 10'd32, $sformatf("8.00 learned from one gap at the new code (%0d/4)", expected_gap));
    probe(16, paused, lost);
    check(paused && !lost, "a whole missing gap after the step is a pause and no loss");
    gaps(8, 8, 8, 8);
    settle;

    // the missing-edge flag reaches ref_lost at once outside the closed loop, and the loss
    // then holds until the reference has returned
    lost_seen = 0;
    toggle_after(4);
    #3;
    stop = 1;
    #1;
    check(ref_lost === 1'b1, "ref_lost follows the flag within the time step");
    repeat (6) @(posedge clk);
    #10;
    check(lost_sync === 1'b1 && ref_lost === 1'b1, "the synchronised loss takes over");
    stop = 0;
    repeat (4) @(posedge clk);
    #10;
    check(ref_lost === 1'b1, "ref_lost held after the flag falls");
    repeat (10) toggle_after(8);
    settle;
    check(ref_lost === 1'b0 && lost_sync === 1'b0, "ref_lost clears after the return");

    // a flag shorter than the synchroniser is still taken
    toggle_after(4);
    #3;
    stop = 1;
    #200;
    stop = 0;
    check(ref_lost === 1'b1, "a short flag is held");
    repeat (4) @(posedge clk);
    #10;
    check(lost_sync === 1'b1, "and synchronised");
    repeat (10) toggle_after(8);
    settle;
    check(ref_lost === 1'b0, "and cleared after the return");

    // with the loop closed the flag is not watched, and the toggle of every edge is timed
    fork
      repeat (24) begin
        repeat (2) @(posedge clk);
        #9 toggle_fast = !toggle_fast;
      end
    join_none
    repeat (6) @(posedge clk);
    closed = 1;
    repeat (4) @(posedge clk);
    #10;
    stop = 1;
    repeat (12) @(posedge clk);
    #10;
    check(ref_lost === 1'b0 && lost_sync === 1'b0, "the flag is not watched with the loop closed");
    stop = 0;
    wait fork;
    closed = 0;

    finish_bench("reference monitor learning and limits");
  end

endmodule
