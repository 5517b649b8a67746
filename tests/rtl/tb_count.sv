`timescale 1ps/1fs

// the window count in quarters of a clk_mod period, with the opening reference edge stepped
// through a whole divider cycle from one window to the next
module tb_count;

  `include "check.svh"

  parameter real MOD_PS = 2000.0;
  parameter real REF_PS = 4000.0;
  parameter int LENGTH = 16;
  parameter int PHASES = 64;
  // every count must equal this when it is not zero
  parameter int EXPECT = 0;
  // the synchroniser's first flop takes a window edge in the last tenth of the clk_mod
  // period one edge late, as only a real flop's setup window can make it do
  parameter bit LATE = 0;
  parameter bit SWAP_DIV4 = 0;

  localparam real FIRST_RISE = 1000.0;
  localparam real FB_DELAY = 17.0;
  localparam real DIV4_LAG = 8.0;

  logic clk_mod = 0, fb = 0, div4 = 0, ref_clk = 0, start = 0;
  logic rst_n;
  logic request, idle, done, discard, active, finished, toggle_fast, toggle_slow;
  logic [2:0] phase_open, phase_close;
  logic [12:0] count;

  ref_window u_window (
    .ref_clk(ref_clk), .rst_n(rst_n), .request(request), .length(9'(LENGTH)),
    .fb(fb), .clk_mod(clk_mod), .div4(div4 ^ SWAP_DIV4),
    .toggle_fast(toggle_fast), .toggle_slow(toggle_slow), .active(active), .finished(finished),
    .phase_open(phase_open), .phase_close(phase_close)
  );

  freq_count u_count (
    .clk(clk_mod), .rst_n(rst_n), .active(active), .finished(finished),
    .phase_open(phase_open), .phase_close(phase_close), .fb(fb),
    .start(start), .abort(1'b0), .pause(1'b0), .lost(1'b0), .tick(1'b1),
    .request(request), .idle(idle), .done(done), .discard(discard), .count(count)
  );

  // reset asserted by an edge at time zero
  initial rst_n = 0;

  // divider: fb toggles after each rising clk_mod edge, div4 rises after each clk_mod edge
  // and falls a quarter period later
  initial begin
    #(FIRST_RISE);
    forever begin
      clk_mod = !clk_mod;
      if (clk_mod)
        fb <= #(FB_DELAY) !fb;
      div4 <= #(DIV4_LAG) 1'b1;
      div4 <= #(MOD_PS / 4.0 + DIV4_LAG) 1'b0;
      #(MOD_PS / 2.0);
    end
  end

  // Each window's reference starts two periods before the edge that opens it, so that edge
  // can be placed anywhere in the divider cycle.
  task automatic run_reference(input real first);
    for (int k = 0; k < LENGTH + 3; k++) begin
      #(first + k * REF_PS - $realtime);
      ref_clk = 1;
      #(REF_PS / 2.0);
      ref_clk = 0;
    end
  endtask

  real opened, closed;
  always @(posedge active) opened = $realtime;
  always @(negedge active) closed = $realtime;

  function automatic real quarters_at(input real time_ps);
    return $floor((time_ps - FIRST_RISE) / (MOD_PS / 4.0));
  endfunction

  function automatic real clk_phase(input real time_ps);
    return time_ps - FIRST_RISE - MOD_PS * $floor((time_ps - FIRST_RISE) / MOD_PS);
  endfunction

  // late synchroniser
  int forced = 0;
  always @(posedge ref_clk)
    if (LATE && rst_n && clk_phase($realtime) > 0.9 * MOD_PS) begin
      bit opening, closing;
      opening = !u_window.active && u_window.request_sync != u_window.request_seen;
      closing = u_window.active && u_window.remaining == '0;
      if (opening || closing) begin
        forced++;
        force u_count.u_active_sync.meta = closing;
        @(posedge clk_mod);
        #1;
        release u_count.u_active_sync.meta;
      end
    end

  initial begin
    real length_q, error, error_low, error_high, old_low, old_high, old_error;
    int expected, worst, wrong;
    bit [7:0] seen;

    error_low = 1e9;
    error_high = -1e9;
    old_low = 1e9;
    old_high = -1e9;
    worst = 0;
    wrong = 0;
    seen = '0;

    #(3.0 * REF_PS) rst_n = 1;
    for (int trial = 0; trial < PHASES; trial++) begin
      real cycle, first;
      cycle = 2.0 * MOD_PS;
      first = FIRST_RISE + cycle * $ceil(($realtime + 3.0 * cycle + 2.0 * REF_PS - FIRST_RISE) / cycle)
            + cycle * trial / PHASES + 0.37 - 2.0 * REF_PS;
      @(negedge clk_mod) start = 1;
      @(negedge clk_mod) start = 0;
      fork
        run_reference(first);
      join_none
      @(posedge done);
      @(negedge clk_mod);
      wait fork;

      length_q = (closed - opened) / (MOD_PS / 4.0);
      expected = int'(quarters_at(closed) - quarters_at(opened));
      error = real'(count) - length_q;
      old_error = 4.0 * real'(u_count.cycles) - length_q;
      error_low = error < error_low ? error : error_low;
      error_high = error > error_high ? error : error_high;
      old_low = old_error < old_low ? old_error : old_low;
      old_high = old_error > old_high ? old_error : old_high;
      seen[phase_open] = 1'b1;
      if ((int'(count) - expected > 1 || expected - int'(count) > 1) && wrong++ < 4)
        $display("trial %0d: count %0d, expected %0d, open %03b close %03b", trial, count, expected,
                 phase_open, phase_close);
      worst = int'(count) - expected > worst ? int'(count) - expected
            : expected - int'(count) > worst ? expected - int'(count) : worst;
      if (EXPECT != 0)
        check(count == 13'(EXPECT), $sformatf("count %0d, not %0d", count, EXPECT));
      check(!discard, "no window discarded");
    end

    $display("clk_mod %.1f ps, reference %.1f ps, %0d cycles: count error %.2f to %.2f quarters, old count %.2f to %.2f, worst against the quarter edges %0d, %0d forced late",
             MOD_PS, REF_PS, LENGTH, error_low, error_high, old_low, old_high, worst, forced);
    check(worst <= 1, "count within one quarter of the quarter edges crossed");
    // a reading leads by a quarter at most, and lags by div4's lag at most
    check(error_low > -2.0 - DIV4_LAG / (MOD_PS / 4.0) && error_high < 2.0 + DIV4_LAG / (MOD_PS / 4.0),
          "count within two quarters of the window");
    check(&seen, $sformatf("every phase of the divider cycle opens a window (%08b)", seen));
    if (LATE)
      check(forced > 0, "a late synchroniser forced");
    finish_bench("quarter count");
  end

  initial begin
    #(REF_PS * (LENGTH + 40) * PHASES);
    check(0, "every window done");
    finish_bench("quarter count");
  end

endmodule
