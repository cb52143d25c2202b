// Trains stream A from its reset code, then stream B from A's code plus half a tank period.
`timescale 1ps/1ps
module training_sequencer #(
  parameter logic [6:0] RESET_CODE_A        // reset_code_a in reset
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       word_enable,
  input  logic       start,                  // one-cycle pulse
  input  logic [6:0] reset_code_a,
  input  logic       override_a,
  input  logic       override_b,
  input  logic [6:0] override_code,
  input  logic       edge_a,                 // edge samples from the hand-over flip-flops
  input  logic       edge_b,
  output logic       training,               // training pattern instead of PRBS
  output logic [6:0] code_a,
  output logic [6:0] code_b,
  output logic [2:0] rotation_a,
  output logic [2:0] rotation_b,
  output logic       locked_a,
  output logic       locked_b,
  output logic       timed_out_a,
  output logic       timed_out_b,
  output logic [7:0] steps_a,
  output logic [7:0] steps_b,
  output logic       step_done_a,
  output logic       step_done_b
);

  localparam logic [6:0] HALF_PERIOD = 7'd16;  // B leads A by half a tank period

  // A loop's longest training is 128 steps of about 50 words, some 6400 words, so a loop still
  // busy after 8192 words is jammed.
  localparam int WATCHDOG_BITS = 13;

  typedef enum logic [1:0] {IDLE, TRAIN_A, TRAIN_B} phase_t;

  phase_t     phase;
  logic       start_a;
  logic       start_b;
  logic       busy_a;
  logic       busy_b;
  logic [6:0] home_code_b;
  logic       abort;                         // both loops home, one-cycle pulse

  assign home_code_b = reset_code_a + HALF_PERIOD;

  // LOOPS
  training_loop #(.SPAN(18), .RESET_CODE(RESET_CODE_A)) loop_a (
    .clock         (clock),
    .reset_n       (reset_n),
    .word_enable   (word_enable),
    .start         (start_a),
    .clear         (start),
    .abort         (abort),
    .start_code    (reset_code_a),
    .home_code     (reset_code_a),
    .override      (override_a),
    .override_code (override_code),
    .sample        (edge_a),
    .code          (code_a),
    .rotation      (rotation_a),
    .busy          (busy_a),
    .locked        (locked_a),
    .timed_out     (timed_out_a),
    .steps         (steps_a),
    .step_done     (step_done_a)
  );

  training_loop #(.SPAN(8), .RESET_CODE(RESET_CODE_A + HALF_PERIOD)) loop_b (
    .clock         (clock),
    .reset_n       (reset_n),
    .word_enable   (word_enable),
    .start         (start_b),
    .clear         (start),
    .abort         (abort),
    .start_code    (code_a + HALF_PERIOD),
    .home_code     (home_code_b),
    .override      (override_b),
    .override_code (override_code),
    .sample        (edge_b),
    .code          (code_b),
    .rotation      (rotation_b),
    .busy          (busy_b),
    .locked        (locked_b),
    .timed_out     (timed_out_b),
    .steps         (steps_b),
    .step_done     (step_done_b)
  );

  // WATCHDOG
  // Words are counted in segments of 4, 4 and 5 bits, each carrying into the next through a
  // register, because a 13-bit incrementer is a ripple chain longer than the clock period at the
  // slow corner. Carries come at most every other cycle, so the registered carries lose no word.
  logic [3:0] watch_low;
  logic [3:0] watch_middle;
  logic [WATCHDOG_BITS-9:0] watch_high;
  logic       carry_low;
  logic       carry_middle;
  logic       watching;

  assign watching = phase != IDLE && !start_a && !start_b;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      watch_low    <= '0;
      watch_middle <= '0;
      watch_high   <= '0;
      carry_low    <= 1'b0;
      carry_middle <= 1'b0;
      abort        <= 1'b0;
    end else if (!watching || abort) begin
      watch_low    <= '0;
      watch_middle <= '0;
      watch_high   <= '0;
      carry_low    <= 1'b0;
      carry_middle <= 1'b0;
      abort        <= 1'b0;
    end else begin
      carry_low    <= word_enable && watch_low == '1;
      carry_middle <= carry_low && watch_middle == '1;
      abort        <= carry_middle && watch_high == '1;
      if (word_enable)
        watch_low <= watch_low + 4'd1;
      if (carry_low)
        watch_middle <= watch_middle + 4'd1;
      if (carry_middle)
        watch_high <= watch_high + 1'b1;
    end
  end

  // PHASES
  // A loop raises busy one cycle after its start pulse, so its end is read only once the pulse
  // has gone.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      phase   <= IDLE;
      start_a <= 1'b0;
      start_b <= 1'b0;
    end else if (abort) begin
      phase   <= IDLE;
      start_a <= 1'b0;
      start_b <= 1'b0;
    end else begin
      start_a <= 1'b0;
      start_b <= 1'b0;
      case (phase)
        IDLE:
          if (start) begin
            phase   <= TRAIN_A;
            start_a <= 1'b1;
          end
        TRAIN_A:
          if (!start_a && !busy_a) begin
            phase   <= TRAIN_B;
            start_b <= 1'b1;
          end
        TRAIN_B:
          if (!start_b && !busy_b)
            phase <= IDLE;
        default:
          phase <= IDLE;
      endcase
    end
  end

  assign training = phase != IDLE;

endmodule
