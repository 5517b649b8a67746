module ref_window (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       request,
  input  logic [8:0] length,
  input  logic       fb,
  input  logic       clk_mod,
  input  logic       div4,
  output logic       toggle_fast,
  output logic       toggle_slow,
  output logic       active,
  output logic       finished,
  output logic [2:0] phase_open,
  output logic [2:0] phase_close
);

  logic [1:0] divide;
  logic request_meta, request_sync, request_seen;
  logic [8:0] remaining;

  // activity toggles
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      toggle_fast <= 1'b0;
      toggle_slow <= 1'b0;
      divide      <= '0;
    end else begin
      toggle_fast <= !toggle_fast;
      divide      <= divide + 1'b1;
      if (&divide)
        toggle_slow <= !toggle_slow;
    end

  // window of length reference periods, with the divider's phase at both ends
  // length comes from the clk_mod side and is held there from before the request toggles
  // the phase samples are read on the clk_mod side only after done, two clk_mod periods or
  // more after the edge that took them, so they are stable long before
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      request_meta <= 1'b0;
      request_sync <= 1'b0;
      request_seen <= 1'b0;
      remaining    <= '0;
      active       <= 1'b0;
      finished     <= 1'b0;
      phase_open   <= '0;
      phase_close  <= '0;
    end else begin
      request_meta <= request;
      request_sync <= request_meta;
      if (active) begin
        if (remaining == '0) begin
          active      <= 1'b0;
          finished    <= request_seen;
          phase_close <= {fb, clk_mod, div4};
        end else begin
          remaining <= remaining - 1'b1;
        end
      end else if (request_sync != request_seen) begin
        request_seen <= request_sync;
        remaining    <= length - 1'b1;
        active       <= 1'b1;
        phase_open   <= {fb, clk_mod, div4};
      end
    end

endmodule
