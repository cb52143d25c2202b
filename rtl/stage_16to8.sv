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
  logic [7:0] split;               // half in stream order
  logic [3:0] late_edge;           // streams 0, 1, 4, 5 on the falling edge
  logic [3:0] same_edge;           // streams 2, 3, 6, 7, one cycle after split

  assign half = high_half ? word[15:8] : word[7:0];

  // STREAM MAPPING
  // Even bits of a half go to mux A and odd bits to mux B, so the pad carries a0 b0 a1 b1 a2 b2
  // a3 b3 in time order.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      split <= '0;
    else
      for (int i = 0; i < 4; i++) begin
        split[i]   <= half[2*i];
        split[4+i] <= half[2*i+1];
      end
  end

  // LAUNCH REGISTERS
  // Streams 0, 1, 4 and 5 leave on the falling edge, so the launch flops on the 270 degree phase
  // take them a full cycle later rather than half a cycle. Streams 2, 3, 6 and 7 get one more
  // rising-edge stage, which keeps every stream one cycle behind split and the pad order as it was.
  always_ff @(negedge clock or negedge reset_n) begin
    if (!reset_n)
      late_edge <= '0;
    else
      late_edge <= {split[5:4], split[1:0]};
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      same_edge <= '0;
    else
      same_edge <= {split[7:6], split[3:2]};
  end

  assign streams = {same_edge[3:2], late_edge[3:2], same_edge[1:0], late_edge[1:0]};

endmodule
