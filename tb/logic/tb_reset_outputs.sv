`timescale 1ps/1ps

module tb_reset_outputs;

  `include "harness.svh"

  parameter logic [1:0] BAND_RESET = 2'd0;
  parameter logic [6:0] COARSE_RESET = 7'd64;
  parameter logic [19:0] INTEGRAL_RESET = 20'h70000;
  parameter bit GEAR_RESET = 1'b0;
  parameter bit MODE_RESET = 1'b0;
  parameter int START_STATE = 0;

  `include "dut.svh"

  localparam int OUTPUTS = 8;
  string names [OUTPUTS] = '{"reg_rdata", "band", "coarse", "unit", "out_en", "lock", "ref_lost", "cal_fail"};

  bit [OUTPUTS-1:0] unknown = '0;
  int samples = 0;
  bit watching = 0;
  bit walking = 1;

  function automatic bit has_unknown(input logic [31:0] value);
    return ^value === 1'bx;
  endfunction

  // every output 100 ps apart from just after the reset edge
  always #100
    if (watching) begin
      samples++;
      if (has_unknown(32'(reg_rdata))) unknown[0] = 1;
      if (has_unknown(32'(band))) unknown[1] = 1;
      if (has_unknown(32'(coarse))) unknown[2] = 1;
      if (has_unknown(32'(unit))) unknown[3] = 1;
      if (has_unknown(32'(out_en))) unknown[4] = 1;
      if (has_unknown(32'(lock))) unknown[5] = 1;
      if (has_unknown(32'(ref_lost))) unknown[6] = 1;
      if (has_unknown(32'(cal_fail))) unknown[7] = 1;
    end

  always @(negedge clk_mod)
    early <= #($urandom_range(1900, 100)) $urandom_range(1, 0);

  // read-back walks every address
  always @(negedge clk_mod)
    if (walking)
      reg_addr <= reg_addr + 1'b1;

  initial begin
    #1 watching = 1;
    #21337 rst_n = 1;
    repeat (3000) @(posedge clk_mod);
    walking = 0;
    write_register(4'd4, 8'h03);
    walking = 1;
    repeat (500) @(posedge clk_mod);
    #777 rst_n = 0;
    #10000 rst_n = 1;
    repeat (1000) @(posedge clk_mod);

    for (int k = 0; k < OUTPUTS; k++)
      if (unknown[k])
        $display("unknown %s", names[k]);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
