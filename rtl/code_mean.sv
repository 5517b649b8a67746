module code_mean #(
  parameter logic [19:0] RESET_MEAN = 20'h70000
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [3:0]  code,
  output logic [19:0] mean
);

  // The mean is that of the last completed block of 64 cycles rather than a sliding window.
  // In lock both average the same limit cycle, and the window would need a 64-deep code history.
  logic [5:0] count;
  logic [9:0] sum, total, block_sum;

  assign total = sum + 10'(code);

  // the registered applied code, with the loop running only
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count     <= '0;
      sum       <= '0;
      block_sum <= RESET_MEAN[19:10];
    end else if (enable) begin
      count <= count + 1'b1;
      if (&count) begin
        block_sum <= total;
        sum       <= '0;
      end else begin
        sum <= total;
      end
    end

  // sum / 64 in 4.16
  assign mean = {block_sum, 10'd0};

endmodule
