// Sends a PRBS7 or PRBS31 word each 1 GHz cycle through the 16:8 stage.
`timescale 1ps/1ps
module lane_logic (
  input  logic        clock,       // 2 GHz, divider 90 degree phase
  input  logic        reset_n,     // asynchronous, released on the clock
  input  logic        prbs31,      // PRBS31 when high, PRBS7 when low
  input  logic [5:0]  rotation,    // training pattern only
  output logic [7:0]  streams
);

  logic [1:0]  reset_sync;
  logic        reset_n_sync;
  logic        word_enable;        // 1 GHz word rate as an enable on the 2 GHz clock
  logic [15:0] word_prbs7;
  logic [15:0] word_prbs31;
  logic [15:0] word;

  // RESET RELEASE
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n_sync = reset_sync[1];

  // WORD RATE
  always_ff @(posedge clock or negedge reset_n_sync) begin
    if (!reset_n_sync)
      word_enable <= 1'b0;
    else
      word_enable <= ~word_enable;
  end

  // PATTERNS
  prbs_gen #(.ORDER(7), .TAP(6)) generator7 (
    .clock   (clock),
    .reset_n (reset_n_sync),
    .enable  (word_enable),
    .word    (word_prbs7)
  );

  prbs_gen #(.ORDER(31), .TAP(28)) generator31 (
    .clock   (clock),
    .reset_n (reset_n_sync),
    .enable  (word_enable),
    .word    (word_prbs31)
  );

  assign word = prbs31 ? word_prbs31 : word_prbs7;

  // 16:8 STAGE
  stage_16to8 stage (
    .clock     (clock),
    .reset_n   (reset_n_sync),
    .high_half (word_enable),
    .word      (word),
    .rotation  (rotation),
    .streams   (streams)
  );

endmodule
