// Checks a received PRBS word by word against its own recurrence.
`timescale 1ps/1ps
module prbs_check #(
  parameter int ORDER = 7,         // x^ORDER + x^TAP + 1
  parameter int TAP   = 6
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        clear,       // synchronous, holds the checker empty
  input  logic [15:0] word,
  output logic [15:0] error_bits,  // bit i flags received bit i
  output logic [31:0] error_count, // saturates, one cycle behind error_bits
  output logic        primed
);

  localparam int FILL_WORDS = (ORDER + 15) / 16;

  logic [ORDER-1:0]  history;      // last ORDER bits received, oldest at bit 0
  logic [ORDER+15:0] extended;
  logic [15:0]       syndrome;
  logic [1:0]        pair_weight [8];
  logic [2:0]        quad_weight [4];
  logic [3:0]        octet_weight [2];
  logic [4:0]        syndrome_weight;
  logic [4:0]        word_weight;  // weight of the last checked word, zero between words
  logic [1:0]        fill;
  logic [32:0]       count_sum;

  // SYNDROME
  // A single wrong bit breaks the recurrence three times, at its own place and TAP and ORDER
  // bits later, so error_count counts three for each isolated bit error.
  always_comb begin
    extended = {word, history};
    for (int i = 0; i < 16; i++)
      syndrome[i] = extended[ORDER+i] ^ extended[ORDER+i-TAP] ^ extended[i];
  end

  // WEIGHT TREE
  always_comb begin
    for (int i = 0; i < 8; i++)
      pair_weight[i] = 2'(syndrome[2*i]) + 2'(syndrome[2*i+1]);
    for (int i = 0; i < 4; i++)
      quad_weight[i] = 3'(pair_weight[2*i]) + 3'(pair_weight[2*i+1]);
    for (int i = 0; i < 2; i++)
      octet_weight[i] = 4'(quad_weight[2*i]) + 4'(quad_weight[2*i+1]);
    syndrome_weight = 5'(octet_weight[0]) + 5'(octet_weight[1]);
  end

  assign count_sum = {1'b0, error_count} + 33'(word_weight);

  // REGISTERS
  // A word's weight is registered with its error bits and added to the count in the next cycle,
  // so error_count lags error_bits by one cycle. The weight is zero in every other cycle, so each
  // word is counted once.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      history     <= '0;
      fill        <= '0;
      primed      <= 1'b0;
      error_bits  <= '0;
      word_weight <= '0;
      error_count <= '0;
    end else if (clear) begin
      history     <= '0;
      fill        <= '0;
      primed      <= 1'b0;
      error_bits  <= '0;
      word_weight <= '0;
      error_count <= '0;
    end else begin
      word_weight <= '0;
      error_count <= count_sum[32] ? '1 : count_sum[31:0];
      if (enable) begin
        history <= extended[ORDER+15:16];
        if (primed) begin
          error_bits  <= syndrome;
          word_weight <= syndrome_weight;
        end else begin
          fill   <= fill + 2'd1;
          primed <= (fill == 2'(FILL_WORDS - 1));
        end
      end
    end
  end

endmodule
