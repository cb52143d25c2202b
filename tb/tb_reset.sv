// Counts the lane logic's output bits that are ever unknown once reset has been asserted.
`timescale 1ps/1ps
module tb_reset;

  localparam int OUTPUT_BITS = 110;

  logic        clock = 1'b0;
  logic        clock_running = 1'b0;
  logic        reset_n = 1'b1;
  logic        asserted = 1'b0;              // reset has been asserted once
  logic        register_write = 1'b0;
  logic [3:0]  register_address = '0;
  logic [15:0] register_write_data = '0;
  logic [15:0] read_data;
  logic        edge_a = 1'b0;
  logic        edge_b = 1'b0;
  logic [15:0] loopback;
  logic [6:0]  code_a, code_b;
  logic [1:0]  quad_a, quad_b;
  logic [30:0] steps_a, steps_b;
  logic [3:0]  tap;
  logic [1:0]  band;
  logic [7:0]  streams;
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown_bits = '0;
  int          samples = 0;
  int          unknown_count;

  lane_logic dut (
    .clock               (clock),
    .reset_n             (reset_n),
    .register_write      (register_write),
    .register_address    (register_address),
    .register_write_data (register_write_data),
    .register_read_data  (read_data),
    .edge_a              (edge_a),
    .edge_b              (edge_b),
    .loopback            (loopback),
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

  assign loopback = dut.word;
  assign outputs = {read_data, code_a, code_b, quad_a, steps_a, quad_b, steps_b, tap, band, streams};

  always #250 if (clock_running) clock = ~clock;

  // UNKNOWN OUTPUTS
  // Each bit is tested on its own, because Icarus's $isunknown is wrong on vectors wider than
  // 32 bits.
  task automatic sample_outputs();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown_bits[i] = 1'b1;
    samples++;
  endtask

  always @(negedge clock)
    if (asserted)
      sample_outputs();

  // EDGE SAMPLES
  // A fixed pseudo-random sequence, so that the loops step during the training below.
  logic [15:0] noise = 16'hace1;

  always @(negedge clock) begin
    noise = {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
    edge_a = noise[0];
    edge_b = noise[7];
  end

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge clock);
    register_write = 1'b1;
    register_address = address;
    register_write_data = data;
    @(negedge clock);
    register_write = 1'b0;
  endtask

  // SEQUENCE
  initial begin
    // reset with the clock stopped
    #100 reset_n = 1'b0;
    asserted = 1'b1;
    #100 sample_outputs();

    clock_running = 1'b1;
    repeat (8) @(negedge clock);
    reset_n = 1'b1;
    repeat (40) @(negedge clock);

    // every register read back, a training, both patterns through the checker
    for (int address = 0; address < 16; address++) begin
      @(negedge clock);
      register_address = 4'(address);
    end
    write_register(4'h4, 16'h0009);
    write_register(4'h0, 16'h0005);
    repeat (3000) @(negedge clock);
    write_register(4'h0, 16'h0006);
    repeat (400) @(negedge clock);
    for (int address = 0; address < 16; address++) begin
      @(negedge clock);
      register_address = 4'(address);
    end

    // reset in mid-run
    @(negedge clock);
    reset_n = 1'b0;
    repeat (4) @(negedge clock);
    reset_n = 1'b1;
    repeat (40) @(negedge clock);

    unknown_count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      unknown_count += unknown_bits[i];
    $display("reset_samples = %0d", samples);
    $display("reset_unknown_outputs = %0d", unknown_count);
    $finish(0);
  end

endmodule
