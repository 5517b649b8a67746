`timescale 1ps/1ps

module tb_dsm3;

  `include "check.svh"

  localparam int CYCLES = 4096;
  localparam int RANDOM_CYCLES = 32768;
  localparam int STEP_CYCLES = 1024;

  logic clk = 0, rst_n = 0, enable = 0;
  logic [15:0] x = 0;
  logic signed [2:0] y;
  logic [15:0] lfsr = 16'hACE1;
  int dump;

  // zero, near zero, a tenth, a half, near one
  logic [15:0] inputs [7] = '{16'd0, 16'd1, 16'd66, 16'd6554, 16'd32768, 16'd65470, 16'd65535};

  // steps between the ends and the middle
  logic [15:0] steps [8] = '{16'd0, 16'd65535, 16'd0, 16'd32768, 16'd65535, 16'd1, 16'd6554, 16'd65470};

  dsm3 dut (.clk(clk), .rst_n(rst_n), .enable(enable), .x(x), .y(y));

  always #1000 clk = !clk;

  task automatic run_constant(input logic [15:0] value);
    longint sum = 0;
    real mean, target;
    bit in_range = 1;
    @(negedge clk);
    enable = 0;
    @(negedge clk);
    x = value;
    enable = 1;
    for (int n = 0; n < CYCLES; n++) begin
      #1;
      $fdisplay(dump, "const %0d %0d %0d %0d %0d %0d", x, y, dut.s1, dut.s2, dut.s3, dut.p);
      sum += y;
      if (y < -1 || y > 2)
        in_range = 0;
      @(negedge clk);
    end
    mean = real'(sum) / CYCLES;
    target = real'(value) / 65536.0;
    check(in_range, $sformatf("output range at x=%0d", value));
    check(mean - target < 1e-3 && target - mean < 1e-3,
          $sformatf("mean %f against %f at x=%0d", mean, target, value));
  endtask

  initial begin
    string path;
    if (!$value$plusargs("dump=%s", path))
      path = "dsm3.txt";
    dump = $fopen(path, "w");
    check(dump != 0, "dump file opens");

    #3000 rst_n = 1;

    foreach (inputs[i])
      run_constant(inputs[i]);

    @(negedge clk);
    enable = 0;
    @(negedge clk);
    enable = 1;
    foreach (steps[i]) begin
      x = steps[i];
      for (int n = 0; n < STEP_CYCLES; n++) begin
        #1;
        $fdisplay(dump, "step %0d %0d %0d %0d %0d %0d", x, y, dut.s1, dut.s2, dut.s3, dut.p);
        check(y >= -1 && y <= 2, "output range after a step");
        @(negedge clk);
      end
    end

    // random input for the error spectrum
    @(negedge clk);
    enable = 0;
    @(negedge clk);
    enable = 1;
    for (int n = 0; n < RANDOM_CYCLES; n++) begin
      // a fresh 16-bit word every sample
      repeat (16)
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      x = lfsr;
      #1;
      $fdisplay(dump, "random %0d %0d %0d %0d %0d %0d", x, y, dut.s1, dut.s2, dut.s3, dut.p);
      check(y >= -1 && y <= 2, "output range with random input");
      @(negedge clk);
    end

    $fclose(dump);
    finish_bench("dsm3");
  end

endmodule
