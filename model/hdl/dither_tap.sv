`timescale 1ps/1ps

module dither_tap #(
  parameter logic [3:0] RESET_CODE = 4'd7
) (
  input  logic        clk_mod,
  input  logic        rst_n,
  input  logic        mode,
  input  logic [3:0]  code_integer,
  input  logic [15:0] code_fraction,
  input  logic [31:0] rows,
  output logic        done
);

  logic signed [2:0] dither;
  logic [3:0] code, code_rounded;
  logic [15:0] unit;

  // modulator, code and DWA as in pll_ctrl, with the loop running
  assign code_rounded = 4'(({code_integer, code_fraction} + 20'h08000) >> 16);

  dsm3 u_dsm (
    .clk(clk_mod), .rst_n(rst_n), .enable(!mode),
    .x(code_fraction), .y(dither)
  );

  assign code = mode ? code_rounded : 4'(5'(code_integer) + 5'(dither));

  dwa #(.RESET_CODE(RESET_CODE)) u_dwa (
    .clk(clk_mod), .rst_n(rst_n), .enable(1'b1), .thermometer(mode), .code(code),
    .open_code(code_integer), .code_applied(), .unit(unit)
  );

  // record on the falling edge, where the retiming register samples
  integer file = 0;
  logic [31:0] written;
  string path;

  initial begin
    done = 1'b0;
    written = 0;
    if (!$value$plusargs("sequence=%s", path))
      $fatal(1, "no +sequence=<file> given");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
  end

  always @(negedge clk_mod)
    if (rst_n && !done) begin
      $fwrite(file, "%0d %0d %04h\n", dither, code, unit);
      written = written + 1;
      if (written == rows) begin
        $fclose(file);
        done = 1'b1;
      end
    end

endmodule
