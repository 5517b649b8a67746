module lock_detect #(
  parameter int COUNT = 64,
  parameter int START_COUNT = 0,
  parameter logic [7:0] START_ANCHOR = 8'd0,
  // A loop still pulling in its phase gives the same decision for many updates in a row,
  // so a run longer than this also restarts the count.
  parameter int RUN_LIMIT = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       update,
  input  logic       early,
  input  logic [7:0] code,
  output logic       lock
);

  // code is the integral in sixteenths of a unit, steady within 1.5 units of the anchor
  localparam logic [8:0] TOLERANCE = 9'd24;

  logic [7:0] anchor;
  logic [$clog2(RUN_LIMIT+1)-1:0] run;
  logic early_q, toggling;
  logic [$clog2(COUNT+1)-1:0] count;
  logic steady;

  assign toggling = early != early_q || run != $bits(run)'(RUN_LIMIT);
  assign steady = (9'(code) <= 9'(anchor) + TOLERANCE) && (9'(code) + TOLERANCE >= 9'(anchor)) && toggling;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      early_q <= 1'b0;
      run     <= '0;
    end else if (update) begin
      early_q <= early;
      if (early != early_q)
        run <= '0;
      else if (run != $bits(run)'(RUN_LIMIT))
        run <= run + 1'b1;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      anchor <= START_ANCHOR;
      count  <= $bits(count)'(START_COUNT);
      lock   <= 1'b0;
    end else if (restart) begin
      anchor <= code;
      count  <= '0;
      lock   <= 1'b0;
    end else if (update) begin
      if (!steady) begin
        anchor <= code;
        count  <= '0;
        lock   <= 1'b0;
      end else if (count == COUNT[$bits(count)-1:0] - 1'b1) begin
        lock <= 1'b1;
      end else begin
        count <= count + 1'b1;
      end
    end

endmodule
