// Checks the PRBS generators, the checkers and the 16:8 stage against serial reference sequences.
`timescale 1ps/1ps
module tb_lane_logic;

  localparam int BITS = 4096;

  logic        clock = 1'b0;
  logic        reset_n = 1'b1;
  logic        register_write = 1'b0;
  logic [3:0]  register_address = '0;
  logic [15:0] register_write_data = '0;
  logic [15:0] read_data;
  logic [6:0]  code_a, code_b;
  logic [1:0]  quad_a, quad_b;
  logic [30:0] steps_a, steps_b;
  logic [3:0]  tap;
  logic [1:0]  band;
  logic [7:0]  streams;
  int          failures = 0;
  int          unknowns = 0;

  lane_logic dut (
    .clock               (clock),
    .reset_n             (reset_n),
    .register_write      (register_write),
    .register_address    (register_address),
    .register_write_data (register_write_data),
    .register_read_data  (read_data),
    .edge_a              (1'b0),
    .edge_b              (1'b0),
    .loopback            (16'd0),
    .code_a              (code_a),
    .code_b              (code_b),
    .quad_a              (quad_a),
    .steps_a             (steps_a),
    .quad_b              (quad_b),
    .steps_b             (steps_b),
    .tap                 (tap),
    .band                (band),
    .streams             (streams)
  );

  always #250 clock = ~clock;

  // CHECKERS ON THE GENERATED WORDS
  logic        check_reset_n = 1'b1;
  logic [15:0] corrupt = '0;
  logic [15:0] errors7, errors31;
  logic [31:0] count7, count31;
  logic        primed7, primed31;

  prbs_check #(.ORDER(7), .TAP(6)) checker7 (
    .clock (clock), .reset_n (check_reset_n), .enable (dut.word_enable), .clear (1'b0),
    .word (dut.word_prbs7 ^ corrupt), .error_bits (errors7), .error_count (count7), .primed (primed7)
  );

  prbs_check #(.ORDER(31), .TAP(28)) checker31 (
    .clock (clock), .reset_n (check_reset_n), .enable (dut.word_enable), .clear (1'b0),
    .word (dut.word_prbs31 ^ corrupt), .error_bits (errors31), .error_count (count31), .primed (primed31)
  );

  // UNKNOWN OUTPUTS
  // Icarus 13 returns true from $isunknown on a fully known vector wider than 32 bits, so the
  // XOR reduction, which is unknown when any bit is, is used instead.
  always @(negedge clock)
    if ($time > 2 && (^{streams, code_a, code_b, quad_a, steps_a, quad_b, steps_b, tap, band, read_data,
                        errors7, errors31, count7, count31, primed7, primed31}) === 1'bx)
      unknowns++;

  // INTERPOLATOR LINES
  // The lines must show the code of the previous clock, and in reset the decode of the reset code.
  logic [6:0] held_code_a, held_code_b;
  int         line_mismatches = 0;

  function automatic logic [32:0] lines_of(input logic [6:0] code);
    logic [32:0] lines;
    lines[32:31] = code[6:5];
    for (int j = 0; j < 31; j++)
      lines[j] = j < code[4:0];
    return lines;
  endfunction

  always @(posedge clock) begin
    held_code_a <= code_a;
    held_code_b <= code_b;
  end

  always @(negedge clock)
    if ($time > 2 && ({quad_a, steps_a} !== lines_of(held_code_a)
                      || {quad_b, steps_b} !== lines_of(held_code_b)))
      line_mismatches++;

  // RECEIVED SEQUENCE
  // Streams are read on the falling edge, where the 270 degree launch flops take streams 0, 1, 4
  // and 5 and which lies half a cycle after streams 2, 3, 6 and 7 launch.
  bit received [$];

  always @(negedge clock)
    for (int i = 0; i < 4; i++) begin
      received.push_back(streams[i]);
      received.push_back(streams[4+i]);
    end

  // SERIAL REFERENCE
  bit expected [$];

  task automatic reference(input int order, input int tap);
    bit [30:0] state = '1;
    bit        feedback;
    expected = {};
    for (int n = 0; n < BITS; n++) begin
      feedback = state[order-1] ^ state[tap-1];
      state = {state[29:0], feedback};
      expected.push_back(feedback);
    end
  endtask

  task automatic compare(input string name, input int order, input int tap);
    int offset = -1;
    int mismatches = 0;
    int same;
    reference(order, tap);
    for (int k = 0; k < 64 && offset < 0; k++) begin
      same = 1;
      for (int n = 0; n < 256; n++)
        if (received[k+n] !== expected[n]) same = 0;
      if (same) offset = k;
    end
    if (offset < 0) begin
      $display("%s: no alignment with the reference", name);
      failures++;
      return;
    end
    for (int n = 0; n < offset; n++)
      if (received[n] !== 1'b0) mismatches++;
    for (int n = 0; n + offset < received.size() && n < BITS; n++)
      if (received[n+offset] !== expected[n]) mismatches++;
    $display("%s_offset_bits = %0d", name, offset);
    $display("%s_mismatches = %0d", name, mismatches);
    if (mismatches != 0) failures++;
  endtask

  task automatic expect_count(input string name, input logic [31:0] count, input int expected);
    $display("%s = %0d", name, count);
    if (count != expected) failures++;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge clock);
    register_write = 1'b1;
    register_address = address;
    register_write_data = data;
    @(negedge clock);
    register_write = 1'b0;
    register_address = '0;
  endtask

  // Read data follows the address by two cycles.
  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge clock);
    register_address = address;
    repeat (2) @(posedge clock);
    @(negedge clock);
    data = read_data;
    register_address = '0;
  endtask

  int band_mismatches = 0;

  task automatic expect_band(input string step, input logic [1:0] expected);
    logic [15:0] data;
    read_register(4'h9, data);
    if (data !== 16'(expected) || band !== expected) begin
      $display("band after %s reads %h with output %b", step, data, band);
      band_mismatches++;
    end
  endtask

  logic [6:0] written_codes [6] = '{7'd0, 7'd31, 7'd32, 7'd63, 7'd100, 7'd127};

  // SEQUENCE
  initial begin
    #1 reset_n = 1'b0;
    check_reset_n = 1'b0;
    #1;
    if (streams !== 8'h00) begin
      $display("streams not reset");
      failures++;
    end
    repeat (4) @(posedge clock);
    #100 reset_n = 1'b1;
    received = {};

    // Checkers start once the generators run, so they never sync on the reset word.
    repeat (8) @(posedge clock);
    #100 check_reset_n = 1'b1;

    // PRBS7 through the stage, clean checkers
    repeat (BITS / 8 + 40) @(posedge clock);
    compare("prbs7", 7, 6);
    expect_count("prbs7_clean_errors", count7, 0);
    expect_count("prbs31_clean_errors", count31, 0);
    if (!primed7 || !primed31) begin
      $display("checkers not primed");
      failures++;
    end

    // One wrong bit counts three
    @(negedge clock);
    wait (dut.word_enable == 1'b0);
    @(negedge clock);
    corrupt = 16'h0010;
    @(negedge clock);
    @(negedge clock);
    corrupt = '0;
    // The count follows the last flagged word by five cycles.
    repeat (14) @(posedge clock);
    expect_count("prbs7_single_errors", count7, 3);
    expect_count("prbs31_single_errors", count31, 3);

    // PRBS31 after a fresh reset
    // The select is written in the first cycle after the reset release, ahead of the first
    // PRBS word at the stage.
    @(negedge clock);
    reset_n = 1'b0;
    received = {};
    @(negedge clock);
    if (streams !== 8'h00) begin
      $display("streams not reset");
      failures++;
    end
    repeat (3) @(posedge clock);
    #100 reset_n = 1'b1;
    received = {};
    @(posedge dut.reset_n_sync);
    @(negedge clock);
    register_write = 1'b1;
    register_write_data = 16'h0002;
    @(negedge clock);
    register_write = 1'b0;
    repeat (BITS / 8 + 40) @(posedge clock);
    compare("prbs31", 31, 28);

    // Code writes through the register port
    // They come after the last reset, which would change the codes between two checks.
    foreach (written_codes[i]) begin
      write_register(4'h1, 16'(written_codes[i]));
      write_register(4'h2, 16'(7'd127 - written_codes[i]));
      repeat (2) @(negedge clock);
      if (code_a !== written_codes[i] || code_b !== 7'd127 - written_codes[i]) begin
        $display("code write %0d not taken", written_codes[i]);
        failures++;
      end
    end

    // Band register
    // The last reset lies ahead of the code writes, and nothing has written the band since.
    expect_band("reset", 2'd1);
    for (int value = 0; value < 4; value++) begin
      write_register(4'h9, 16'(value));
      expect_band($sformatf("write %h", 16'(value)), 2'(value));
    end
    for (int value = 3; value >= 0; value--) begin
      write_register(4'h9, 16'hfffc | 16'(value));
      expect_band($sformatf("write %h", 16'hfffc | 16'(value)), 2'(value));
    end
    $display("band_mismatches = %0d", band_mismatches);
    if (band_mismatches != 0) failures++;

    $display("line_mismatches = %0d", line_mismatches);
    if (line_mismatches != 0) failures++;

    $display("reset_unknown_outputs = %0d", unknowns);
    if (unknowns != 0) failures++;
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
