module dwa #(
  parameter logic [3:0] RESET_CODE = 4'd7
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        thermometer,
  input  logic [3:0]  code,
  input  logic [3:0]  open_code,
  output logic [3:0]  code_applied,
  output logic [15:0] unit
);

  logic [3:0]  pointer;
  logic [15:0] run, open_run;
  logic [31:0] rotated;

  assign run      = 16'((17'd1 << code) - 17'd1);
  assign open_run = 16'((17'd1 << open_code) - 17'd1);
  assign rotated  = {run, run} << pointer;

  // pointer and applied code move only with the loop running and are timed at two periods
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pointer      <= RESET_CODE;
      code_applied <= RESET_CODE;
    end else if (enable) begin
      code_applied <= code;
      if (!thermometer)
        pointer <= pointer + code;
    end

  // The unit word leaves on every edge. With the loop open it shows the open code as a
  // thermometer, so the search counts at a fixed code while the loop registers hold.
  always_ff @(posedge clk or negedge rst_n)
    // the oscillator runs at the preset code while the loop is held in reset
    if (!rst_n)
      unit <= 16'((17'd1 << RESET_CODE) - 17'd1);
    else if (!enable)
      unit <= open_run;
    else if (thermometer)
      unit <= run;
    else
      unit <= rotated[31:16];

endmodule
