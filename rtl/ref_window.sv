module ref_window (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       request,
  input  logic [8:0] length,
  output logic       toggle_fast,
  output logic       toggle_slow,
  output logic       active,
  output logic       finished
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

  // window of length reference periods
  // length comes from the clk_mod side and is held there from before the request toggles
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      request_meta <= 1'b0;
      request_sync <= 1'b0;
      request_seen <= 1'b0;
      remaining    <= '0;
      active       <= 1'b0;
      finished     <= 1'b0;
    end else begin
      request_meta <= request;
      request_sync <= request_meta;
      if (active) begin
        if (remaining == '0) begin
          active   <= 1'b0;
          finished <= request_seen;
        end else begin
          remaining <= remaining - 1'b1;
        end
      end else if (request_sync != request_seen) begin
        request_seen <= request_sync;
        remaining    <= length - 1'b1;
        active       <= 1'b1;
      end
    end

endmodule
