`timescale 1ps/1ps

module tb_regs;

  `include "check.svh"
  `include "harness.svh"

  parameter logic [19:0] INTEGRAL_RESET = 20'h70000;
  parameter bit GEAR_RESET = 1'b0;
  parameter bit MODE_RESET = 1'b0;
  parameter logic [1:0] BAND_RESET = 2'd0;
  parameter logic [6:0] COARSE_RESET = 7'd64;
  parameter int START_STATE = 1;

  `include "dut.svh"

  task automatic settle_updates(input int count);
    repeat (count) @(posedge fb);
    @(posedge clk_mod);
  endtask

  initial begin
    logic [19:0] start_value;
    int expected;

    #5000 rst_n = 1;
    early = 1;
    wait (dut.running);
    check(dut.gear == 0 && dut.mode == 0 && coarse == 64, "reset values");

    // coarse code
    write_register(3'd0, 8'd23);
    check(coarse == 23, "coarse write");

    // integral preset, loaded by the write of its integer byte
    write_register(3'd1, 8'h00);
    write_register(3'd2, 8'h40);
    write_register(3'd3, 8'h05);
    @(posedge clk_mod);
    #1;
    check(dut.integral == 20'h54000, "integral load");

    // acquisition gear, from the second update after the load
    settle_updates(2);
    start_value = dut.integral;
    settle_updates(4);
    check(dut.integral == start_value + 4 * 20'h800, "acquisition ki 1/32");
    check(dut.u_filter.proportional == 18'sh08000, "acquisition kp 1/2");

    // tracking gear from the next edge
    write_through_edge(3'd4, 8'h01);
    check(dut.gear == 1 && dut.kp_shift == 5 && dut.ki_shift == 11, "gear takes effect on the edge");
    settle_updates(2);
    start_value = dut.integral;
    settle_updates(4);
    check(dut.integral == start_value + 4 * 20'h80, "tracking ki 1/512");
    check(dut.u_filter.proportional == 18'sh02000, "tracking kp 1/8");

    // thermometer mode on the next edge, then back
    write_through_edge(3'd4, 8'h03);
    check(dut.mode == 1, "mode register");
    @(posedge clk_mod);
    #10;
    check(unit == 16'((1 << dut.code_rounded) - 1), "thermometer word one edge after the write");
    write_register(3'd4, 8'h01);
    expected = int'(dut.code_integer) + int'(dut.dither);
    @(posedge clk_mod);
    #10;
    check(dut.mode == 0 && count_units(unit) == expected, "dithered again");

    // gain registers
    write_register(3'd6, 8'h72);
    check(dut.kp_shift == 2 && dut.ki_shift == 7, "tracking gain write");
    write_register(3'd4, 8'h00);
    write_register(3'd5, 8'h40);
    check(dut.kp_shift == 0 && dut.ki_shift == 4, "acquisition gain write");
    settle_updates(1);
    check(dut.u_filter.proportional == 18'sh10000, "kp of one unit");

    // read-back
    write_register(4'd7, 8'd2);
    @(negedge clk_mod);
    reg_addr = 4'd7;  #1 check(reg_rdata == 8'd2 && band == 2'd2, "band read-back");
    reg_addr = 4'd0;  #1 check(reg_rdata == 8'd23, "coarse read-back");
    reg_addr = 4'd1;  #1 check(reg_rdata == dut.integral[7:0], "integral low byte");
    reg_addr = 4'd2;  #1 check(reg_rdata == dut.integral[15:8], "integral middle byte");
    reg_addr = 4'd3;  #1 check(reg_rdata == {4'd0, dut.integral[19:16]}, "integral high byte");
    reg_addr = 4'd4;  #1 check(reg_rdata == 8'h00, "control read-back");
    reg_addr = 4'd5;  #1 check(reg_rdata == 8'h40, "acquisition gains read-back");
    reg_addr = 4'd6;  #1 check(reg_rdata == 8'h72, "tracking gains read-back");
    reg_addr = 4'd9;  #1 check(reg_rdata[3:0] == dut.sequence_state, $sformatf("sequencer state read-back (%h)", reg_rdata));
    reg_addr = 4'd10; #1 check(reg_rdata[3:0] == {out_en, cal_fail, ref_lost, lock}, "status read-back");

    // bypass, then a restart of the calibration from band 0
    write_register(4'd8, 8'h02);
    repeat (2) @(posedge clk_mod);
    reg_addr = 4'd9; #1 check(reg_rdata[3:0] == 4'd9 && out_en && !lock, "bypass closes the loop with the output on");
    write_register(4'd8, 8'h01);
    // the band write above restarted the monitor's learning, which the search waits for
    fork
      wait (dut.sequence_state == 4'd1);
      repeat (120) @(posedge clk_mod);
    join_any
    disable fork;
    repeat (6) @(posedge clk_mod);
    #1;
    check(dut.sequence_state == 4'd1 && band == 2'd0 && coarse == 7'd64 && !out_en, "restart searches from band 0");

    finish_bench("registers");
  end

endmodule
