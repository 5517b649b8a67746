`timescale 1ps/1ps

module tb_loop_filter;

  `include "check.svh"

  localparam logic [19:0] LOW = 20'h10000;
  localparam logic [19:0] HIGH = 20'hDFFFF;

  logic clk = 0, rst_n = 0, enable = 1;
  logic load = 0, update = 0, early = 0, integrate = 0;
  logic [19:0] load_value = 0;
  logic [3:0] kp_shift = 1, ki_shift = 5;
  logic [19:0] integral;
  logic [3:0] code_integer, code_rounded;
  logic [15:0] code_fraction;
  logic nudge_up = 1'b0, nudge_down = 1'b0;

  loop_filter dut (
    .clk(clk), .rst_n(rst_n), .enable(enable), .load(load), .load_value(load_value),
    .update(update), .early(early), .integrate(integrate),
    .nudge_up(nudge_up), .nudge_down(nudge_down),
    .kp_shift(kp_shift), .ki_shift(ki_shift),
    .integral(integral), .code_integer(code_integer),
    .code_fraction(code_fraction), .code_rounded(code_rounded),
    .rail_low(), .rail_high()
  );

  always #1000 clk = !clk;

  task automatic preset(input logic [19:0] value);
    @(negedge clk);
    load = 1;
    load_value = value;
    @(negedge clk);
    load = 0;
  endtask

  task automatic step(input bit direction, input bit seen);
    @(negedge clk);
    update = 1;
    early = direction;
    integrate = seen;
    @(negedge clk);
    update = 0;
    // the held sum is registered one edge after the update
    @(negedge clk);
  endtask

  function automatic logic [19:0] sum_of(input logic [3:0] value_integer, input logic [15:0] fraction);
    return {value_integer, fraction};
  endfunction

  initial begin
    #3000 rst_n = 1;

    // integration steps
    preset(20'h70000);
    check(integral == 20'h70000 && code_integer == 7 && code_fraction == 0, "preset loads");
    // each update integrates the decision of the one before it, so the first after a load
    // integrates nothing
    step(1, 1);
    check(integral == 20'h70000, "no integration on the first update after a load");
    repeat (9) step(1, 1);
    check(integral == 20'h70000 + 9 * 20'h800, "nine steps up of 1/32");
    check(sum_of(code_integer, code_fraction) == integral + 20'h8000, "sum with kp 1/2");
    repeat (3) step(0, 1);
    check(integral == 20'h70000 + 8 * 20'h800, "the last step up, then two steps down");
    check(sum_of(code_integer, code_fraction) == integral - 20'h8000, "sum with kp -1/2");
    repeat (5) step(1, 0);
    check(integral == 20'h70000 + 8 * 20'h800, "no integration without a seen decision");
    check(sum_of(code_integer, code_fraction) == integral + 20'h8000, "proportional follows early");

    // tracking gains
    kp_shift = 3;
    ki_shift = 9;
    preset(20'h70000);
    repeat (2) step(0, 1);
    check(integral == 20'h70000 - 20'h80, "step of 1/512");
    check(sum_of(code_integer, code_fraction) == 20'h70000 - 20'h80 - 20'h2000, "sum with kp -1/8");

    // bottom clamp
    kp_shift = 1;
    ki_shift = 5;
    preset(20'h10400);
    repeat (4) begin
      step(0, 1);
      check(integral >= LOW, "integral stays at or above 1");
      check(code_integer == 1 && code_fraction == 0, "sum held at 1");
    end
    check(integral == LOW, "integral settles at 1");
    check(code_rounded == 1, "rounded code 1 at the bottom");
    step(1, 1);
    check(integral == LOW && code_integer == 1 && code_fraction == 16'h8000, "sum above the bottom");

    // top clamp
    preset(20'hDFC00);
    repeat (4) begin
      step(1, 1);
      check(integral <= HIGH, "integral stays below 14");
      check(code_integer == 13 && code_fraction == 16'hFFFF, "sum held below 14");
    end
    check(integral == HIGH, "integral settles at the top");
    check(code_rounded == 14, "rounded code 14 at the top");
    step(0, 1);
    check(integral == HIGH && sum_of(code_integer, code_fraction) == HIGH - 20'h8000, "sum below the top");

    // out-of-range presets are held
    preset(20'h00000);
    check(integral == LOW, "zero preset held at 1");
    preset(20'hF0000);
    check(integral == HIGH, "preset of 15 held at the top");

    // rounding, with kp of 2 LSB
    kp_shift = 15;
    preset(20'h67FFD);
    step(1, 0);
    check(code_rounded == 6, "6.49998 rounds to 6");
    preset(20'h68002);
    step(0, 0);
    check(code_rounded == 7, "6.5 rounds to 7");

    // loop open: updates and loads are ignored and the sum holds
    kp_shift = 1;
    ki_shift = 5;
    preset(20'h70000);
    step(1, 1);
    step(1, 1);
    enable = 0;
    begin
      logic [19:0] integral_held, sum_held;
      integral_held = integral;
      sum_held = sum_of(code_integer, code_fraction);
      repeat (5) step(0, 1);
      preset(20'h30000);
      nudge_up = 1'b1;
      @(negedge clk);
      nudge_up = 1'b0;
      check(integral == integral_held && sum_of(code_integer, code_fraction) == sum_held,
            "integral and sum hold with the loop open");
    end
    enable = 1;
    preset(20'h50000);
    check(integral == 20'h50000 && sum_of(code_integer, code_fraction) == 20'h50000,
          "a load with the loop closed sets the integral and the sum on one edge");

    finish_bench("loop_filter");
  end

endmodule
