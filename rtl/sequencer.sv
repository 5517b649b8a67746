module sequencer #(
  parameter int START_STATE = 0,
  parameter int ACQUIRE_UPDATES = 96
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ref_ready,
  input  logic        ref_lost,
  input  logic        ref_tick,
  input  logic        update,
  input  logic        rail_low,
  input  logic        rail_high,
  input  logic [3:0]  mean_integer,
  input  logic        slip,
  input  logic        steady,
  input  logic        search_done,
  input  logic        window_idle,
  input  logic        window_busy,
  input  logic        window_done,
  input  logic        window_discard,
  input  logic [10:0] window_count,
  input  logic [6:0]  coarse,
  input  logic        restart_command,
  input  logic        bypass_command,
  output logic [3:0]  state,
  output logic        search_start,
  output logic        search_abort,
  output logic        window_start,
  output logic        window_abort,
  output logic        coarse_set,
  output logic [6:0]  coarse_value,
  output logic        integral_reload,
  output logic        gear_set,
  output logic        gear_value,
  output logic        running,
  output logic        closed,
  output logic        lock_restart,
  output logic        lock,
  output logic        out_en,
  output logic        cal_fail,
  output logic [1:0]  misses,
  output logic        restarted,
  output logic [3:0]  check_result
);

  localparam logic [3:0] WAIT_REF = 4'd0;
  localparam logic [3:0] SEARCH   = 4'd1;
  localparam logic [3:0] ACQUIRE  = 4'd2;
  localparam logic [3:0] CHECK    = 4'd3;
  localparam logic [3:0] EVALUATE = 4'd4;
  localparam logic [3:0] STEADY   = 4'd5;
  localparam logic [3:0] LOCKED   = 4'd6;
  localparam logic [3:0] LOST     = 4'd7;
  localparam logic [3:0] FAIL     = 4'd8;
  localparam logic [3:0] BYPASS   = 4'd9;

  localparam logic [3:0] INITIAL = START_STATE == 1 ? ACQUIRE
                                 : START_STATE == 2 ? STEADY
                                 : START_STATE == 3 ? LOCKED : WAIT_REF;

  // the check window of 64 reference cycles must count 512 quarters of a clk_mod period, within 4
  localparam logic [10:0] CHECK_TARGET = 11'd512;

  logic [$clog2(ACQUIRE_UPDATES+1)-1:0] acquire_count;
  // updates allowed in the lock count before it counts as a miss
  logic [8:0] steady_count;
  logic launched, touched_low, touched_high, lost_in_search;
  logic count_slow, count_fast, count_below;
  logic miss, faster;
  logic [6:0] coarse_down, coarse_up;

  // 4096 reference cycles in toggles of every fourth reference edge
  localparam int WATCHDOG_TICKS = 1024;

  logic [$clog2(WATCHDOG_TICKS+1)-1:0] watchdog;
  logic expired, searching, watchdog_restart;

  assign closed = state == ACQUIRE || state == CHECK || state == EVALUATE || state == STEADY
               || state == LOCKED || state == BYPASS || (state == LOST && !lost_in_search);
  assign lock_restart = state != STEADY;
  assign window_start = state == CHECK && !launched && window_idle;
  assign check_result = {count_fast, count_slow, touched_high, touched_low};

  // the touched limit sets the direction, else the sign of the count
  assign miss = touched_low || touched_high || count_slow || count_fast;
  assign faster = touched_low != touched_high ? touched_low : count_below;
  assign coarse_down = coarse == 7'd0 ? coarse : coarse - 1'b1;
  assign coarse_up = &coarse ? coarse : coarse + 1'b1;

  // watchdog over the whole search
  // It counts only the toggles seen, so a stopped reference is left to ref_lost. It runs on
  // through the restarts that a loss causes, so a reference that comes and goes cannot hold
  // the search, and only its own restart, a command, reset or a closed loop clears it.
  assign searching = state == SEARCH || (state == LOST && lost_in_search);
  assign watchdog_restart = state == SEARCH && expired && !window_busy && !ref_lost
                         && !restart_command && !bypass_command;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      watchdog <= '0;
    else if (restart_command || bypass_command || closed || watchdog_restart)
      watchdog <= '0;
    else if (searching && ref_tick && !expired)
      watchdog <= watchdog + 1'b1;

  assign expired = watchdog == $bits(watchdog)'(WATCHDOG_TICKS);

  // the loop runs from the cycle after reset release, as in the closed states it follows
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      running <= 1'b0;
    else
      running <= closed;

  // status outputs leave from flops
  // They follow the state a cycle late on the way in, and drop on the state's own edge when
  // a command or a lost reference ends it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock     <= INITIAL == LOCKED;
      out_en   <= INITIAL == LOCKED || INITIAL == BYPASS;
      cal_fail <= 1'b0;
    end else if (bypass_command) begin
      lock     <= 1'b0;
      out_en   <= 1'b1;
      cal_fail <= 1'b0;
    end else if (restart_command || (ref_lost && state == LOCKED)) begin
      lock     <= 1'b0;
      out_en   <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      lock     <= state == LOCKED;
      out_en   <= state == LOCKED || state == BYPASS;
      cal_fail <= state == FAIL;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= INITIAL;
      acquire_count   <= '0;
      steady_count    <= '0;
      launched        <= 1'b0;
      touched_low     <= 1'b0;
      touched_high    <= 1'b0;
      count_slow      <= 1'b0;
      count_fast      <= 1'b0;
      count_below     <= 1'b0;
      lost_in_search  <= 1'b0;
      misses          <= '0;
      restarted       <= 1'b0;
      search_start    <= 1'b0;
      search_abort    <= 1'b0;
      window_abort    <= 1'b0;
      coarse_set      <= 1'b0;
      coarse_value    <= '0;
      integral_reload <= 1'b0;
      gear_set        <= 1'b0;
      gear_value      <= 1'b0;
    end else begin
      search_start    <= 1'b0;
      search_abort    <= 1'b0;
      window_abort    <= 1'b0;
      coarse_set      <= 1'b0;
      integral_reload <= 1'b0;
      gear_set        <= 1'b0;

      if (restart_command || bypass_command) begin
        search_abort <= 1'b1;
        window_abort <= 1'b1;
        misses       <= '0;
        restarted    <= 1'b0;
        if (bypass_command) begin
          integral_reload <= 1'b1;
          state           <= BYPASS;
        end else begin
          state <= WAIT_REF;
        end
      end else if (ref_lost && state != LOST && state != FAIL && state != BYPASS && state != WAIT_REF) begin
        search_abort   <= 1'b1;
        window_abort   <= 1'b1;
        lost_in_search <= state == SEARCH;
        state          <= LOST;
      end else if (watchdog_restart) begin
        // a held search restarts once, then fails
        search_abort <= 1'b1;
        window_abort <= 1'b1;
        if (restarted) begin
          state <= FAIL;
        end else begin
          restarted <= 1'b1;
          state     <= WAIT_REF;
        end
      end else begin
        case (state)
          WAIT_REF:
            if (ref_ready && !ref_lost) begin
              search_start    <= 1'b1;
              integral_reload <= 1'b1;
              state           <= SEARCH;
            end
          SEARCH:
            if (search_done) begin
              integral_reload <= 1'b1;
              gear_set        <= 1'b1;
              gear_value      <= 1'b0;
              acquire_count   <= '0;
              state           <= ACQUIRE;
            end
          ACQUIRE:
            if (update) begin
              if (acquire_count == $bits(acquire_count)'(ACQUIRE_UPDATES - 1)) begin
                launched     <= 1'b0;
                touched_low  <= 1'b0;
                touched_high <= 1'b0;
                state        <= CHECK;
              end
              acquire_count <= acquire_count + 1'b1;
            end
          CHECK: begin
            if (window_start)
              launched <= 1'b1;
            if (launched) begin
              if (rail_low)
                touched_low <= 1'b1;
              if (rail_high)
                touched_high <= 1'b1;
            end
            // a window with a reference pause is counted again
            if (launched && window_done) begin
              launched <= 1'b0;
              if (window_discard) begin
                touched_low  <= 1'b0;
                touched_high <= 1'b0;
              end else begin
                // the settled code must leave a unit of drift either side: a mean below 2
                // or from 13 up counts as the limit touched
                if (mean_integer < 4'd2)
                  touched_low <= 1'b1;
                if (mean_integer >= 4'd13)
                  touched_high <= 1'b1;
                count_slow  <= window_count < CHECK_TARGET - 11'd4;
                count_fast  <= window_count > CHECK_TARGET + 11'd4;
                count_below <= window_count < CHECK_TARGET;
                state       <= EVALUATE;
              end
            end
          end
          EVALUATE:
            if (!miss) begin
              steady_count <= '0;
              state        <= STEADY;
            end else if (misses != 2'd2) begin
              misses          <= misses + 1'b1;
              coarse_value    <= faster ? coarse_down : coarse_up;
              coarse_set      <= 1'b1;
              integral_reload <= 1'b1;
              acquire_count   <= '0;
              state           <= ACQUIRE;
            end else if (!restarted) begin
              restarted       <= 1'b1;
              search_start    <= 1'b1;
              integral_reload <= 1'b1;
              state           <= SEARCH;
            end else begin
              state <= FAIL;
            end
          STEADY: begin
            if (update && steady_count != '1)
              steady_count <= steady_count + 1'b1;
            // a loop slipping against a limit, steady at a code without a unit of room either
            // side, or never steady misses the check after all
            if (((rail_low || rail_high) && slip) || (steady && (mean_integer < 4'd2 || mean_integer >= 4'd13))
                || steady_count == '1) begin
              // a loop that never settles is moved toward the half of the range it sits in
              touched_low  <= rail_low || mean_integer < 4'd2 || (steady_count == '1 && mean_integer < 4'd7);
              touched_high <= rail_high || mean_integer >= 4'd13 || (steady_count == '1 && mean_integer >= 4'd7);
              count_slow   <= 1'b0;
              count_fast   <= 1'b0;
              steady_count <= '0;
              state        <= EVALUATE;
            end else if (steady) begin
              gear_set   <= 1'b1;
              gear_value <= 1'b1;
              state      <= LOCKED;
            end
          end
          LOST:
            if (!ref_lost) begin
              if (lost_in_search) begin
                search_start    <= 1'b1;
                integral_reload <= 1'b1;
                state           <= SEARCH;
              end else begin
                gear_set      <= 1'b1;
                gear_value    <= 1'b0;
                acquire_count <= '0;
                state         <= ACQUIRE;
              end
            end
          default: ;
        endcase
      end
    end

endmodule
