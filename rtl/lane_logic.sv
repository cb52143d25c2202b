// Trains the interpolator codes, then sends a PRBS7 or PRBS31 word each 1 GHz cycle through the 16:8 stage.
`timescale 1ps/1ps
module lane_logic (
  input  logic        clock,                // 2 GHz, divider 90 degree phase
  input  logic        reset_n,              // asynchronous, released on the clock
  input  logic        register_write,
  input  logic [3:0]  register_address,
  input  logic [15:0] register_write_data,
  output logic [15:0] register_read_data,
  input  logic        edge_a,               // edge samples from the hand-over flip-flops
  input  logic        edge_b,
  input  logic [15:0] loopback,             // returned word for the checker, bit 0 first in time
  output logic [6:0]  code_a,               // interpolator codes
  output logic [6:0]  code_b,
  output logic [1:0]  quad_a,               // interpolator lines, one clock behind the codes
  output logic [30:0] steps_a,
  output logic [1:0]  quad_b,
  output logic [30:0] steps_b,
  output logic [3:0]  tap,                  // driver tap weight
  output logic [1:0]  band,                 // tank band, static after power-up
  output logic [7:0]  streams
);

  // RESET CODES
  localparam logic [6:0] RESET_CODE_A = 7'd92;
  localparam logic [6:0] RESET_CODE_B = RESET_CODE_A + 7'd16;

  logic [1:0]  reset_sync;
  logic        reset_n_sync;
  logic        word_enable;                 // 1 GHz word rate as an enable on the 2 GHz clock
  logic        word_enable_prbs;            // copies of word_enable, see WORD RATE
  logic        word_enable_check;
  logic        word_enable_training;
  logic [15:0] word_prbs7;
  logic [15:0] word_prbs31;
  logic [15:0] prbs_word;
  logic [15:0] training_word;
  logic        training_select;             // training follows the sequencer at word boundaries
  logic [15:0] word;                        // word into the 16:8 stage

  logic        start_training;
  logic        prbs31;
  logic        check;
  logic [6:0]  reset_code_a;
  logic        override_a;
  logic        override_b;
  logic [6:0]  override_code;
  logic        training;
  logic [2:0]  rotation_a;
  logic [2:0]  rotation_b;
  logic        locked_a;
  logic        locked_b;
  logic        timed_out_a;
  logic        timed_out_b;
  logic [7:0]  step_count_a;                // training steps taken
  logic [7:0]  step_count_b;
  logic        step_done_a;
  logic        step_done_b;
  logic [15:0] errors7;
  logic [15:0] errors31;
  logic [31:0] count7;
  logic [31:0] count31;
  logic        primed7;
  logic        primed31;
  logic        no_pattern7;
  logic        no_pattern31;

  // RESET RELEASE
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n_sync = reset_sync[1];

  // WORD RATE
  // Four registers toggle in step, each enabling one group of modules, because a single register
  // needed about 200 ps of fanout buffers at the slow corner.
  always_ff @(posedge clock or negedge reset_n_sync) begin
    if (!reset_n_sync) begin
      word_enable          <= 1'b0;
      word_enable_prbs     <= 1'b0;
      word_enable_check    <= 1'b0;
      word_enable_training <= 1'b0;
    end else begin
      word_enable          <= ~word_enable;
      word_enable_prbs     <= ~word_enable_prbs;
      word_enable_check    <= ~word_enable_check;
      word_enable_training <= ~word_enable_training;
    end
  end

  // REGISTERS
  lane_registers #(.RESET_CODE_A(RESET_CODE_A)) registers (
    .clock          (clock),
    .reset_n        (reset_n_sync),
    .write          (register_write),
    .address        (register_address),
    .write_data     (register_write_data),
    .read_data      (register_read_data),
    .start_training (start_training),
    .prbs31         (prbs31),
    .check          (check),
    .tap            (tap),
    .reset_code_a   (reset_code_a),
    .override_a     (override_a),
    .override_b     (override_b),
    .override_code  (override_code),
    .band           (band),
    .training       (training),
    .code_a         (code_a),
    .code_b         (code_b),
    .locked_a       (locked_a),
    .locked_b       (locked_b),
    .timed_out_a    (timed_out_a),
    .timed_out_b    (timed_out_b),
    .rotation_a     (rotation_a),
    .rotation_b     (rotation_b),
    .steps_a        (step_count_a),
    .steps_b        (step_count_b),
    .error_count    (prbs31 ? count31 : count7),
    .no_pattern     (prbs31 ? no_pattern31 : no_pattern7)
  );

  // TRAINING
  training_sequencer #(.RESET_CODE_A(RESET_CODE_A)) sequencer (
    .clock         (clock),
    .reset_n       (reset_n_sync),
    .word_enable   (word_enable_training),
    .start         (start_training),
    .reset_code_a  (reset_code_a),
    .override_a    (override_a),
    .override_b    (override_b),
    .override_code (override_code),
    .edge_a        (edge_a),
    .edge_b        (edge_b),
    .training      (training),
    .code_a        (code_a),
    .code_b        (code_b),
    .rotation_a    (rotation_a),
    .rotation_b    (rotation_b),
    .locked_a      (locked_a),
    .locked_b      (locked_b),
    .timed_out_a   (timed_out_a),
    .timed_out_b   (timed_out_b),
    .steps_a       (step_count_a),
    .steps_b       (step_count_b),
    .step_done_a   (step_done_a),
    .step_done_b   (step_done_b)
  );

  training_pattern pattern (
    .clock      (clock),
    .reset_n    (reset_n_sync),
    .enable     (word_enable),
    .rotation_a (rotation_a),
    .rotation_b (rotation_b),
    .word       (training_word)
  );

  // INTERPOLATOR LINES
  interpolator_decode #(.RESET_CODE(RESET_CODE_A)) decode_a (
    .clock   (clock),
    .reset_n (reset_n_sync),
    .code    (code_a),
    .quad    (quad_a),
    .steps   (steps_a)
  );

  interpolator_decode #(.RESET_CODE(RESET_CODE_B)) decode_b (
    .clock   (clock),
    .reset_n (reset_n_sync),
    .code    (code_b),
    .quad    (quad_b),
    .steps   (steps_b)
  );

  // PATTERNS
  prbs_gen #(.ORDER(7), .TAP(6)) generator7 (
    .clock   (clock),
    .reset_n (reset_n_sync),
    .enable  (word_enable_prbs),
    .word    (word_prbs7)
  );

  prbs_gen #(.ORDER(31), .TAP(28)) generator31 (
    .clock   (clock),
    .reset_n (reset_n_sync),
    .enable  (word_enable_prbs),
    .word    (word_prbs31)
  );

  assign prbs_word = prbs31 ? word_prbs31 : word_prbs7;

  always_ff @(posedge clock or negedge reset_n_sync) begin
    if (!reset_n_sync)
      training_select <= 1'b0;
    else if (word_enable)
      training_select <= training;
  end

  assign word = training_select ? training_word : prbs_word;

  // CHECKERS
  prbs_check #(.ORDER(7), .TAP(6)) checker7 (
    .clock       (clock),
    .reset_n     (reset_n_sync),
    .enable      (word_enable_check),
    .clear       (!check || prbs31),
    .word        (loopback),
    .error_bits  (errors7),
    .error_count (count7),
    .primed      (primed7),
    .no_pattern  (no_pattern7)
  );

  prbs_check #(.ORDER(31), .TAP(28)) checker31 (
    .clock       (clock),
    .reset_n     (reset_n_sync),
    .enable      (word_enable_check),
    .clear       (!check || !prbs31),
    .word        (loopback),
    .error_bits  (errors31),
    .error_count (count31),
    .primed      (primed31),
    .no_pattern  (no_pattern31)
  );

  // 16:8 STAGE
  stage_16to8 stage (
    .clock     (clock),
    .reset_n   (reset_n_sync),
    .high_half (word_enable),
    .word      (word),
    .streams   (streams)
  );

endmodule
