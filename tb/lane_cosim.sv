// Runs the lane logic inside ngspice and records the PRBS bits that it sends.
`timescale 1ps/1ps
module lane_cosim (
  input  logic [1:0] control,      // clock in [1], reset_n in [0]
  output logic [7:0] streams
);

  logic        words_started = 1'b0;
  logic [15:0] read_data;
  logic [6:0]  code_a;
  logic [6:0]  code_b;
  logic [3:0]  tap;
  string       file_name = "sent_bits.txt";
  int          file;

  // The register port stays idle, so the lane sends PRBS from reset and never trains.
  lane_logic lane (
    .clock               (control[1]),
    .reset_n             (control[0]),
    .register_write      (1'b0),
    .register_address    (4'd0),
    .register_write_data (16'd0),
    .register_read_data  (read_data),
    .edge_a              (1'b0),
    .edge_b              (1'b0),
    .loopback            (16'd0),
    .code_a              (code_a),
    .code_b              (code_b),
    .quad_a              (),
    .steps_a             (),
    .quad_b              (),
    .steps_b             (),
    .tap                 (tap),
    .band                (),
    .streams             (streams)
  );

  // SENT BITS FILE
  // The plusarg takes a colon, because ngspice reads an equals sign in a .model line as a
  // parameter. The file is flushed after every word because ngspice ends the run without $finish.
  // PRBS31 is forced onto the pattern select from time zero, since a register write would
  // come after the first PRBS7 words.
  initial begin
    if ($test$plusargs("prbs31"))
      force lane.registers.prbs31 = 1'b1;
    void'($value$plusargs("sent_bits:%s", file_name));
    file = $fopen(file_name, "w");
  end

  // One bit a line, in time order, from the first PRBS word on.
  always @(posedge control[1]) begin
    if (!lane.reset_n_sync)
      words_started <= 1'b0;
    else if (lane.word_enable)
      words_started <= 1'b1;
    else if (words_started) begin
      for (int i = 0; i < 16; i++)
        $fdisplay(file, "%0d", lane.word[i]);
      $fflush(file);
    end
  end

endmodule
