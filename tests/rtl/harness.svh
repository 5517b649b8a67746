// clk_mod of 500 MHz, fb at half of it changing just after the rising edge, ref near fb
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

// reset is asserted by an edge at time zero, as a power-on reset would be
initial rst_n = 0;

always #1000 clk_mod = !clk_mod;

always @(posedge clk_mod)
  fb <= #20 !fb;

// div4 high in the first and third quarters of the clk_mod period, a little late
always @(clk_mod) begin
  div4 <= #8 1'b1;
  div4 <= #508 1'b0;
end

always @(fb)
  ref_clk <= #30 fb && ref_running;

parameter real STOP_PS = 12000.0;
`include "ref_stop.svh"

task automatic write_register(input logic [3:0] address, input logic [7:0] data);
  @(negedge clk_mod);
  reg_addr = address;
  reg_wdata = data;
  reg_we = 1;
  @(negedge clk_mod);
  reg_we = 0;
endtask

// a write held across one rising edge, returning just after it
task automatic write_through_edge(input logic [3:0] address, input logic [7:0] data);
  @(negedge clk_mod);
  reg_addr = address;
  reg_wdata = data;
  reg_we = 1;
  @(posedge clk_mod);
  #1;
  reg_we = 0;
endtask

function automatic int count_units(input logic [15:0] word);
  int total = 0;
  foreach (word[k])
    total += word[k];
  return total;
endfunction
