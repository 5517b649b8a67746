module band_search #(
  parameter logic [8:0] BAND_WINDOW = 9'd16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic        window_idle,
  input  logic        window_done,
  input  logic        window_discard,
  input  logic [12:0] window_count,
  output logic        window_start,
  output logic [8:0]  window_length,
  output logic        codes_set,
  output logic [1:0]  band,
  output logic [6:0]  coarse,
  output logic        busy,
  output logic        done
);

  typedef enum logic [2:0] {IDLE, MEASURE, WAIT, ERROR, DECIDE, FINISH} state_t;

  // coarse steps 0 to 7 decide on windows 0 to 7, and window 8 counts the code after the last step
  localparam int STEPS = 8;

  state_t state;
  logic searching_band;
  logic [3:0] step;
  logic [12:0] target;
  logic signed [13:0] error;
  logic [12:0] error_size, previous_size;
  logic signed [7:0] step_size;
  logic [6:0] previous_code, older_code;
  logic [13:0] older_size;
  logic signed [8:0] coarse_next;

  // windows grow as the steps shrink
  function automatic logic [8:0] coarse_window(input logic [3:0] index);
    case (index)
      4'd0: return 9'd4;
      4'd1: return 9'd4;
      4'd2: return 9'd6;
      4'd3: return 9'd8;
      4'd4: return 9'd12;
      4'd5: return 9'd24;
      4'd6: return 9'd48;
      default: return 9'd96;
    endcase
  endfunction

  function automatic logic [5:0] coarse_step(input logic [3:0] index);
    case (index)
      4'd0: return 6'd32;
      4'd1: return 6'd20;
      4'd2: return 6'd12;
      4'd3: return 6'd8;
      4'd4: return 6'd5;
      4'd5: return 6'd3;
      4'd6: return 6'd2;
      default: return 6'd1;
    endcase
  endfunction

  assign window_length = searching_band ? BAND_WINDOW : coarse_window(step);
  // 8 quarters of a clk_mod period a reference cycle at the lock ratio of 2
  assign target = {1'b0, window_length, 3'b000};
  assign busy = state != IDLE;
  assign window_start = state == MEASURE && window_idle;

  // a count above the target is a fast ring, which a higher code slows
  assign step_size = error > 0 ? 8'(coarse_step(step)) : -8'(coarse_step(step));
  assign coarse_next = $signed({2'b00, coarse}) + 9'(step_size);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      searching_band <= 1'b1;
      step           <= '0;
      band           <= '0;
      coarse         <= 7'd64;
      codes_set      <= 1'b0;
      done           <= 1'b0;
      error          <= '0;
      error_size     <= '0;
      previous_size  <= '0;
      previous_code  <= 7'd64;
    end else begin
      codes_set <= 1'b0;
      done      <= 1'b0;

      if (abort) begin
        state <= IDLE;
      end else if (start) begin
        state          <= MEASURE;
        searching_band <= 1'b1;
        step           <= '0;
        band           <= '0;
        coarse         <= 7'd64;
        codes_set      <= 1'b1;
      end else begin
        case (state)
          MEASURE:
            if (window_idle)
              state <= WAIT;
          WAIT:
            if (window_done) begin
              if (window_discard)
                state <= MEASURE;
              else
                state <= ERROR;
            end
          ERROR: begin
            error      <= $signed({1'b0, window_count}) - $signed({1'b0, target});
            error_size <= window_count > target ? window_count - target : target - window_count;
            state      <= DECIDE;
          end
          DECIDE: begin
            state <= MEASURE;
            if (searching_band) begin
              // first band at or above the target, or the one below it when that was nearer
              if (error < 0 && band != 2'd3) begin
                band          <= band + 1'b1;
                codes_set     <= 1'b1;
                previous_size <= error_size;
              end else begin
                if (error >= 0 && band != 2'd0 && previous_size < error_size) begin
                  band      <= band - 1'b1;
                  codes_set <= 1'b1;
                end
                searching_band <= 1'b0;
              end
            end else if (step < 4'(STEPS)) begin
              older_size    <= {1'b0, previous_size};
              older_code    <= previous_code;
              // the 48-cycle window's miss is doubled to compare with the 96-cycle ones
              previous_size <= step != 4'd6 ? error_size : error_size[12] ? '1 : error_size << 1;
              previous_code <= coarse;
              step          <= step + 1'b1;
              // a miss of one quarter or more moves the code
              if (error_size != '0) begin
                coarse    <= coarse_next < 0 ? 7'd0 : coarse_next > 127 ? 7'd127 : coarse_next[6:0];
                codes_set <= 1'b1;
              end
            end else begin
              // keep the nearest of the last three codes, since the one-quarter threshold can
              // step away from a nearly right code and the step of 1 cannot come back
              if (older_size < 14'(previous_size) && older_size < 14'(error_size)) begin
                coarse    <= older_code;
                codes_set <= 1'b1;
              end else if (previous_size <= error_size) begin
                coarse    <= previous_code;
                codes_set <= 1'b1;
              end
              state <= FINISH;
            end
          end
          FINISH: begin
            done  <= 1'b1;
            state <= IDLE;
          end
          default:
            state <= IDLE;
        endcase
      end
    end

endmodule
