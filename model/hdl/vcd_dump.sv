`timescale 1ps / 1fs

// second root of the power runs: dumps pll_ctrl when +vcd=FILE is given
module vcd_dump;
  string path;

  initial begin
    if ($value$plusargs("vcd=%s", path)) begin
      $dumpfile(path);
      $dumpvars(0, pll_ctrl);
    end
  end
endmodule
