// Counts errors of a word stream that breaks every recurrence, through to saturation.
`timescale 1ps/1ps
module tb_prbs_count;

  logic        clock = 1'b0;
  logic        reset_n = 1'b0;
  logic        enable = 1'b0;
  logic [15:0] error_bits;
  logic [31:0] error_count;
  logic [31:0] last_count;
  logic        primed;
  int          failures = 0;
  int          decreases = 0;
  int          words = 0;

  // An all-ones word breaks the x^7 + x^6 + 1 recurrence at every bit, so every checked word
  // weighs 16.
  prbs_check #(.ORDER(7), .TAP(6)) dut (
    .clock       (clock),
    .reset_n     (reset_n),
    .enable      (enable),
    .clear       (1'b0),
    .word        (16'hffff),
    .error_bits  (error_bits),
    .error_count (error_count),
    .primed      (primed)
  );

  always #250 clock = ~clock;

  always @(posedge clock) begin
    if (reset_n)
      enable <= ~enable;
    if (enable && primed)
      words++;
  end

  always @(posedge clock) begin
    if (error_count < last_count)
      decreases++;
    last_count <= error_count;
  end

  task automatic expect_count(input string what, input logic [31:0] expected);
    if (error_count !== expected) begin
      failures++;
      $display("FAIL %s: count %0h, expected %0h", what, error_count, expected);
    end
  endtask

  initial begin
    last_count = '0;
    repeat (3) @(posedge clock);
    reset_n = 1'b1;

    // COUNTING
    wait (primed);
    repeat (40) @(posedge clock);
    #1 enable = 1'b0;
    force enable = 1'b0;
    repeat (12) @(posedge clock);
    if (words < 10)
      failures++;
    expect_count("counting", 32'(16 * words));
    if (error_bits !== 16'hffff) begin
      failures++;
      $display("FAIL error bits %h", error_bits);
    end
    release enable;

    // SATURATION
    // The upper count is set just below full, so the next few words carry into it.
    @(negedge clock);
    dut.count_high = 28'hffffffe;
    repeat (80) @(posedge clock);
    #1;
    expect_count("saturation", 32'hffffffff);
    repeat (20) @(posedge clock);
    #1;
    expect_count("held at saturation", 32'hffffffff);

    $display("count_decreases = %0d", decreases);
    $display("failures = %0d", failures + (decreases > 0));
    $finish(0);
  end

endmodule
