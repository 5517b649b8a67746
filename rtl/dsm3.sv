module dsm3 (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic [15:0]       x,
  output logic signed [2:0] y
);

  // The states keep the 16 fraction bits of x, so they stay exact. Their +-4 is at least twice
  // the measured peaks (1.39, 1.05 and 1.29 for s1, s2 and s3).
  localparam int STATE_WIDTH = 19;

  // p = 2 s1 + 1.5 s2 + 0.4 s3 peaks at 1.64 and also spans +-4. Its 8 fraction bits hold
  // its truncation error more than 40 dB under the quantiser's own.
  localparam int P_FRACTION = 8;
  localparam int P_WIDTH = P_FRACTION + 3;

  // Six guard bits keep the twenty truncated terms of the sum under a third of an LSB of p.
  // The sum may wrap, because only its value modulo 8 reaches p.
  localparam int SUM_FRACTION = P_FRACTION + 6;
  localparam int SUM_WIDTH = SUM_FRACTION + 3;
  localparam int SHIFT = 16 - SUM_FRACTION;

  logic signed [STATE_WIDTH-1:0] s1, s2, s3;
  logic signed [STATE_WIDTH-1:0] s1_sum, s1_next, s2_next, s3_next;
  logic signed [SUM_WIDTH-1:0] weighted;
  logic signed [P_WIDTH-1:0] p, p_next;
  logic [P_FRACTION:0] x_half;
  logic signed [P_WIDTH:0] v;
  logic signed [3:0] y_raw;
  logic signed [2:0] y_clipped;

  // quantiser, where x + 0.5 needs no adder because its integer bit is the top bit of x and
  // the bit below is that bit inverted
  assign x_half = {x[15], ~x[15], x[14:16-P_FRACTION]};
  assign v = p + $signed({1'b0, x_half});
  assign y_raw = v[P_WIDTH:P_FRACTION];

  always_comb
    if (y_raw < -1)
      y_clipped = -3'sd1;
    else if (y_raw > 2)
      y_clipped = 3'sd2;
    else
      y_clipped = 3'(y_raw);

  assign y = enable ? y_clipped : 3'sd0;

  // integrators, with y subtracted from the integer bits only
  assign s1_sum = s1 + $signed({3'b000, x});
  assign s1_next = {s1_sum[STATE_WIDTH-1:16] - y_clipped, s1_sum[15:0]};
  assign s2_next = s2 + s1;
  assign s3_next = s3 + s2;

  // 0.4 is coded as 0x6666 / 2^16 = (1/4 + 1/8) (1 + 2^-4 + 2^-8 + 2^-12)
  function automatic logic signed [SUM_WIDTH-1:0] two_fifths(
    input logic signed [STATE_WIDTH-1:0] s
  );
    two_fifths = '0;
    for (int k = 0; k < 4; k++)
      two_fifths += SUM_WIDTH'(s >>> (SHIFT + 2 + 4 * k)) + SUM_WIDTH'(s >>> (SHIFT + 3 + 4 * k));
  endfunction

  // p' = 3.5 s1 + 2 x + 1.9 s2 + 0.4 s3 - 2 y, which is 2 s1' + 1.5 s2' + 0.4 s3'. Its terms come
  // from the registers alone, so no carry chain comes ahead of the sum, and y enters only the
  // integer bits.
  assign weighted = SUM_WIDTH'(s1 >>> (SHIFT - 2)) - SUM_WIDTH'(s1 >>> (SHIFT + 1))
                  + SUM_WIDTH'(x >> (SHIFT - 1))
                  + SUM_WIDTH'(s2 >>> SHIFT) + SUM_WIDTH'(s2 >>> (SHIFT + 1)) + two_fifths(s2)
                  + two_fifths(s3);
  assign p_next = {weighted[SUM_WIDTH-1:SUM_FRACTION] - {y_clipped[1:0], 1'b0},
                   weighted[SUM_FRACTION-1:SUM_FRACTION-P_FRACTION]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s1 <= '0;
      s2 <= '0;
      s3 <= '0;
      p  <= '0;
    end else if (!enable) begin
      s1 <= '0;
      s2 <= '0;
      s3 <= '0;
      p  <= '0;
    end else begin
      s1 <= s1_next;
      s2 <= s2_next;
      s3 <= s3_next;
      p  <= p_next;
    end

endmodule
