module ref_monitor (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       toggle_fast,
  input  logic       toggle_slow,
  input  logic       stop,
  input  logic       closed,
  input  logic       relearn,
  output logic       ready,
  output logic       known,
  output logic       settled,
  output logic       pause,
  output logic       ref_lost,
  output logic       lost,
  output logic       tick,
  output logic [9:0] expected_gap
);

  // In the closed loop a toggle of every edge is timed, with limits of 2 and 5 reference
  // periods at the learned ratio and never below those of a ratio of 2. Outside it the
  // toggle of every fourth edge is timed against the expected gap, which holds four gaps
  // (16 reference periods) in clk_mod cycles, so it is one gap with two fraction bits.
  localparam logic [9:0] FAST_PAUSE = 10'd4;
  localparam logic [9:0] FAST_LOST  = 10'd10;
  localparam int RETURN_EDGES = 8;

  // A toggle seen up to three cycles after a code change may have left the reference side
  // before the ring took the new code, so it cannot start a gap at that code.
  localparam logic [1:0] SETTLE = 2'd3;

  logic fast_sync, fast_q, slow_sync, slow_q;
  logic fast_edge, slow_edge, seen;
  logic [9:0] fast_gap, slow_gap;
  logic [9:0] slow_pause_limit, slow_lost_limit, fast_pause_limit, fast_lost_limit;
  logic [9:0] fast_pause_scaled, fast_lost_scaled;
  logic [13:0] pause_scaled;
  logic fast_pause, slow_pause, lost_now;
  logic [3:0] normal_edges;
  logic watch, stop_set, stop_hold, stop_sync, flag_sync, hold_clear_n, lost_set;
  logic limits_valid;

  logic [1:0] settle;
  logic primed;
  logic [2:0] learned;
  logic [7:0] gap_value;
  logic [7:0] recent [4];

  sync u_fast_sync (.clk(clk), .rst_n(rst_n), .d(toggle_fast), .q(fast_sync));
  sync u_slow_sync (.clk(clk), .rst_n(rst_n), .d(toggle_slow), .q(slow_sync));

  assign fast_edge = fast_sync != fast_q;
  assign slow_edge = slow_sync != slow_q;
  assign seen = closed ? fast_edge : slow_edge;

  // gaps in clk_mod cycles
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fast_q   <= 1'b0;
      slow_q   <= 1'b0;
      fast_gap <= '0;
      slow_gap <= '0;
      tick     <= 1'b0;
    end else begin
      fast_q   <= fast_sync;
      slow_q   <= slow_sync;
      fast_gap <= fast_edge ? 10'd1 : (&fast_gap ? fast_gap : fast_gap + 1'b1);
      slow_gap <= slow_edge ? 10'd1 : (&slow_gap ? slow_gap : slow_gap + 1'b1);
      tick     <= slow_edge;
    end

  assign gap_value = |slow_gap[9:8] ? 8'hFF : slow_gap[7:0];
  assign settled = learned == 3'd4;

  // learning at the present code
  // The first whole gap after a change fills all four places, and every later gap that is
  // no pause replaces the oldest. Each gap after a loss starts the learning again.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      settle  <= '0;
      primed  <= 1'b0;
      learned <= '0;
      ready   <= 1'b0;
      known   <= 1'b0;
      for (int k = 0; k < 4; k++)
        recent[k] <= '0;
    end else if (relearn) begin
      settle  <= SETTLE;
      primed  <= 1'b0;
      learned <= '0;
      ready   <= 1'b0;
    end else begin
      if (settle != '0)
        settle <= settle - 1'b1;
      if (slow_edge && settle == '0) begin
        primed <= 1'b1;
        if (primed && (learned == '0 || lost)) begin
          for (int k = 0; k < 4; k++)
            recent[k] <= gap_value;
          learned <= 3'd1;
          ready   <= 1'b1;
          known   <= 1'b1;
        end else if (primed && slow_gap <= slow_pause_limit) begin
          recent[0] <= gap_value;
          for (int k = 1; k < 4; k++)
            recent[k] <= recent[k - 1];
          if (learned != 3'd4)
            learned <= learned + 1'b1;
        end
      end
    end

  // expected gap with two fraction bits from the gaps learned so far
  // A code change clears it with the limits, so the old code's gap never judges the new one.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      expected_gap <= '1;
    else if (relearn)
      expected_gap <= '1;
    else if (known)
      case (learned)
        3'd0: ;
        3'd1: expected_gap <= {recent[0], 2'b00};
        3'd2, 3'd3: expected_gap <= {1'b0, 9'(recent[0]) + 9'(recent[1])} << 1;
        default:    expected_gap <= 10'(recent[0]) + 10'(recent[1]) + 10'(recent[2]) + 10'(recent[3]);
      endcase

  // A pause is a gap over 1.375 expected gaps plus one cycle (11/32 of the expected gap's
  // word plus one), and a loss a gap over two expected gaps plus three cycles, so a pause
  // of one whole gap is never a loss even with the expected gap learned from one gap.
  assign pause_scaled = 14'(expected_gap) * 14'd11 + 14'd32;
  assign fast_pause_scaled = 10'(expected_gap[9:3]);
  assign fast_lost_scaled = 10'((11'(expected_gap) + 11'(expected_gap[9:2])) >> 2);

  // limits, registered off the comparison path
  // Until a gap at the present code is learned the search has no pause and no loss of its own,
  // and the closed loop takes the limits of a ratio of 2.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      limits_valid <= 1'b0;
    else
      limits_valid <= !relearn && learned != '0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      slow_pause_limit <= 10'h3FF;
      slow_lost_limit  <= 10'h3FF;
      fast_pause_limit <= FAST_PAUSE;
      fast_lost_limit  <= FAST_LOST;
    end else if (relearn || !limits_valid) begin
      slow_pause_limit <= 10'h3FF;
      slow_lost_limit  <= 10'h3FF;
      fast_pause_limit <= FAST_PAUSE;
      fast_lost_limit  <= FAST_LOST;
    end else begin
      slow_pause_limit <= 10'(pause_scaled[13:5]);
      slow_lost_limit  <= 10'((11'(expected_gap) + 11'd6) >> 1);
      fast_pause_limit <= known && fast_pause_scaled > FAST_PAUSE ? fast_pause_scaled : FAST_PAUSE;
      fast_lost_limit  <= known && fast_lost_scaled > FAST_LOST ? fast_lost_scaled : FAST_LOST;
    end

  assign fast_pause = fast_gap >= fast_pause_limit;
  assign slow_pause = known && slow_gap > slow_pause_limit;
  assign pause = closed ? fast_pause : slow_pause;
  assign lost_now = closed ? fast_gap >= fast_lost_limit : slow_gap > slow_lost_limit;

  // missing-edge flag
  // Outside the closed loop, once a reference has been seen, the analog detector's flag
  // clocks the hold and reaches ref_lost with no clk_mod delay, because below a ratio of
  // about 1 the synchroniser alone would take the flag past 8 reference periods. The
  // synchronised loss then holds ref_lost and keeps the hold cleared.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      watch <= 1'b0;
    else
      watch <= known && !closed;

  assign stop_set = stop && watch;
  assign hold_clear_n = rst_n && !lost;

  always_ff @(posedge stop_set or negedge hold_clear_n)
    if (!hold_clear_n)
      stop_hold <= 1'b0;
    else
      stop_hold <= 1'b1;

  sync u_stop_sync (.clk(clk), .rst_n(rst_n), .d(stop_hold), .q(stop_sync));
  sync u_flag_sync (.clk(clk), .rst_n(rst_n), .d(stop_set), .q(flag_sync));

  // the hold catches a flag shorter than the synchroniser, and the flag itself keeps the
  // loss set while the reference stays away
  assign lost_set = lost_now || stop_sync || flag_sync;

  assign ref_lost = lost || stop_hold;

  // loss and return
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lost         <= 1'b0;
      normal_edges <= '0;
    end else begin
      if (lost_set)
        normal_edges <= '0;
      else if (seen)
        normal_edges <= pause ? 4'd0 : (normal_edges == 4'(RETURN_EDGES) ? normal_edges : normal_edges + 1'b1);
      else if (pause)
        normal_edges <= '0;

      if (lost_set)
        lost <= 1'b1;
      else if (normal_edges == 4'(RETURN_EDGES))
        lost <= 1'b0;
    end

endmodule
