// Draws the edge samples of both streams from a case table, as the lane's samplers would return them.
`timescale 1ps/1ps
module training_channel #(
  parameter int CODE_LATENCY   = 2,          // words from the code port to a settled interpolator
  parameter int SAMPLE_LATENCY = 2           // words from a complete word to its vote on the edge port
) (
  input  logic       clock,
  input  logic       word_enable,
  input  logic [7:0] streams,
  input  logic [6:0] code_a,
  input  logic [6:0] code_b,
  output logic       edge_a,
  output logic       edge_b
);

  localparam int TABLE  = 0;                 // votes drawn from the case
  localparam int ONES   = 1;                 // stuck sampler
  localparam int ZEROS  = 2;
  localparam int RANDOM = 3;                 // no edge at the sampler
  localparam int ALTERNATE = 4;              // votes alternate between codes, no flip

  localparam int HALF = 32768;

  logic [15:0] probabilities [0:2047];
  int          slot [2]     = '{0, 0};
  int          shift [2]    = '{0, 0};
  int          mode [2]     = '{TABLE, TABLE};
  real         fraction [2] = '{0.0, 0.0};   // timing moved by part of a code
  int          alternate [2] = '{HALF, HALF}; // probability on codes where code + position is even
  int          alternate_low [2] = '{HALF, HALF}; // and where it is odd
  int          seen [2]     = '{-1, -1};     // rotation found on the streams, -1 for no step
  int          codes_a [CODE_LATENCY+1];     // oldest last
  int          codes_b [CODE_LATENCY+1];
  bit          votes_a [SAMPLE_LATENCY+1];
  bit          votes_b [SAMPLE_LATENCY+1];
  int          words_seen = 0;
  logic [3:0]  low_half [2];
  logic [7:0]  bits [2];

  initial begin
    edge_a = 1'b0;
    edge_b = 1'b0;
  end

  // CASE
  task automatic load(input string path, output int unknown);
    for (int i = 0; i < 2048; i++)
      probabilities[i] = 'x;
    $readmemh(path, probabilities);
    unknown = 0;
    for (int i = 0; i < 2048; i++)
      if ((^probabilities[i]) === 1'bx)
        unknown++;
  endtask

  task automatic configure(input int stream, input int read_slot, input int code_shift, input int votes_mode);
    slot[stream]  = read_slot;
    shift[stream] = code_shift;
    mode[stream]  = votes_mode;
  endtask

  // Moves a stream's timing up by part of a code, between the table's entries.
  task automatic nudge(input int stream, input real codes);
    fraction[stream] = codes;
  endtask

  // Votes of probability high and low on alternate codes and positions, so the bang-bang step
  // reverses at every code and the scan sees a change at every other rotation.
  task automatic alternate_votes(input int stream, input real high, input real low);
    mode[stream]          = ALTERNATE;
    alternate[stream]     = $rtoi(high * 65535.0 + 0.5);
    alternate_low[stream] = $rtoi(low * 65535.0 + 0.5);
  endtask

  task automatic restart(input int seed);
    int unsigned state;
    state = seed;
    void'($urandom(state));
    for (int s = 0; s < 2; s++) begin
      seen[s]      = -1;
      fraction[s]  = 0.0;
      alternate[s] = HALF;
      alternate_low[s] = HALF;
    end
    for (int k = 0; k <= SAMPLE_LATENCY; k++) begin
      votes_a[k] = 1'b0;
      votes_b[k] = 1'b0;
    end
    words_seen = 0;
    edge_a = 1'b0;
    edge_b = 1'b0;
  endtask

  function automatic int entry(input int stream, input int code, input int position);
    return probabilities[stream * 1024 + ((code - shift[stream]) % 128 + 128) % 128 * 8 + position];
  endfunction

  function automatic int value(input int stream, input int code, input int position);
    real probability;
    if (mode[stream] == ALTERNATE)
      return (code + position) % 2 == 0 ? alternate[stream] : alternate_low[stream];
    probability = (1.0 - fraction[stream]) * entry(stream, code, position)
                  + fraction[stream] * entry(stream, code - 1, position);
    return $rtoi(probability + 0.5);
  endfunction

  // Rotation r of a stream's eight bits, or -1 when they are not the step.
  function automatic int rotation_of(input logic [7:0] stream_bits);
    int found = -1;
    for (int r = 0; r < 8; r++) begin
      bit same = 1;
      for (int i = 0; i < 8; i++)
        if (stream_bits[i] !== ((i + r) % 8 >= 4)) same = 0;
      if (same) found = r;
    end
    return found;
  endfunction

  // One vote of a stream, from the rotation on its bits and the settled code.
  function automatic bit draw(input int stream, input int code, input logic [7:0] stream_bits);
    int probability;
    seen[stream] = rotation_of(stream_bits);
    case (mode[stream])
      ONES:   probability = 65535;
      ZEROS:  probability = 0;
      RANDOM: probability = HALF;
      default:
        if (seen[stream] < 0)
          probability = HALF;
        else
          probability = value(stream, code, (slot[stream] + seen[stream]) % 8);
    endcase
    return ($urandom % 65535) < probability;
  endfunction

  // A vote read in the low half of a word left the logic a cycle earlier than one in the high
  // half, so it reaches the edge port a word sooner.
  function automatic bit low_half_read(input int stream);
    return seen[stream] >= 0 && (slot[stream] + seen[stream]) % 8 < 4;
  endfunction

  // SAMPLES
  // The stage holds a word's low half while word_enable is low at the falling edge, and its high
  // half when it is high, so the word is complete at a falling edge with word_enable high.
  always @(negedge clock) begin
    if (!word_enable) begin
      low_half[0] = streams[3:0];
      low_half[1] = streams[7:4];
    end else begin
      bits[0] = {streams[3:0], low_half[0]};
      bits[1] = {streams[7:4], low_half[1]};
      for (int k = CODE_LATENCY; k > 0; k--) begin
        codes_a[k] = codes_a[k-1];
        codes_b[k] = codes_b[k-1];
      end
      codes_a[0] = int'(code_a);
      codes_b[0] = int'(code_b);
      for (int k = SAMPLE_LATENCY; k > 0; k--) begin
        votes_a[k] = votes_a[k-1];
        votes_b[k] = votes_b[k-1];
      end
      votes_a[0] = draw(0, codes_a[CODE_LATENCY], bits[0]);
      votes_b[0] = draw(1, codes_b[CODE_LATENCY], bits[1]);
      if (low_half_read(0))
        votes_a[1] = votes_a[0];
      if (low_half_read(1))
        votes_b[1] = votes_b[0];
      words_seen++;
      if (words_seen > CODE_LATENCY + SAMPLE_LATENCY) begin
        edge_a = votes_a[SAMPLE_LATENCY];
        edge_b = votes_b[SAMPLE_LATENCY];
      end
    end
  end

endmodule
