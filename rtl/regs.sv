module regs #(
  parameter logic [1:0]  BAND_RESET     = 2'd0,
  parameter logic [6:0]  COARSE_RESET   = 7'd64,
  parameter logic [19:0] INTEGRAL_RESET = 20'h70000,
  parameter bit          GEAR_RESET     = 1'b0,
  parameter bit          MODE_RESET     = 1'b0,
  parameter logic [3:0]  ACQ_KP_SHIFT   = 4'd1,
  parameter logic [3:0]  ACQ_KI_SHIFT   = 4'd5,
  parameter logic [3:0]  TRK_KP_SHIFT   = 4'd5,
  parameter logic [3:0]  TRK_KI_SHIFT   = 4'd11
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,
  input  logic        band_set,
  input  logic [1:0]  band_value,
  input  logic        coarse_set,
  input  logic [6:0]  coarse_value,
  input  logic        gear_set,
  input  logic        gear_value,
  input  logic [19:0] integral,
  input  logic [3:0]  sequence_state,
  input  logic [1:0]  misses,
  input  logic        restarted,
  input  logic [3:0]  check_result,
  input  logic [3:0]  status,
  input  logic        window_open,
  output logic [1:0]  band,
  output logic [6:0]  coarse,
  output logic [19:0] integral_preset,
  output logic        integral_load,
  output logic        gear,
  output logic        mode,
  output logic        control_change,
  output logic [3:0]  kp_shift,
  output logic [3:0]  ki_shift,
  output logic        restart_command,
  output logic        bypass_command,
  output logic        code_write
);

  localparam logic [3:0] ADDR_COARSE     = 4'd0;
  localparam logic [3:0] ADDR_INTEGRAL_0 = 4'd1;
  localparam logic [3:0] ADDR_INTEGRAL_1 = 4'd2;
  localparam logic [3:0] ADDR_INTEGRAL_2 = 4'd3;
  localparam logic [3:0] ADDR_CONTROL    = 4'd4;
  localparam logic [3:0] ADDR_ACQ_GAIN   = 4'd5;
  localparam logic [3:0] ADDR_TRK_GAIN   = 4'd6;
  localparam logic [3:0] ADDR_BAND       = 4'd7;
  localparam logic [3:0] ADDR_COMMAND    = 4'd8;
  localparam logic [3:0] ADDR_SEQUENCE   = 4'd9;
  localparam logic [3:0] ADDR_STATUS     = 4'd10;

  localparam int WRITABLE = 9;

  logic [3:0] acq_kp, acq_ki, trk_kp, trk_ki;
  logic write_control, gear_next;
  logic [WRITABLE-1:0] held, strobe;
  logic [7:0] held_data [WRITABLE];
  logic [7:0] value [WRITABLE];

  // A write while a search or check window is open is held and takes effect when the
  // window ends, with any later write to the same address replacing it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      held <= '0;
      for (int a = 0; a < WRITABLE; a++)
        held_data[a] <= '0;
    end else
      for (int a = 0; a < WRITABLE; a++)
        if (window_open && we && addr == 4'(a)) begin
          held[a]      <= 1'b1;
          held_data[a] <= wdata;
        end else if (!window_open) begin
          held[a] <= 1'b0;
        end

  // writes taking effect, a new one over a held one
  always_comb
    for (int a = 0; a < WRITABLE; a++) begin
      strobe[a] = !window_open && ((we && addr == 4'(a)) || held[a]);
      value[a]  = we && addr == 4'(a) ? wdata : held_data[a];
    end

  // Any write of a code counts as a change, even of the same value, because comparing it
  // with the held code sat on the register port's longest path.
  assign write_control = strobe[ADDR_CONTROL];
  assign code_write = strobe[ADDR_COARSE] || strobe[ADDR_BAND];

  // a register write wins over the sequencer on the same edge
  assign gear_next = write_control ? value[ADDR_CONTROL][0] : gear_set ? gear_value : gear;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band            <= BAND_RESET;
      coarse          <= COARSE_RESET;
      integral_preset <= INTEGRAL_RESET;
      integral_load   <= 1'b0;
      gear            <= GEAR_RESET;
      mode            <= MODE_RESET;
      acq_kp          <= ACQ_KP_SHIFT;
      acq_ki          <= ACQ_KI_SHIFT;
      trk_kp          <= TRK_KP_SHIFT;
      trk_ki          <= TRK_KI_SHIFT;
      restart_command <= 1'b0;
      bypass_command  <= 1'b0;
    end else begin
      integral_load   <= 1'b0;
      restart_command <= 1'b0;
      bypass_command  <= 1'b0;
      gear            <= gear_next;
      if (band_set)
        band <= band_value;
      if (coarse_set)
        coarse <= coarse_value;
      if (strobe[ADDR_COARSE])
        coarse <= value[ADDR_COARSE][6:0];
      if (strobe[ADDR_INTEGRAL_0])
        integral_preset[7:0] <= value[ADDR_INTEGRAL_0];
      if (strobe[ADDR_INTEGRAL_1])
        integral_preset[15:8] <= value[ADDR_INTEGRAL_1];
      if (strobe[ADDR_INTEGRAL_2]) begin
        integral_preset[19:16] <= value[ADDR_INTEGRAL_2][3:0];
        integral_load          <= 1'b1;
      end
      if (strobe[ADDR_CONTROL])
        mode <= value[ADDR_CONTROL][1];
      if (strobe[ADDR_ACQ_GAIN]) begin
        acq_kp <= value[ADDR_ACQ_GAIN][3:0];
        acq_ki <= value[ADDR_ACQ_GAIN][7:4];
      end
      if (strobe[ADDR_TRK_GAIN]) begin
        trk_kp <= value[ADDR_TRK_GAIN][3:0];
        trk_ki <= value[ADDR_TRK_GAIN][7:4];
      end
      if (strobe[ADDR_BAND])
        band <= value[ADDR_BAND][1:0];
      if (strobe[ADDR_COMMAND]) begin
        restart_command <= value[ADDR_COMMAND][0];
        bypass_command  <= value[ADDR_COMMAND][1] && !value[ADDR_COMMAND][0];
      end
    end

  // a change of gear or mode from either source, seen on the edge where it takes effect
  assign control_change = gear_next != gear || (write_control && value[ADDR_CONTROL][1] != mode);

  assign kp_shift = gear ? trk_kp : acq_kp;
  assign ki_shift = gear ? trk_ki : acq_ki;

  // read-back
  logic [7:0] integral_low, integral_middle;
  logic [3:0] integral_high;

  assign {integral_high, integral_middle, integral_low} = integral;

  always_comb
    case (addr)
      ADDR_COARSE:     rdata = {1'b0, coarse};
      ADDR_INTEGRAL_0: rdata = integral_low;
      ADDR_INTEGRAL_1: rdata = integral_middle;
      ADDR_INTEGRAL_2: rdata = {4'd0, integral_high};
      ADDR_CONTROL:    rdata = {6'd0, mode, gear};
      ADDR_ACQ_GAIN:   rdata = {acq_ki, acq_kp};
      ADDR_TRK_GAIN:   rdata = {trk_ki, trk_kp};
      ADDR_BAND:       rdata = {6'd0, band};
      ADDR_SEQUENCE:   rdata = {1'b0, restarted, misses, sequence_state};
      ADDR_STATUS:     rdata = {check_result, status};
      default:         rdata = 8'd0;
    endcase

endmodule
