module freq_count (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        active,
  input  logic        finished,
  input  logic [2:0]  phase_open,
  input  logic [2:0]  phase_close,
  input  logic        fb,
  input  logic        start,
  input  logic        abort,
  input  logic        pause,
  input  logic        lost,
  input  logic        tick,
  output logic        request,
  output logic        idle,
  output logic        done,
  output logic        discard,
  output logic [12:0] count
);

  typedef enum logic [2:0] {IDLE, OPENING, COUNTING, JUDGING, DRAINING} state_t;

  state_t state;
  logic active_sync, active_q, finished_sync;
  logic fb_fall, fb_meta, fb_taken;
  logic [10:0] cycles;
  logic [3:0] delta_open, delta_close;

  sync u_active_sync (.clk(clk), .rst_n(rst_n), .d(active), .q(active_sync));
  sync u_finished_sync (.clk(clk), .rst_n(rst_n), .d(finished), .q(finished_sync));

  // fb level of each clk_mod period, kept in step with the window level
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      fb_fall <= 1'b0;
    else
      fb_fall <= fb;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fb_meta  <= 1'b0;
      fb_taken <= 1'b0;
    end else begin
      fb_meta  <= fb_fall;
      fb_taken <= fb_meta;
    end

  // Quarters of a clk_mod period from a window edge to the rising edge where the
  // synchroniser took its level. A first flop that took it one edge late can only
  // follow an edge in the last quarter, and shows as an fb level that has moved on.
  function automatic logic [3:0] delta(input logic [2:0] phase, input logic fbf);
    logic fb_ref, clk_ref, div4_ref;
    logic [1:0] q;
    {fb_ref, clk_ref, div4_ref} = phase;
    q = {~clk_ref, ~div4_ref};
    return 4'd4 - 4'(q) + (q == 2'd3 && fb_ref != fbf ? 4'd4 : 4'd0);
  endfunction

  assign delta_close = delta(phase_close, fb_taken);
  assign idle = state == IDLE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      active_q   <= 1'b0;
      request    <= 1'b0;
      done       <= 1'b0;
      discard    <= 1'b0;
      cycles     <= '0;
      delta_open <= '0;
      count      <= '0;
    end else begin
      active_q <= active_sync;
      done     <= 1'b0;

      if (abort) begin
        if (state != IDLE)
          state <= DRAINING;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              request <= !request;
              count   <= '0;
              discard <= 1'b0;
              state   <= OPENING;
            end
          // only a rising level opens the window, so a stale window's tail is never counted
          OPENING:
            if (active_sync && !active_q) begin
              cycles     <= 11'd1;
              delta_open <= delta(phase_open, fb_taken);
              state      <= COUNTING;
            end
          // Q = 4 N + delta_open - delta_close quarters
          COUNTING:
            if (active_sync) begin
              if (!(&cycles))
                cycles <= cycles + 1'b1;
            end else begin
              count <= &cycles ? '1 : {cycles, 2'b00} + 13'(delta_open) - 13'(delta_close);
              state <= JUDGING;
            end
          // A pause inside the window can end after its last edge, and the monitor times
          // it only as the gap grows, so the count waits for the next reference toggle.
          JUDGING:
            if (tick) begin
              done  <= 1'b1;
              state <= IDLE;
            end
          // an aborted window must finish on the reference side before the next one opens
          DRAINING:
            if (finished_sync == request && !active_sync)
              state <= IDLE;
          default:
            state <= IDLE;
        endcase

        if (state != IDLE && (pause || lost))
          discard <= 1'b1;
      end
    end

endmodule
