module pll_ctrl #(
  parameter logic [1:0]  BAND_RESET     = 2'd0,
  parameter logic [6:0]  COARSE_RESET   = 7'd64,
  parameter logic [19:0] INTEGRAL_RESET = 20'h70000,
  parameter bit          GEAR_RESET     = 1'b0,
  parameter bit          MODE_RESET     = 1'b0,
  parameter int          START_STATE    = 0,
  parameter logic [3:0]  ACQ_KP_SHIFT   = 4'd1,
  parameter logic [3:0]  ACQ_KI_SHIFT   = 4'd5,
  parameter logic [3:0]  TRK_KP_SHIFT   = 4'd5,
  parameter logic [3:0]  TRK_KI_SHIFT   = 4'd11,
  parameter logic [3:0]  THERM_KP_SHIFT = 4'd1,
  parameter int          LOCK_COUNT     = 64,
  parameter int          LOCK_RUN_LIMIT = 16,
  parameter int          BOOST_RUN      = 16,
  parameter int          ACQUIRE_UPDATES = 96,
  parameter int          SETTLE_UPDATES = 256
) (
  input  logic        clk_mod,
  input  logic        fb,
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        div4,
  input  logic        ref_stop,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,
  output logic [1:0]  band,
  output logic [6:0]  coarse,
  output logic [15:0] unit,
  output logic        out_en,
  output logic        lock,
  output logic        ref_lost,
  output logic        cal_fail
);

  // start state 2 has counted all but one steady update, and state 3 starts in the tracking gear
  localparam int STEADY_START = START_STATE == 2 ? LOCK_COUNT - 1 : 0;
  localparam bit GEAR_START = START_STATE == 3 ? 1'b1 : GEAR_RESET;

  logic rst_mod_n;

  logic [19:0] integral_preset;
  logic integral_load, control_change, gear, mode;
  logic [3:0] kp_shift, kp_gear, ki_shift, ki_gear, kp_applied;
  logic settling;
  logic boost;
  logic [$clog2(BOOST_RUN+1)-1:0] run;
  logic restart_command, bypass_command;

  logic [3:0] sequence_state, check_result;
  logic [1:0] misses;
  logic restarted, running, closed, steady, lock_restart;
  logic search_start, search_abort, search_done, search_codes_set, search_busy;
  logic [1:0] search_band;
  logic [6:0] search_coarse, move_coarse;
  logic move_set, integral_reload, gear_set, gear_value;

  logic toggle_fast, toggle_slow, window_active, window_finished, window_request;
  logic [8:0] window_length, search_length;
  logic search_window_start, check_window_start, window_abort;
  logic window_idle, window_done, window_discard;
  logic [12:0] window_count;
  logic [10:0] check_count;
  logic [2:0] phase_open, phase_close;
  logic ref_ready, ref_settled, ref_pause, ref_tick, loss;
  logic [9:0] expected_gap;
  logic code_write, code_change, window_ready;

  logic fb_q, fb_q2, early_q, update;
  logic toggle_sync, toggle_q, decision_seen, early_last;
  logic slip_faster, slip_slower, rail_low, rail_high;

  logic [19:0] integral, mean, load_value, preset_held;
  logic [3:0] code_integer, code_rounded, code, open_code, code_applied;
  logic [15:0] code_fraction;
  logic signed [2:0] dither;

  // reset release
  sync #(.RESET_VALUE(1'b0)) u_reset_sync (
    .clk(clk_mod), .rst_n(rst_n), .d(1'b1), .q(rst_mod_n)
  );

  regs #(
    .BAND_RESET(BAND_RESET), .COARSE_RESET(COARSE_RESET), .INTEGRAL_RESET(INTEGRAL_RESET),
    .GEAR_RESET(GEAR_START), .MODE_RESET(MODE_RESET),
    .ACQ_KP_SHIFT(ACQ_KP_SHIFT), .ACQ_KI_SHIFT(ACQ_KI_SHIFT),
    .TRK_KP_SHIFT(TRK_KP_SHIFT), .TRK_KI_SHIFT(TRK_KI_SHIFT)
  ) u_regs (
    .clk(clk_mod), .rst_n(rst_mod_n),
    .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
    .band_set(search_codes_set), .band_value(search_band),
    .coarse_set(search_codes_set || move_set),
    .coarse_value(search_codes_set ? search_coarse : move_coarse),
    .gear_set(gear_set), .gear_value(gear_value),
    .integral(integral), .sequence_state(sequence_state), .misses(misses),
    .restarted(restarted), .check_result(check_result),
    .status({out_en, cal_fail, loss, lock}), .window_open(!window_idle && !loss),
    .band(band), .coarse(coarse), .integral_preset(integral_preset), .integral_load(integral_load),
    .gear(gear), .mode(mode), .control_change(control_change),
    .kp_shift(kp_shift), .ki_shift(ki_shift),
    .restart_command(restart_command), .bypass_command(bypass_command), .code_write(code_write)
  );

  // reference side and frequency count
  ref_window u_ref_window (
    .ref_clk(ref_clk), .rst_n(rst_n), .request(window_request), .length(window_length),
    .fb(fb), .clk_mod(clk_mod), .div4(div4),
    .toggle_fast(toggle_fast), .toggle_slow(toggle_slow),
    .active(window_active), .finished(window_finished),
    .phase_open(phase_open), .phase_close(phase_close)
  );

  ref_monitor u_ref_monitor (
    .clk(clk_mod), .rst_n(rst_mod_n), .toggle_fast(toggle_fast), .toggle_slow(toggle_slow),
    .stop(ref_stop), .closed(closed), .relearn(code_change), .ready(ref_ready), .known(),
    .settled(ref_settled), .pause(ref_pause), .ref_lost(ref_lost), .lost(loss),
    .tick(ref_tick), .expected_gap(expected_gap)
  );

  // A window opens only once the monitor has timed a whole gap at the present code, and the
  // pulse that sets a new code closes the gate in its own cycle, before ready falls. The
  // search starts only after 16 reference periods, so its first window has the fraction bits.
  assign code_change = (search_codes_set && {search_band, search_coarse} != {band, coarse})
                    || (move_set && move_coarse != coarse) || code_write;
  assign window_ready = window_idle && ref_ready && !code_change;

  assign window_length = search_busy ? search_length : 9'd64;

  // the sequencer's 11 bits hold the check's count, at most 1280 quarters at a ratio of 5
  assign check_count = |window_count[12:11] ? '1 : window_count[10:0];

  freq_count u_count (
    .clk(clk_mod), .rst_n(rst_mod_n), .active(window_active), .finished(window_finished),
    .phase_open(phase_open), .phase_close(phase_close), .fb(fb),
    .start(search_window_start || check_window_start), .abort(window_abort),
    .pause(ref_pause), .lost(loss), .tick(ref_tick), .request(window_request), .idle(window_idle),
    .done(window_done), .discard(window_discard), .count(window_count)
  );

  band_search u_search (
    .clk(clk_mod), .rst_n(rst_mod_n), .start(search_start), .abort(search_abort),
    .window_idle(window_ready), .window_done(window_done), .window_discard(window_discard),
    .window_count(window_count), .window_start(search_window_start),
    .window_length(search_length), .codes_set(search_codes_set),
    .band(search_band), .coarse(search_coarse), .busy(search_busy), .done(search_done)
  );

  sequencer #(.START_STATE(START_STATE), .ACQUIRE_UPDATES(ACQUIRE_UPDATES)) u_sequencer (
    .clk(clk_mod), .rst_n(rst_mod_n),
    .ref_ready(ref_settled), .ref_lost(loss), .ref_tick(ref_tick), .update(update), .rail_low(rail_low), .rail_high(rail_high), .mean_integer(mean[19:16]),
    .slip(slip_faster || slip_slower),
    .steady(steady), .search_done(search_done),
    .window_idle(window_ready), .window_busy(!window_idle), .window_done(window_done),
    .window_discard(window_discard), .window_count(check_count), .coarse(coarse),
    .restart_command(restart_command), .bypass_command(bypass_command),
    .state(sequence_state), .search_start(search_start), .search_abort(search_abort),
    .window_start(check_window_start), .window_abort(window_abort),
    .coarse_set(move_set), .coarse_value(move_coarse), .integral_reload(integral_reload),
    .gear_set(gear_set), .gear_value(gear_value), .running(running), .closed(closed),
    .lock_restart(lock_restart), .lock(lock), .out_en(out_en), .cal_fail(cal_fail),
    .misses(misses), .restarted(restarted), .check_result(check_result)
  );

  // update phase
  // early has one capture flop with a whole clk_mod period to resolve, and nothing else reads it
  always_ff @(posedge clk_mod or negedge rst_mod_n)
    if (!rst_mod_n) begin
      fb_q    <= 1'b0;
      fb_q2   <= 1'b0;
      early_q <= 1'b0;
    end else begin
      fb_q    <= fb;
      fb_q2   <= fb_q;
      early_q <= early;
    end

  assign update = running && fb_q && !fb_q2;

  // reference seen
  sync u_toggle_sync (
    .clk(clk_mod), .rst_n(rst_mod_n), .d(toggle_fast), .q(toggle_sync)
  );

  always_ff @(posedge clk_mod or negedge rst_mod_n)
    if (!rst_mod_n) begin
      toggle_q      <= 1'b0;
      decision_seen <= 1'b0;
    end else begin
      toggle_q      <= toggle_sync;
      decision_seen <= (decision_seen && !update) || (toggle_sync != toggle_q);
    end

  // A long run of equal decisions in the acquisition gear means a phase error far outside
  // the limit cycle, so the proportional term is doubled until the decision turns.
  always_ff @(posedge clk_mod or negedge rst_mod_n)
    if (!rst_mod_n)
      run <= '0;
    else if (update)
      run <= early_q != early_last ? '0 : (run == $bits(run)'(BOOST_RUN) ? run : run + 1'b1);

  always_ff @(posedge clk_mod or negedge rst_mod_n)
    if (!rst_mod_n)
      early_last <= 1'b0;
    else if (update)
      early_last <= early_q;

  assign boost = !gear && run == $bits(run)'(BOOST_RUN);

  // the tracking gear settles at four times its gains
  always_comb begin
    kp_gear = kp_shift;
    ki_gear = ki_shift;
    if (boost && kp_shift != 4'd0)
      kp_gear = kp_shift - 1'b1;
    else if (gear && settling) begin
      kp_gear = kp_shift > 4'd2 ? kp_shift - 4'd2 : 4'd0;
      ki_gear = ki_shift > 4'd2 ? ki_shift - 4'd2 : 4'd0;
    end
  end

  // The rounded code of thermometer mode moves only when the sum crosses a half unit, so
  // there the proportional term is never below 2^-THERM_KP_SHIFT, half a unit.
  assign kp_applied = mode && kp_gear > THERM_KP_SHIFT ? THERM_KP_SHIFT : kp_gear;

  // gear shifts and mode switches load the mean applied code, and an explicit preset wins
  assign load_value = (integral_reload || integral_load) ? integral_preset : mean;

  // frequency aid of the acquisition gear: a slipping loop gives the detector no
  // frequency sign, but the reference edge's travel through the fb period does
  slip_detect u_slip (
    .ref_clk(ref_clk), .ref_rst_n(rst_n), .clk(clk_mod), .rst_n(rst_mod_n), .fb(fb),
    .enable(running && !gear && !loss), .faster(slip_faster), .slower(slip_slower)
  );

  // The loop registers capture only while the loop is closed, when clk_mod runs at 0.61 GHz
  // or less, and hold through the search. The filter takes the closed states themselves, so
  // that the load on closing lands, and the modulator, DWA and mean follow a cycle later.
  loop_filter #(.RESET_VALUE(INTEGRAL_RESET), .SETTLE_UPDATES(SETTLE_UPDATES)) u_filter (
    .clk(clk_mod), .rst_n(rst_mod_n), .enable(closed),
    .load(integral_reload || integral_load || control_change), .load_value(load_value),
    .update(update), .early(early_q), .integrate(decision_seen),
    .nudge_up(slip_faster), .nudge_down(slip_slower),
    .kp_shift(kp_applied), .ki_shift(ki_gear),
    .integral(integral), .code_integer(code_integer),
    .code_fraction(code_fraction), .code_rounded(code_rounded),
    .rail_low(rail_low), .rail_high(rail_high), .settling(settling)
  );

  // the modulator rests while the loop is open
  dsm3 u_dsm (
    .clk(clk_mod), .rst_n(rst_mod_n), .enable(!mode && running),
    .x(code_fraction), .y(dither)
  );

  // integer 1 to 13 plus dither -1 to 2 stays within 0 to 15
  assign code = mode ? code_rounded : 4'(5'(code_integer) + 5'(dither));

  // the search counts at the preset's code, as the loop will start from it
  assign preset_held = integral_preset < 20'h10000 ? 20'h10000
                     : integral_preset > 20'hDFFFF ? 20'hDFFFF : integral_preset;
  assign open_code = mode ? preset_held[19:16] + 4'(preset_held[15]) : preset_held[19:16];

  dwa #(.RESET_CODE(INTEGRAL_RESET[19:16])) u_dwa (
    .clk(clk_mod), .rst_n(rst_mod_n), .enable(running), .thermometer(mode), .code(code),
    .open_code(open_code), .code_applied(code_applied), .unit(unit)
  );

  code_mean #(.RESET_MEAN(INTEGRAL_RESET)) u_mean (
    .clk(clk_mod), .rst_n(rst_mod_n), .enable(running), .code(code_applied), .mean(mean)
  );

  lock_detect #(
    .COUNT(LOCK_COUNT), .START_COUNT(STEADY_START), .START_ANCHOR(INTEGRAL_RESET[19:12]),
    .RUN_LIMIT(LOCK_RUN_LIMIT)
  ) u_lock (
    .clk(clk_mod), .rst_n(rst_mod_n), .restart(lock_restart), .update(update),
    .early(early_q), .code(integral[19:12]), .lock(steady)
  );

endmodule
