// Builds the training word, a step of four zeros and four ones on each stream, rotated per stream.
`timescale 1ps/1ps
module training_pattern (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,
  input  logic [2:0]  rotation_a,
  input  logic [2:0]  rotation_b,
  output logic [15:0] word               // a0 b0 a1 b1 ... in time order from bit 0
);

  logic [15:0] pattern;

  // STEP
  // Stream bit i carries STEP[(i + rotation) mod 8], which is one from position 4 on.
  always_comb begin
    for (int i = 0; i < 8; i++) begin
      pattern[2*i]   = 3'(3'(i) + rotation_a) >= 3'd4;
      pattern[2*i+1] = 3'(3'(i) + rotation_b) >= 3'd4;
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      word <= '0;
    else if (enable)
      word <= pattern;
  end

endmodule
