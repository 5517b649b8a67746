`timescale 1ps/1ps

module tb_ref_monitor;

  `include "check.svh"

  logic clk = 0, rst_n = 0;
  logic toggle_fast = 0, toggle_slow = 0, closed = 0, relearn = 0;
  logic ready, known, pause, ref_lost, tick;
  logic [9:0] expected_gap;

  bit pause_seen = 0, lost_seen = 0;
  int cycle = 0, last_toggle = 0;

  ref_monitor dut (
    .clk(clk), .rst_n(rst_n), .toggle_fast(toggle_fast), .toggle_slow(toggle_slow),
    .closed(closed), .relearn(relearn), .ready(ready), .known(known), .pause(pause),
    .ref_lost(ref_lost), .tick(tick), .expected_gap(expected_gap)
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
    check(!ready && known && expected_gap == 10'd32, "ready falls with the change and the old gap is kept");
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

    finish_bench("reference monitor learning and limits");
  end

endmodule
