module lock_detect #(
  parameter int COUNT = 64,
  parameter int START_COUNT = 0,
  parameter logic [7:0] START_ANCHOR = 8'd0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       update,
  input  logic [7:0] code,
  output logic       lock
);

  // code is the integral in sixteenths of a unit, steady within 1.5 units of the anchor
  localparam logic [8:0] TOLERANCE = 9'd24;

  logic [7:0] anchor;
  logic [$clog2(COUNT+1)-1:0] count;
  logic steady;

  assign steady = (9'(code) <= 9'(anchor) + TOLERANCE) && (9'(code) + TOLERANCE >= 9'(anchor));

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
