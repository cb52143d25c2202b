// Decodes one 7-bit interpolator code into its quadrant bits and thermometer step lines.
`timescale 1ps/1ps
module interpolator_decode #(
  parameter logic [6:0] RESET_CODE = 7'd0     // code that the logic holds in reset
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic [6:0]  code,                   // quadrant in [6:5], step in [4:0]
  output logic [1:0]  quad,
  output logic [30:0] steps                   // steps[j] high while j < step
);

  function automatic logic [30:0] thermometer(input logic [4:0] step);
    return 31'((32'd1 << step) - 32'd1);
  endfunction

  // LINE REGISTERS
  // Every line is a flip-flop on the logic clock, so the 33 lines change together on one edge
  // and no decoding glitch reaches the interpolator, where it would pull the phase at a code
  // change. Reset loads the decode of the code held in reset, so the lines stay put when reset
  // is released.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      quad  <= RESET_CODE[6:5];
      steps <= thermometer(RESET_CODE[4:0]);
    end else begin
      quad  <= code[6:5];
      steps <= thermometer(code[4:0]);
    end
  end

endmodule
