module freq_count (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        active,
  input  logic        finished,
  input  logic        start,
  input  logic        abort,
  input  logic        pause,
  input  logic        lost,
  output logic        request,
  output logic        idle,
  output logic        done,
  output logic        discard,
  output logic [10:0] count
);

  typedef enum logic [1:0] {IDLE, OPENING, COUNTING, DRAINING} state_t;

  state_t state;
  logic active_sync, active_q, finished_sync;

  sync u_active_sync (.clk(clk), .rst_n(rst_n), .d(active), .q(active_sync));
  sync u_finished_sync (.clk(clk), .rst_n(rst_n), .d(finished), .q(finished_sync));

  assign idle = state == IDLE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= IDLE;
      active_q <= 1'b0;
      request  <= 1'b0;
      done     <= 1'b0;
      discard  <= 1'b0;
      count    <= '0;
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
              count <= 11'd1;
              state <= COUNTING;
            end
          COUNTING:
            if (active_sync) begin
              if (!(&count))
                count <= count + 1'b1;
            end else begin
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
