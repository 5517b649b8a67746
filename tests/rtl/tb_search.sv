`timescale 1ps/1ps

module tb_search;

  `include "check.svh"
  `include "dco_model.svh"

  parameter logic [1:0] BAND_RESET = 2'd0;
  parameter logic [6:0] COARSE_RESET = 7'd64;
  parameter logic [19:0] INTEGRAL_RESET = 20'h70000;
  parameter bit GEAR_RESET = 1'b0;
  parameter bit MODE_RESET = 1'b0;
  parameter int START_STATE = 0;
  // a reference stop of PAUSE periods when window PAUSE_WINDOW opens (windows counted from 1)
  parameter int PAUSE = 0;
  parameter int PAUSE_WINDOW = 0;

  `include "dut.svh"

  int windows = 0, discarded = 0, restarts = 0;
  bit lost_seen = 0, band_zero_after_loss = 0, searching = 1;

  // window openings, discards and the pause
  logic counting_q = 0;
  always @(posedge clk_mod) begin
    if (rst_n === 1'b1 && dut.u_count.state == 2'd2 && !counting_q && searching) begin
      windows++;
      if (PAUSE != 0 && windows == PAUSE_WINDOW)
        fork
          begin
            #(REF_PS * 2.0);
            ref_running = 0;
            #(REF_PS * PAUSE);
            ref_running = 1;
          end
        join_none
    end
    counting_q = dut.u_count.state == 2'd2;
    if (dut.u_count.done && dut.u_count.discard && searching)
      discarded++;
    if (ref_lost)
      lost_seen = 1;
    if (lost_seen && dut.u_search.start)
      restarts++;
    if (lost_seen && restarts > 0 && band == 2'd0)
      band_zero_after_loss = 1;
  end

  // the highest band visited, for the never-faster-than-needed rule
  int highest_band = 0;
  always @(posedge clk_mod)
    if (rst_n === 1'b1 && int'(band) > highest_band)
      highest_band = int'(band);

  initial begin
    int expected_band;
    real expected_code, error;
    real counts[4];
    bit tie;

    #(REF_PS * 3.1) rst_n = 1;

    wait (dut.u_search.done === 1'b1);
    searching = 0;
    @(posedge clk_mod);
    #1;

    // the band that a perfect count of quarters over 16 reference cycles picks
    foreach (counts[b])
      counts[b] = 64.0 * ratio_at(b, 64.0, 7.0);
    // near a tie between two bands the count's quantisation may pick either
    expected_band = 3;
    tie = 0;
    for (int b = 0; b < 4; b++)
      if (counts[b] >= 128.0) begin
        expected_band = b > 0 && 128.0 - counts[b - 1] < counts[b] - 128.0 ? b - 1 : b;
        tie = b > 0 && (128.0 - counts[b - 1]) - (counts[b] - 128.0) < 2.0
                    && (counts[b] - 128.0) - (128.0 - counts[b - 1]) < 2.0;
        if (tie && (int'(band) == b || int'(band) == b - 1))
          expected_band = int'(band);
        break;
      end
    expected_code = ideal_code(expected_band);
    error = real'(coarse) - (expected_code < 0.0 ? 0.0 : expected_code > 127.0 ? 127.0 : expected_code);

    $display("reference %.0f ps, band 0 ratio %.3f: band %0d (expected %0d), coarse %0d, ideal %.2f, error %.2f steps, %0d windows, %0d discarded, %0d ref periods",
             REF_PS, RATIO0, band, expected_band, coarse, expected_code, error, windows, discarded, ref_edges);
    check(band == 2'(expected_band), "band");
    check(error <= 0.7 && error >= -0.7, $sformatf("coarse within 0.7 step of the ideal (%.2f)", error));
    check(highest_band <= expected_band + 1, "never above the band after the chosen one");
    check(!out_en && !lock, "output gated through the search");
    if (PAUSE == 0)
      check(discarded == 0 && !lost_seen, "no window discarded with a steady reference");
    else if ((PAUSE + 1) * REF_PS < STOP_PS)
      check(discarded >= 1 && !lost_seen, $sformatf("the window with the pause is repeated (%0d)", discarded));
    else
      check(lost_seen && band_zero_after_loss && restarts == 1, "a loss restarts the search from band 0");
    finish_bench("band and coarse search");
  end

  initial begin
    #(REF_PS * 5000);
    check(0, "search finished in 5000 reference periods");
    finish_bench("band and coarse search");
  end

endmodule
