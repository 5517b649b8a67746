module loop_filter #(
  parameter logic [19:0] RESET_VALUE = 20'h70000,
  parameter int          SETTLE_UPDATES = 256
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        load,
  input  logic [19:0] load_value,
  input  logic        update,
  input  logic        early,
  input  logic        integrate,
  input  logic        nudge_up,
  input  logic        nudge_down,
  input  logic [3:0]  kp_shift,
  input  logic [3:0]  ki_shift,
  output logic [19:0] integral,
  output logic [3:0]  code_integer,
  output logic [15:0] code_fraction,
  output logic [3:0]  code_rounded,
  output logic        rail_low,
  output logic        rail_high,
  output logic        settling
);

  // integral and sum live in 4.16 fixed point, held at 1.0 to 13.99998
  localparam logic signed [21:0] LOW  = 22'sh10000;
  localparam logic signed [21:0] HIGH = 22'sh0DFFFF;
  localparam logic [16:0] ONE = 17'h10000;

  logic signed [17:0] proportional;
  logic signed [21:0] ki_step, kp_step, nudge_step;
  logic signed [21:0] integral_next;
  logic [19:0] sum, load_held;
  logic early_last, last_valid;
  logic [$clog2(SETTLE_UPDATES+1)-1:0] settle_count;

  function automatic logic [19:0] hold(input logic signed [21:0] value);
    if (value < LOW)
      return LOW[19:0];
    else if (value > HIGH)
      return HIGH[19:0];
    else
      return value[19:0];
  endfunction

  assign ki_step = {5'd0, ONE >> ki_shift};
  assign kp_step = {5'd0, ONE >> kp_shift};

  // a slip seen by the quadrant detector moves the integral by a whole unit
  assign nudge_step = nudge_up ? 22'sh10000 : nudge_down ? -22'sh10000 : '0;

  // The integral takes the decision of the previous update, whose reference edge the
  // synchronised toggle has confirmed by now, so no decision is integrated after the
  // reference stops.
  assign integral_next = (early_last ? $signed({2'b00, integral}) + ki_step
                                     : $signed({2'b00, integral}) - ki_step) + nudge_step;
  assign load_held = hold($signed({2'b00, load_value}));

  // Every register here captures only while the loop is closed, when clk_mod runs at
  // 0.61 GHz or less, and holds through the search. The constraints time them at two
  // periods of the search clock.
  always_ff @(posedge clk or negedge rst_n)
    // the code at reset release is the preset, never a clamp value
    if (!rst_n) begin
      integral     <= hold($signed({2'b00, RESET_VALUE}));
      proportional <= '0;
      early_last   <= 1'b0;
      last_valid   <= 1'b0;
    end else if (enable) begin
      if (load) begin
        integral     <= load_held;
        proportional <= '0;
        last_valid   <= 1'b0;
      end else if (update) begin
        if (integrate && last_valid)
          integral <= hold(integral_next);
        else if (nudge_up || nudge_down)
          integral <= hold($signed({2'b00, integral}) + nudge_step);
        proportional <= early ? kp_step[17:0] : -kp_step[17:0];
        early_last   <= early;
        last_valid   <= 1'b1;
      end else if (nudge_up || nudge_down) begin
        integral <= hold($signed({2'b00, integral}) + nudge_step);
      end
    end

  // settling step after every load
  // A loaded mean can sit a tenth of a unit off, more than the tracking kp holds, so the
  // first updates after a load run at four times the tracking gains. Its integral then ends
  // within a few of its own ki of the needed code, and the tracking gains take it over as it is.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      settle_count <= '0;
    else if (enable) begin
      if (load)
        settle_count <= $bits(settle_count)'(SETTLE_UPDATES);
      else if (update && settle_count != '0)
        settle_count <= settle_count - 1'b1;
    end

  assign settling = settle_count != '0;

  // held sum, registered ahead of the modulator
  // A load sets it in the same edge as the integral, so the code after a load is never
  // the one from before it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      sum <= hold($signed({2'b00, RESET_VALUE}));
    else if (enable)
      sum <= load ? load_held : hold($signed({2'b00, integral}) + 22'(proportional));

  assign code_integer  = sum[19:16];
  assign code_fraction = sum[15:0];
  assign code_rounded  = sum[19:16] + 4'(sum[15]);

  // the integral rests on a limit only while the loop is pinned there
  assign rail_low  = integral == LOW[19:0];
  assign rail_high = integral == HIGH[19:0];

endmodule
