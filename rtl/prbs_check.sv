// Checks a received PRBS word by word against its own recurrence.
`timescale 1ps/1ps
module prbs_check #(
  parameter int ORDER = 7,         // x^ORDER + x^TAP + 1
  parameter int TAP   = 6
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,      // at most every other cycle
  input  logic        clear,       // synchronous, holds the checker empty
  input  logic [15:0] word,
  output logic [15:0] error_bits,  // bit i flags received bit i
  output logic [31:0] error_count, // saturates, five cycles behind error_bits
  output logic        primed,
  output logic        no_pattern   // sticky, ORDER zeros in a row were received
);

  localparam int FILL_WORDS = (ORDER + 15) / 16;

  logic [ORDER-1:0]  history;      // last ORDER bits received, oldest at bit 0
  logic [ORDER+15:0] extended;
  logic [15:0]       syndrome;
  logic [1:0]        fill;

  // SYNDROME
  // A single wrong bit breaks the recurrence three times, at its own place and TAP and ORDER
  // bits later, so error_count counts three for each isolated bit error.
  always_comb begin
    extended = {word, history};
    for (int i = 0; i < 16; i++)
      syndrome[i] = extended[ORDER+i] ^ extended[ORDER+i-TAP] ^ extended[i];
  end

  // NO PATTERN
  // An all-zero input satisfies every recurrence and breaks none, so a dead loopback would read as
  // an error-free link. A valid PRBS never holds ORDER zeros in a row, so a primed history of
  // zeros sets this flag until the checker is cleared.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      no_pattern <= 1'b0;
    else if (clear)
      no_pattern <= 1'b0;
    else if (enable && primed && history == '0)
      no_pattern <= 1'b1;
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      history    <= '0;
      fill       <= '0;
      primed     <= 1'b0;
      error_bits <= '0;
    end else if (clear) begin
      history    <= '0;
      fill       <= '0;
      primed     <= 1'b0;
      error_bits <= '0;
    end else if (enable) begin
      history <= extended[ORDER+15:16];
      if (primed)
        error_bits <= syndrome;
      else begin
        fill   <= fill + 2'd1;
        primed <= (fill == 2'(FILL_WORDS - 1));
      end
    end
  end

  // ERROR COUNT
  // The weight of each checked word goes through a registered adder tree (quads, octets, word)
  // and is then added to the count in two steps, the low four bits first and the carry into the
  // upper 28 bits a cycle later. The low bits are shown a cycle late as well, so error_count
  // never shows a carry half done. Each stage is zero between words, so every word counts once.
  // A wide adder or incrementer is mapped to a ripple chain of adder cells, so the upper bits
  // are incremented through their own AND terms instead.
  logic        checked;            // error_bits hold a new word
  logic [3:0][2:0] quad_weight;
  logic [1:0][3:0] octet_weight;
  logic [4:0]  word_weight;
  logic [3:0]  count_low;
  logic [3:0]  count_low_shown;
  logic        carry;
  logic [27:0] count_high;
  logic [27:0] count_high_next;
  logic [3:0]  segment_full;       // each 7-bit segment of count_high all ones, a cycle late
  logic        count_high_full;
  logic [4:0]  low_sum;

  // The upper bits are incremented in four segments of seven, each carrying in from the
  // registered full flags of the segments below. The flags lag count_high by a cycle, which is
  // safe because carries come at most every other cycle.
  always_comb begin
    for (int i = 0; i < 28; i++)
      count_high_next[i] = count_high[i]
                           ^ (&(segment_full | ~((4'd1 << (i / 7)) - 4'd1))
                              & &(count_high | ~((28'd1 << i) - 28'd1) | ((28'd1 << (i / 7 * 7)) - 28'd1)));
    count_high_full = &segment_full;
    low_sum = 5'(count_low) + word_weight;
  end

  assign error_count = {count_high, count_low_shown};

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      checked         <= 1'b0;
      quad_weight     <= '0;
      octet_weight    <= '0;
      word_weight     <= '0;
      count_low       <= '0;
      count_low_shown <= '0;
      carry           <= 1'b0;
      count_high      <= '0;
      segment_full    <= '0;
    end else if (clear) begin
      checked         <= 1'b0;
      quad_weight     <= '0;
      octet_weight    <= '0;
      word_weight     <= '0;
      count_low       <= '0;
      count_low_shown <= '0;
      carry           <= 1'b0;
      count_high      <= '0;
      segment_full    <= '0;
    end else begin
      checked <= enable && primed;
      for (int i = 0; i < 4; i++)
        segment_full[i] <= &count_high[7*i +: 7];
      for (int i = 0; i < 4; i++)
        quad_weight[i] <= checked ? 3'(error_bits[4*i]) + 3'(error_bits[4*i+1])
                                    + 3'(error_bits[4*i+2]) + 3'(error_bits[4*i+3]) : '0;
      for (int i = 0; i < 2; i++)
        octet_weight[i] <= 4'(quad_weight[2*i]) + 4'(quad_weight[2*i+1]);
      word_weight <= 5'(octet_weight[0]) + 5'(octet_weight[1]);

      // A word weighs at most 16, so the low bits carry at most one.
      count_low <= low_sum[3:0];
      carry     <= low_sum[4];

      // Saturation: a carry into full upper bits leaves the count at all ones.
      if (carry && count_high_full) begin
        count_low       <= '1;
        count_low_shown <= '1;
      end else begin
        count_low_shown <= count_low;
        if (carry)
          count_high <= count_high_next;
      end
    end
  end

endmodule
