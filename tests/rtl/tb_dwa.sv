`timescale 1ps/1ps

module tb_dwa;

  `include "check.svh"

  localparam int ROUNDS = 50;

  logic clk = 0, rst_n = 0, thermometer = 0, enable = 1;
  logic [3:0] code = 0, open_code = 4'd9, code_applied;
  logic [15:0] unit;

  dwa dut (
    .clk(clk), .rst_n(rst_n), .enable(enable), .thermometer(thermometer), .code(code),
    .open_code(open_code), .code_applied(code_applied), .unit(unit)
  );

  always #1000 clk = !clk;

  function automatic logic [15:0] expected_run(input int start, input int length);
    logic [15:0] mask = '0;
    for (int k = 0; k < length; k++)
      mask[(start + k) % 16] = 1'b1;
    return mask;
  endfunction

  initial begin
    int uses [16];
    int pointer;

    #2990;
    check(unit == 16'h007f, "reset word is the preset code of 7 units");
    #10 rst_n = 1;

    // rotation at every constant code, from the pointer left by reset
    pointer = 7;
    for (int c = 0; c < 16; c++) begin
      foreach (uses[k])
        uses[k] = 0;
      @(negedge clk);
      code = c;
      for (int n = 0; n < 16 * ROUNDS; n++) begin
        @(posedge clk);
        #10;
        check(unit == expected_run(pointer, c), $sformatf("dwa run at code %0d", c));
        pointer = (pointer + c) % 16;
        foreach (uses[k])
          uses[k] += unit[k];
      end
      foreach (uses[k])
        check(uses[k] == ROUNDS * c, $sformatf("unit %0d used %0d times at code %0d", k, uses[k], c));
    end

    // changing codes
    for (int n = 0; n < 2000; n++) begin
      @(negedge clk);
      code = $urandom_range(15, 0);
      @(posedge clk);
      #10;
      check(unit == expected_run(pointer, code), "dwa run with changing codes");
      pointer = (pointer + code) % 16;
    end

    // thermometer coding
    @(negedge clk);
    thermometer = 1;
    for (int c = 1; c <= 14; c++) begin
      @(negedge clk);
      code = c;
      @(posedge clk);
      #10;
      check(unit == 16'((1 << c) - 1), $sformatf("thermometer code %0d", c));
      check(dut.pointer == 4'(pointer), "pointer holds in thermometer mode");
    end

    // mode changes take effect on the next edge with a whole word
    for (int n = 0; n < 200; n++) begin
      @(negedge clk);
      code = $urandom_range(14, 1);
      thermometer = $urandom_range(1, 0);
      @(posedge clk);
      #10;
      if (thermometer)
        check(unit == 16'((1 << code) - 1), "thermometer word after a mode change");
      else begin
        check(unit == expected_run(pointer, code), "dwa word after a mode change");
        pointer = (pointer + code) % 16;
      end
      check(code_applied == code, "applied code registered with the word");
    end

    // loop open: the word shows the open code, pointer and applied code hold
    @(negedge clk);
    thermometer = 0;
    enable = 0;
    for (int n = 0; n < 100; n++) begin
      @(negedge clk);
      code = $urandom_range(15, 0);
      if (n == 50)
        open_code = 4'd3;
      @(posedge clk);
      #10;
      check(unit == 16'((1 << open_code) - 1), "open code as a thermometer with the loop open");
      check(dut.pointer == 4'(pointer), "pointer holds with the loop open");
    end

    // loop running again: the rotation goes on from the held pointer
    @(negedge clk);
    enable = 1;
    code = 4'd5;
    @(posedge clk);
    #10;
    check(unit == expected_run(pointer, 5), "rotation resumes from the held pointer");

    finish_bench("dwa");
  end

endmodule
