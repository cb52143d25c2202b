// Runs the lane logic inside ngspice and records the PRBS bits that it sends.
`timescale 1ps/1ps
module lane_cosim (
  input  logic [1:0] control,      // clock in [1], reset_n in [0]
  output logic [7:0] streams
);

  logic  prbs31 = 1'b0;
  logic  words_started = 1'b0;
  string file_name = "sent_bits.txt";
  int    file;

  lane_logic lane (
    .clock    (control[1]),
    .reset_n  (control[0]),
    .prbs31   (prbs31),
    .rotation (6'd0),
    .streams  (streams)
  );

  // SENT BITS FILE
  // The plusarg takes a colon, because ngspice reads an equals sign in a .model line as a
  // parameter. The file is flushed after every word because ngspice ends the run without $finish.
  initial begin
    if ($test$plusargs("prbs31"))
      prbs31 = 1'b1;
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
