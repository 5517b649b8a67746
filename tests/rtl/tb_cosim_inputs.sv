`timescale 1ps/1ps

// the d_cosim wrapper's input vector in ngspice's order, the first node of
// the bracket being the highest bit
module tb_cosim_inputs;

  `include "check.svh"

  logic [6:0]  din = '0;
  logic [28:0] dout;

  pll_cosim dut (.din(din), .dout(dout));

  string names[7] = '{"ref_stop", "early", "div4", "clk_mod", "fb", "ref_clk", "rst_n"};

  function automatic logic [6:0] seen();
    return {dut.u_ctrl.rst_n, dut.u_ctrl.ref_clk, dut.u_ctrl.fb, dut.u_ctrl.clk_mod,
            dut.u_ctrl.div4, dut.u_ctrl.early, dut.u_ctrl.ref_stop};
  endfunction

  initial begin
    for (int bit_index = 0; bit_index < 7; bit_index++) begin
      din = 7'b1 << bit_index;
      #10;
      check(seen() == din, $sformatf("din[%0d] reaches %s only (seen %b)", bit_index, names[bit_index], seen()));
    end
    din = '0;
    #10;
    check(seen() == '0, "all inputs low");
    finish_bench("cosim_inputs");
  end

endmodule
