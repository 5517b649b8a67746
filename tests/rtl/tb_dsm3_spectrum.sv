`timescale 1ps/1ps

module tb_dsm3_spectrum;

  `include "check.svh"

  parameter int CYCLES = 262144;

  logic clk = 0, rst_n = 0, enable = 0;
  logic [15:0] x = 0;
  logic signed [2:0] y;
  logic [31:0] seed = 32'd1;
  int dump;

  dsm3 dut (.clk(clk), .rst_n(rst_n), .enable(enable), .x(x), .y(y));

  always #1000 clk = !clk;

  initial begin
    string path;
    if (!$value$plusargs("dump=%s", path))
      path = "spectrum.txt";
    dump = $fopen(path, "w");
    check(dump != 0, "dump file opens");

    #3000 rst_n = 1;
    @(negedge clk);
    enable = 1;

    // top half of a 32-bit linear congruential generator, a fresh word every sample
    for (int n = 0; n < CYCLES; n++) begin
      seed = seed * 32'd1664525 + 32'd1013904223;
      x = seed[31:16];
      #1;
      // y_raw is the unclipped decision in this and the earlier modulator
      $fdisplay(dump, "%0d %0d %0d", x, y, dut.y_raw);
      check(y >= -1 && y <= 2, "output range");
      @(negedge clk);
    end

    $fclose(dump);
    finish_bench("dsm3 spectrum");
  end

endmodule
