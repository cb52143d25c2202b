// Checks the interpolator decoder's lines for every code, in reset and on the clock edge.
`timescale 1ps/1ps
module tb_interpolator_decode;

  localparam int         CODES      = 128;
  localparam logic [6:0] RESET_CODE = 7'd92;
  localparam int         STDERR     = 32'h8000_0002;

  logic        clock = 1'b0;
  logic        reset_n = 1'b1;
  logic [6:0]  code = 7'd5;                  // differs from the reset code
  logic [1:0]  quad;
  logic [30:0] steps;
  int          cases = 0;
  int          failures = 0;
  string       file_name = "decode_lines.txt";
  int          file;

  interpolator_decode #(.RESET_CODE(RESET_CODE)) dut (
    .clock   (clock),
    .reset_n (reset_n),
    .code    (code),
    .quad    (quad),
    .steps   (steps)
  );

  always #250 clock = ~clock;

  // REFERENCE
  function automatic logic [32:0] reference(input int value);
    logic [32:0] lines;
    lines[32:31] = 2'(value / 32);
    for (int j = 0; j < 31; j++)
      lines[j] = j < value % 32;
    return lines;
  endfunction

  // Details go to stderr, because the logic bench reads nothing but figures on stdout.
  task automatic expect_lines(input int value, input string when);
    if ({quad, steps} !== reference(value)) begin
      $fdisplay(STDERR, "code %0d %s: quad %b steps %b", value, when, quad, steps);
      failures++;
    end
  endtask

  // One line a code: the code, quad1 quad0, then s0 to s30.
  task automatic record(input int value);
    string step_text = "";
    for (int j = 0; j < 31; j++)
      step_text = {step_text, steps[j] ? "1" : "0"};
    $fdisplay(file, "%0d %b%b %s", value, quad[1], quad[0], step_text);
  endtask

  // SEQUENCE
  initial begin
    int value;
    int previous;

    void'($value$plusargs("lines:%s", file_name));
    file = $fopen(file_name, "w");
    if (file == 0) begin
      $fdisplay(STDERR, "cannot open %s", file_name);
      $finish(1);
    end

    // reset holds the reset code's lines against a different code and a running clock
    #1 reset_n = 1'b0;
    #100 expect_lines(RESET_CODE, "in reset");
    repeat (3) @(posedge clock);
    #100 expect_lines(RESET_CODE, "in reset after clock edges");
    @(negedge clock);
    reset_n = 1'b1;
    #100 expect_lines(RESET_CODE, "after reset release, before a clock edge");
    @(posedge clock);
    #100 expect_lines(code, "at the first clock edge after reset release");
    previous = code;

    // Codes are taken in a scrambled order, so that both the quadrant and the step change
    // between neighbours. 45 is odd, so every code comes once.
    for (int k = 0; k < CODES; k++) begin
      value = (45 * k + 7) % CODES;
      @(negedge clock);
      code = 7'(value);
      #100 expect_lines(previous, "before the clock edge");
      @(posedge clock);
      #100 expect_lines(value, "after the clock edge");
      record(value);
      previous = value;
      cases++;
    end

    // reset in mid-run
    @(negedge clock);
    reset_n = 1'b0;
    #100 expect_lines(RESET_CODE, "in a second reset");

    $fclose(file);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
