// Generates a Fibonacci PRBS sixteen bits a word, bit 0 first in time.
`timescale 1ps/1ps
module prbs_gen #(
  parameter int ORDER = 7,         // x^ORDER + x^TAP + 1
  parameter int TAP   = 6
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,
  output logic [15:0] word
);

  logic [ORDER-1:0]    state;      // last ORDER bits sent, oldest at bit 0
  logic [ORDER+15:0]   extended;

  // NEXT SIXTEEN BITS
  always_comb begin
    extended = '0;
    extended[ORDER-1:0] = state;
    for (int i = 0; i < 16; i++)
      extended[ORDER+i] = extended[ORDER+i-TAP] ^ extended[i];
  end

  // REGISTERS
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state <= '1;
      word  <= '0;
    end else if (enable) begin
      state <= extended[ORDER+15:16];
      word  <= extended[ORDER+15:ORDER];
    end
  end

endmodule
