pll_ctrl #(
  .BAND_RESET(BAND_RESET), .COARSE_RESET(COARSE_RESET), .INTEGRAL_RESET(INTEGRAL_RESET),
  .GEAR_RESET(GEAR_RESET), .MODE_RESET(MODE_RESET), .START_STATE(START_STATE)
) dut (
  .clk_mod(clk_mod), .fb(fb), .ref_clk(ref_clk), .rst_n(rst_n), .early(early), .div4(div4), .ref_stop(ref_stop),
  .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
  .band(band), .coarse(coarse), .unit(unit),
  .out_en(out_en), .lock(lock), .ref_lost(ref_lost), .cal_fail(cal_fail)
);
