// Splits each 1 GHz word into two halves sent on eight 2 Gb/s streams.
`timescale 1ps/1ps
module stage_16to8 (
  input  logic        clock,       // 2 GHz, divider 90 degree phase
  input  logic        reset_n,
  input  logic        high_half,   // word enable, high while the high half is loaded
  input  logic [15:0] word,
  output logic [7:0]  streams      // A windows 0..3 in [3:0], B windows 0..3 in [7:4]
);

  logic [7:0] half;

  assign half = high_half ? word[15:8] : word[7:0];

  // STREAM MAPPING
  // Even bits of a half go to mux A and odd bits to mux B, so the pad carries a0 b0 a1 b1 a2 b2
  // a3 b3 in time order.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      streams <= '0;
    else
      for (int i = 0; i < 4; i++) begin
        streams[i]   <= half[2*i];
        streams[4+i] <= half[2*i+1];
      end
  end

endmodule
