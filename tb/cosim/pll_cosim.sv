`timescale 1ps/1ps

module pll_cosim #(
  parameter logic [1:0]  BAND_RESET     = 2'd0,
  parameter logic [6:0]  COARSE_RESET   = 7'd64,
  parameter logic [19:0] INTEGRAL_RESET = 20'h70000,
  parameter bit          GEAR_RESET     = 1'b0,
  parameter bit          MODE_RESET     = 1'b0,
  parameter int          START_STATE    = 0,
  parameter logic [3:0]  TRK_KP_SHIFT   = 4'd5,
  parameter logic [3:0]  TRK_KI_SHIFT   = 4'd11,
  parameter int          WRITE_AFTER    = 0,
  parameter logic [3:0]  WRITE_ADDR     = 4'd0,
  parameter logic [7:0]  WRITE_DATA     = 8'd0,
  parameter string       CODE_LOG       = ""
) (
  input  logic [6:0]  din,
  output logic [28:0] dout
);

  logic rst_n, ref_clk, fb, clk_mod, div4, early, ref_stop;
  logic [1:0]  band;
  logic [6:0]  coarse;
  logic [15:0] unit;
  logic [7:0]  rdata;
  logic out_en, lock, ref_lost, cal_fail;
  logic [15:0] edges;
  logic write;

  // in ngspice the first node of a bracket is the highest bit
  assign {rst_n, ref_clk, fb, clk_mod, div4, early, ref_stop} = din;

  // one register write, captured by rising clk_mod edge WRITE_AFTER + 1 after reset release
  always_ff @(posedge clk_mod or negedge rst_n)
    if (!rst_n)
      edges <= '0;
    else if (edges != 16'hFFFF)
      edges <= edges + 1'b1;

  assign write = WRITE_AFTER != 0 && edges == 16'(WRITE_AFTER);

  pll_ctrl #(
    .BAND_RESET(BAND_RESET), .COARSE_RESET(COARSE_RESET), .INTEGRAL_RESET(INTEGRAL_RESET),
    .GEAR_RESET(GEAR_RESET), .MODE_RESET(MODE_RESET), .START_STATE(START_STATE),
    .TRK_KP_SHIFT(TRK_KP_SHIFT), .TRK_KI_SHIFT(TRK_KI_SHIFT)
  ) u_ctrl (
    .rst_n(rst_n), .ref_clk(ref_clk), .fb(fb), .clk_mod(clk_mod), .div4(div4), .early(early), .ref_stop(ref_stop),
    .reg_addr(WRITE_ADDR), .reg_wdata(WRITE_DATA), .reg_we(write), .reg_rdata(rdata),
    .band(band), .coarse(coarse), .unit(unit),
    .out_en(out_en), .lock(lock), .ref_lost(ref_lost), .cal_fail(cal_fail)
  );

  assign dout = {band, coarse, unit, out_en, lock, ref_lost, cal_fail};

  // observation only: the loop filter's code word and decision at every clk_mod
  // edge, read by the loop bench; the word logged at an edge is the one applied
  // since the edge before
  int code_log;

  initial
    if (CODE_LOG != "") begin
      code_log = $fopen(CODE_LOG, "w");
      $fdisplay(code_log, "time_ps update early integral");
    end

  always @(posedge clk_mod)
    if (CODE_LOG != "" && rst_n) begin
      $fdisplay(code_log, "%0t %0d %0d %0d", $time, u_ctrl.update, u_ctrl.early_q, u_ctrl.u_filter.integral);
      // ngspice ends the logic without a $finish, so nothing may stay buffered
      $fflush(code_log);
    end

endmodule
