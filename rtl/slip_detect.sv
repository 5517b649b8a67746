module slip_detect (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic clk,
  input  logic rst_n,
  input  logic fb,
  input  logic enable,
  output logic faster,
  output logic slower
);

  // fb and its copy half a clk_mod period later split the fb period into
  // quadrants coded 10, 11, 01, 00 in order, one bit changing at each boundary
  logic fb_late;
  logic [1:0] sample, quadrant;
  logic [1:0] meta, seen, last;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      fb_late <= 1'b0;
    else
      fb_late <= fb;

  // reference edge's quadrant, taken twice to settle
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      sample   <= 2'b00;
      quadrant <= 2'b00;
    end else begin
      sample   <= {fb, fb_late};
      quadrant <= sample;
    end

  // a one-bit code changes at most once a reference period, so it crosses through two flops
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= 2'b00;
      seen <= 2'b00;
      last <= 2'b00;
    end else begin
      meta <= quadrant;
      seen <= meta;
      last <= seen;
    end

  // The reference edge moves later in the fb period when the ring runs fast. The boundary
  // between 00 and 10 is where the loop locks, so a step across it is never counted.
  always_comb begin
    faster = 1'b0;
    slower = 1'b0;
    if (enable && seen != last)
      case ({last, seen})
        4'b10_11, 4'b11_01, 4'b01_00: faster = 1'b1;
        4'b11_10, 4'b01_11, 4'b00_01: slower = 1'b1;
        default: ;
      endcase
  end

endmodule
