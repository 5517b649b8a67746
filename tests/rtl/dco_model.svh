// behavioural ring: clk_mod frequency from band, coarse code and fine units, fb at half of it,
// div4 at twice it
parameter real REF_PS = 4000.0;
parameter real RATIO0 = 1.0;
parameter real BAND_RATIO = 1.35;
parameter real STEP = 1.009;
parameter real UNITS_PER_STEP = 7.8;

logic clk_mod = 0, fb = 0, ref_clk = 0, early = 0, div4 = 0;
logic rst_n;
logic [3:0] reg_addr = 0;
logic [7:0] reg_wdata = 0;
logic reg_we = 0;
logic [7:0] reg_rdata;
logic [1:0] band;
logic [6:0] coarse;
logic [15:0] unit;
logic out_en, lock, ref_lost, cal_fail;
bit ref_running = 1;
int ref_edges = 0;
time last_ref_edge = 0;

initial rst_n = 0;

function automatic int count_units(input logic [15:0] word);
  int total = 0;
  foreach (word[k])
    total += word[k];
  return total;
endfunction

// clk_mod over the reference at a real code
function automatic real ratio_at(input int band_code, input real coarse_code, input real units);
  return RATIO0 * (BAND_RATIO ** band_code) * (STEP ** (64.0 - coarse_code))
         * (STEP ** ((7.0 - units) / UNITS_PER_STEP));
endfunction

// the code that puts clk_mod at exactly twice the reference with 7 units
function automatic real ideal_code(input int band_code);
  return 64.0 + $ln(ratio_at(band_code, 64.0, 7.0) / 2.0) / $ln(STEP);
endfunction

real next_edge = 1000.0;

always begin
  real ratio, half;
  ratio = rst_n === 1'b1 && ^{band, coarse} !== 1'bx
        ? ratio_at(int'(band), real'(coarse), real'(count_units(unit)))
        : ratio_at(0, 64.0, 7.0);
  half = REF_PS / ratio / 2.0;
  next_edge += half;
  div4 <= #(next_edge - half / 2.0 + 8.0 - $realtime) 1'b0;
  #(next_edge - $realtime);
  clk_mod = !clk_mod;
  div4 <= #8 1'b1;
end

always @(posedge clk_mod)
  fb <= #20 !fb;

// reference with 50% duty, stopped while ref_running is low
initial begin
  #(REF_PS * 0.37);
  forever begin
    if (ref_running) begin
      ref_clk = 1;
      ref_edges++;
      last_ref_edge = $time;
    end
    #(REF_PS / 2.0);
    ref_clk = 0;
    #(REF_PS / 2.0);
  end
end

// bang-bang detector: early when the divided clock has risen before the reference
always @(posedge ref_clk)
  early <= #50 fb;

parameter real STOP_PS = 3.0 * REF_PS;
`include "ref_stop.svh"

task automatic write_register(input logic [3:0] address, input logic [7:0] data);
  @(negedge clk_mod);
  reg_addr = address;
  reg_wdata = data;
  reg_we = 1;
  @(negedge clk_mod);
  reg_we = 0;
endtask
