module ref_monitor (
  input  logic clk,
  input  logic rst_n,
  input  logic toggle_fast,
  input  logic toggle_slow,
  input  logic closed,
  output logic ready,
  output logic pause,
  output logic ref_lost,
  output logic [7:0] expected_gap
);

  // In the closed loop a toggle of every edge is timed, with limits of 2 and 5 reference
  // periods at the measured ratio and never below those of a ratio of 2. Outside it the
  // toggle of every fourth edge is timed against the last normal gap between its edges
  // (four reference periods).
  localparam logic [9:0] FAST_PAUSE = 10'd4;
  localparam logic [9:0] FAST_LOST  = 10'd10;
  localparam int RETURN_EDGES = 8;

  logic fast_sync, fast_q, slow_sync, slow_q;
  logic fast_edge, slow_edge, seen;
  logic [9:0] fast_gap, slow_gap;
  logic [9:0] slow_pause_limit, slow_lost_limit, fast_pause_limit, fast_lost_limit;
  logic [9:0] fast_pause_scaled, fast_lost_scaled;
  logic slow_primed;
  logic fast_pause, slow_pause, lost_now;
  logic [3:0] normal_edges;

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
    end else begin
      fast_q   <= fast_sync;
      slow_q   <= slow_sync;
      fast_gap <= fast_edge ? 10'd1 : (&fast_gap ? fast_gap : fast_gap + 1'b1);
      slow_gap <= slow_edge ? 10'd1 : (&slow_gap ? slow_gap : slow_gap + 1'b1);
    end

  // expected gap, taken from every normal gap, and from every gap while the reference is lost
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      slow_primed  <= 1'b0;
      ready        <= 1'b0;
      expected_gap <= 8'hFF;
    end else if (slow_edge) begin
      slow_primed <= 1'b1;
      if (slow_primed && (!slow_pause || ref_lost || !ready)) begin
        expected_gap <= slow_gap > 10'd255 ? 8'hFF : slow_gap[7:0];
        ready        <= 1'b1;
      end
    end

  // limits of 5.5 and 8 expected periods, registered off the comparison path
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      slow_pause_limit <= 10'h3FF;
      slow_lost_limit  <= 10'h3FF;
      fast_pause_limit <= FAST_PAUSE;
      fast_lost_limit  <= FAST_LOST;
    end else begin
      slow_pause_limit <= 10'(expected_gap) + 10'(expected_gap[7:2]) + 10'(expected_gap[7:3]) + 10'd2;
      slow_lost_limit  <= {1'b0, expected_gap, 1'b0} + 10'd2;
      fast_pause_limit <= ready && fast_pause_scaled > FAST_PAUSE ? fast_pause_scaled : FAST_PAUSE;
      fast_lost_limit  <= ready && fast_lost_scaled > FAST_LOST ? fast_lost_scaled : FAST_LOST;
    end

  assign fast_pause_scaled = 10'(expected_gap[7:1]);
  assign fast_lost_scaled  = 10'(expected_gap) + 10'(expected_gap[7:2]);

  assign fast_pause = fast_gap >= fast_pause_limit;
  assign slow_pause = ready && slow_gap > slow_pause_limit;
  assign pause = closed ? fast_pause : slow_pause;
  assign lost_now = closed ? fast_gap >= fast_lost_limit : slow_gap > slow_lost_limit;

  // loss and return
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ref_lost     <= 1'b0;
      normal_edges <= '0;
    end else begin
      if (seen)
        normal_edges <= pause ? 4'd0 : (normal_edges == 4'(RETURN_EDGES) ? normal_edges : normal_edges + 1'b1);
      else if (pause)
        normal_edges <= '0;

      if (lost_now)
        ref_lost <= 1'b1;
      else if (normal_edges == 4'(RETURN_EDGES))
        ref_lost <= 1'b0;
    end

endmodule
