// Closes both training loops around a case's vote table and checks every outcome.
`timescale 1ps/1ps
module tb_training;

  localparam int CYCLE_LIMIT = 40000;        // one training, both loops at their step limit fit
  localparam int LOCK        = 1;
  localparam int TIME_OUT    = 2;
  localparam int ANY         = -1;
  localparam int SPAN_A      = 18;
  localparam int SPAN_B      = 8;
  localparam int HALF_PERIOD = 16;
  localparam int TOLERANCE_B = 3;            // B - A against half a tank period
  localparam int STEP_LIMIT  = 128;
  localparam real LOCK_TOLERANCE = 0.501;    // codes from the flip

  localparam int TABLE  = 0;
  localparam int ONES   = 1;
  localparam int ZEROS  = 2;
  localparam int RANDOM = 3;
  localparam int ALTERNATE = 4;

  localparam int WATCHDOG_WORDS = 8192;      // the sequencer's watchdog
  localparam int NO_PATTERN_BIT = 11;        // status bit of the checker's no-pattern flag

  // REGISTER ADDRESSES
  localparam logic [3:0] CONTROL     = 4'h0;
  localparam logic [3:0] CODE_A      = 4'h1;
  localparam logic [3:0] CODE_B      = 4'h2;
  localparam logic [3:0] RESET_CODE  = 4'h3;
  localparam logic [3:0] TAP         = 4'h4;
  localparam logic [3:0] STATUS      = 4'h5;
  localparam logic [3:0] STEPS       = 4'h6;
  localparam logic [3:0] ERRORS_LOW  = 4'h7;
  localparam logic [3:0] ERRORS_HIGH = 4'h8;

  logic        clock = 1'b0;
  logic        reset_n = 1'b0;
  logic        register_write = 1'b0;
  logic [3:0]  register_address = '0;
  logic [15:0] register_write_data = '0;
  logic [15:0] read_data;
  logic        edge_a, edge_b;
  logic [15:0] corrupt = '0;
  logic        tie_loopback = 1'b0;          // loopback held at tied_word
  logic [15:0] tied_word = '0;
  logic [15:0] loopback;
  logic [6:0]  code_a, code_b;
  logic [3:0]  tap;
  logic [7:0]  streams;
  logic        word_enable;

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
    .quad_a              (),
    .steps_a             (),
    .quad_b              (),
    .steps_b             (),
    .tap                 (tap),
    .band                (),
    .streams             (streams)
  );

  assign word_enable = dut.word_enable;
  assign loopback = tie_loopback ? tied_word : dut.word ^ corrupt;

  training_channel channel (
    .clock       (clock),
    .word_enable (word_enable),
    .streams     (streams),
    .code_a      (code_a),
    .code_b      (code_b),
    .edge_a      (edge_a),
    .edge_b      (edge_b)
  );

  always #250 clock = ~clock;

  string case_path;
  int    failures = 0;
  int    cases = 0;
  string problems;
  real   flip_a4;                            // the case's own flips of position 4
  real   flip_b4;
  int    trace_file;
  bit    tracing = 1'b0;
  int    seen_at_end [2];                    // rotation on each stream as its loop ended
  int    expected_steps [2] = '{-1, -1};     // exact step counts of the next training case, -1 for any
  real   nudges [2] = '{0.0, 0.0};           // part of a code added to each stream's timing, next case
  real   alternation [2] = '{0.5, 0.5};      // vote probabilities of the ALTERNATE mode, next case

  always @(negedge dut.sequencer.busy_a)
    seen_at_end[0] = channel.seen[0];

  always @(negedge dut.sequencer.busy_b)
    seen_at_end[1] = channel.seen[1];

  // REGISTER PORT
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge clock);
    register_write = 1'b1;
    register_address = address;
    register_write_data = data;
    @(negedge clock);
    register_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge clock);
    register_address = address;
    repeat (2) @(negedge clock);
    data = read_data;
  endtask

  // A read of the count presents errors_low, which copies the count, and then errors_high.
  task automatic read_count(output int count);
    logic [15:0] data;
    read_register(ERRORS_LOW, data);
    count = data;
    read_register(ERRORS_HIGH, data);
    count += int'(data) << 16;
  endtask

  task automatic reset_lane();
    @(negedge clock);
    reset_n = 1'b0;
    register_write = 1'b0;
    corrupt = '0;
    tie_loopback = 1'b0;
    repeat (2) @(negedge clock);
    reset_n = 1'b1;
    repeat (4) @(negedge clock);
  endtask

  // Starts the sequencer and polls its busy bit through the register port.
  task automatic train(output int cycles, output bit finished);
    logic [15:0] data;
    write_register(CONTROL, 16'h0001);
    cycles = 0;
    finished = 1'b0;
    while (!finished && cycles < CYCLE_LIMIT) begin
      repeat (62) @(negedge clock);
      read_register(CONTROL, data);
      cycles += 64;
      finished = !data[0];
    end
  endtask

  // CASE TABLE
  function automatic real wrapped(input real codes);
    real folded = codes;
    while (folded >= 64.0) folded -= 128.0;
    while (folded < -64.0) folded += 128.0;
    return folded;
  endfunction

  // Code where a position's probability falls through one half, nearest to a code; -1 for none.
  function automatic real flip(input int stream, input int position, input real near);
    real best = -1.0;
    real best_distance = 1.0e9;
    for (int c = 0; c < 128; c++) begin
      int here = channel.value(stream, c, position);
      int next = channel.value(stream, (c + 1) % 128, position);
      if (here >= 32768 && next < 32768) begin
        real crossing = c + (here - 32767.5) / (here - next);
        real distance = wrapped(crossing - near);
        if (distance < 0) distance = -distance;
        if (distance < best_distance) begin
          best_distance = distance;
          best = crossing >= 128.0 ? crossing - 128.0 : crossing;
        end
      end
    end
    return best;
  endfunction

  function automatic int nearest(input real codes);
    return $rtoi(codes + 0.5 + 1024.0) - 1024;
  endfunction

  task automatic fail(input string reason);
    problems = {problems, " ", reason};
  endtask

  task automatic finish_case(input string name, input string details);
    cases++;
    if (problems.len() == 0)
      $display("case %s: pass %s", name, details);
    else begin
      failures++;
      $display("case %s: FAIL %s;%s", name, details, problems);
    end
  endtask

  // LOCK CHECKS
  // A lock must sit on a code nearest the flip of the position that it reads, inside its span. A
  // flip at a half code has two nearest codes, and the small allowance covers its rounding.
  task automatic check_lock(input string stream_name, input int stream, input int code, input int slot,
                            input int rotation, input int seen, input int home, input int span,
                            input int position, input bit second, input int steps, output real flip_code);
    int read_position = (slot + rotation) % 8;
    real distance;
    flip_code = flip(stream, read_position, code);
    distance = wrapped(code - flip_code);
    if (flip_code < 0)
      fail($sformatf("%s reads position %0d, which has no flip", stream_name, read_position));
    else if (distance > LOCK_TOLERANCE || distance < -LOCK_TOLERANCE)
      fail($sformatf("%s at %0d is %.2f codes from its flip", stream_name, code, distance));
    if (position != ANY && read_position != position)
      fail($sformatf("%s reads position %0d, not %0d", stream_name, read_position, position));
    distance = wrapped(code - home);
    if (distance > span || distance < -span)
      fail($sformatf("%s at %0d outside its span", stream_name, code));
    if (rotation != seen)
      fail($sformatf("%s rotation %0d but the streams carried %0d", stream_name, rotation, seen));
    if (second && steps < 8 + span + 1)
      fail($sformatf("%s locked in %0d steps, before a first attempt could clamp", stream_name, steps));
  endtask

  // TRAINING CASE
  task automatic training_case(input string name, input int seed, input int slot_a, input int slot_b,
                               input int shift_a, input int shift_b, input int mode_a, input int mode_b,
                               input int reset_code, input int expect_a, input int expect_b,
                               input int position_a, input bit second_a, input int position_b,
                               input bit second_b, input bit wraps);
    logic [15:0] data;
    int  cycles;
    bit  finished;
    int  home_a, home_b, start_b;
    int  lock_a, lock_b, rotation_a, rotation_b, steps_a, steps_b;
    bit  locked_a, locked_b, timed_out_a, timed_out_b;
    real flip_code_a = -1.0;
    real flip_code_b = -1.0;
    real distance;
    string details;

    problems = "";
    reset_lane();
    channel.restart(seed);
    channel.configure(0, slot_a, shift_a, mode_a);
    channel.configure(1, slot_b, shift_b, mode_b);
    for (int s = 0; s < 2; s++)
      if (nudges[s] != 0.0)
        channel.nudge(s, nudges[s]);
    if (mode_a == ALTERNATE)
      channel.alternate_votes(0, alternation[0], alternation[1]);
    if (mode_b == ALTERNATE)
      channel.alternate_votes(1, alternation[0], alternation[1]);
    nudges = '{0.0, 0.0};
    if (reset_code >= 0)
      write_register(RESET_CODE, 16'(reset_code));
    read_register(RESET_CODE, data);
    home_a = data[6:0];
    home_b = (home_a + HALF_PERIOD) % 128;

    train(cycles, finished);
    if (!finished)
      fail($sformatf("no end in %0d cycles", cycles));

    read_register(CODE_A, data);
    lock_a = data;
    read_register(CODE_B, data);
    lock_b = data;
    read_register(STATUS, data);
    {locked_a, locked_b, timed_out_a, timed_out_b} = {data[0], data[1], data[2], data[3]};
    rotation_a = data[6:4];
    rotation_b = data[10:8];
    read_register(STEPS, data);
    steps_a = data[7:0];
    steps_b = data[15:8];
    if (code_a !== 7'(lock_a) || code_b !== 7'(lock_b))
      fail("code outputs differ from the registers");
    if (steps_a > STEP_LIMIT || steps_b > STEP_LIMIT)
      fail("more steps than the limit");
    if (locked_a && timed_out_a || locked_b && timed_out_b)
      fail("lock and time-out together");
    if (expected_steps[0] >= 0 && steps_a != expected_steps[0])
      fail($sformatf("A took %0d steps, not %0d", steps_a, expected_steps[0]));
    if (expected_steps[1] >= 0 && steps_b != expected_steps[1])
      fail($sformatf("B took %0d steps, not %0d", steps_b, expected_steps[1]));
    expected_steps = '{-1, -1};

    // stream A
    if (expect_a == LOCK) begin
      if (!locked_a || timed_out_a)
        fail("A did not lock");
      else
        check_lock("A", 0, lock_a, slot_a, rotation_a, seen_at_end[0], home_a, SPAN_A, position_a,
                   second_a, steps_a, flip_code_a);
    end else begin
      if (!timed_out_a || locked_a)
        fail("A did not time out");
      if (lock_a != home_a)
        fail($sformatf("A at %0d after its time-out, not %0d", lock_a, home_a));
    end

    // stream B, started from A's code
    start_b = (lock_a + HALF_PERIOD) % 128;
    if (expect_b == LOCK) begin
      if (!locked_b || timed_out_b)
        fail("B did not lock");
      else
        check_lock("B", 1, lock_b, slot_b, rotation_b, seen_at_end[1], start_b, SPAN_B, position_b,
                   second_b, steps_b, flip_code_b);
    end else begin
      if (!timed_out_b || locked_b)
        fail("B did not time out");
      if (lock_b != home_b)
        fail($sformatf("B at %0d after its time-out, not %0d", lock_b, home_b));
    end

    if (expect_a == LOCK && expect_b == LOCK) begin
      distance = wrapped(lock_b - lock_a - HALF_PERIOD);
      if (distance > TOLERANCE_B || distance < -TOLERANCE_B)
        fail($sformatf("B - A = %0d", (lock_b - lock_a + 128) % 128));
    end
    if (wraps && !(lock_b < lock_a))
      fail("B did not pass 127");

    details = $sformatf("a=%0d b=%0d flip_a=%.2f flip_b=%.2f rotation=%0d,%0d position=%0d,%0d steps=%0d,%0d locked=%0d%0d timed_out=%0d%0d",
                        lock_a, lock_b, flip_code_a, flip_code_b, rotation_a, rotation_b,
                        (slot_a + rotation_a) % 8, (slot_b + rotation_b) % 8, steps_a, steps_b,
                        locked_a, locked_b, timed_out_a, timed_out_b);
    finish_case(name, details);
  endtask

  // CHECKER CASE
  // One bit flipped in the returned word breaks the recurrence at its own place and TAP and
  // ORDER bits later, so the checker flags three bits and counts three.
  task automatic checker_case(input string name, input bit prbs31, input int order, input int tap_bit,
                              input int place);
    logic [15:0] data;
    logic [15:0] flagged [3];
    logic [15:0] expected [3];
    int count;
    int cleared;

    problems = "";
    reset_lane();
    write_register(CONTROL, {13'd0, 1'b1, prbs31, 1'b0});
    repeat (40) @(negedge clock);
    read_count(count);
    if (count != 0)
      fail($sformatf("%0d errors on clean words", count));

    for (int w = 0; w < 3; w++)
      expected[w] = '0;
    for (int k = 0; k < 3; k++) begin
      int bit_place = place + (k == 0 ? 0 : k == 1 ? tap_bit : order);
      expected[bit_place / 16][bit_place % 16] = 1'b1;
    end

    // The word is taken at the rising edge that ends word_enable high.
    @(negedge clock);
    while (!word_enable) @(negedge clock);
    corrupt[place] = 1'b1;
    @(negedge clock);
    @(negedge clock);
    corrupt = '0;
    for (int w = 0; w < 3; w++) begin
      flagged[w] = prbs31 ? dut.checker31.error_bits : dut.checker7.error_bits;
      if (flagged[w] !== expected[w])
        fail($sformatf("word %0d flags %h, not %h", w, flagged[w], expected[w]));
      @(negedge clock);
      @(negedge clock);
    end

    repeat (8) @(negedge clock);
    read_count(count);
    if (count != 3)
      fail($sformatf("count %0d", count));
    write_register(CONTROL, {13'd0, 1'b0, prbs31, 1'b0});
    read_count(cleared);
    if (cleared != 0)
      fail("count not cleared");
    finish_case(name, $sformatf("errors=%0d place=%0d", count, place));
  endtask

  // REGISTER CASE
  task automatic expect_register(input logic [3:0] address, input logic [15:0] value, input string what);
    logic [15:0] data;
    read_register(address, data);
    if (data !== value)
      fail($sformatf("%s reads %h, not %h", what, data, value));
  endtask

  task automatic register_case();
    int cycles;
    bit finished;
    problems = "";
    reset_lane();

    // reset values
    expect_register(CONTROL, 16'h0000, "control");
    expect_register(CODE_A, 16'd92, "code A");
    expect_register(CODE_B, 16'd108, "code B");
    expect_register(RESET_CODE, 16'd92, "reset code");
    expect_register(TAP, 16'h0000, "tap");
    expect_register(STATUS, 16'h0000, "status");
    expect_register(STEPS, 16'h0000, "steps");
    expect_register(ERRORS_LOW, 16'h0000, "errors low");
    expect_register(ERRORS_HIGH, 16'h0000, "errors high");
    if (code_a !== 7'd92 || code_b !== 7'd108 || tap !== 4'd0)
      fail("outputs at reset");

    // read and write
    write_register(TAP, 16'hfffa);
    expect_register(TAP, 16'h000a, "tap");
    if (tap !== 4'ha)
      fail("tap output");
    write_register(RESET_CODE, 16'd120);
    expect_register(RESET_CODE, 16'd120, "reset code");
    expect_register(CODE_A, 16'd120, "code A at home");
    expect_register(CODE_B, 16'd8, "code B at home");
    write_register(CONTROL, 16'h0006);
    expect_register(CONTROL, 16'h0006, "control");
    write_register(CONTROL, 16'h0000);

    // code override
    write_register(CODE_A, 16'd40);
    write_register(CODE_B, 16'd127);
    expect_register(CODE_A, 16'd40, "code A override");
    expect_register(CODE_B, 16'd127, "code B override");
    if (code_a !== 7'd40 || code_b !== 7'd127)
      fail("code outputs after override");

    // read-only and unused addresses
    write_register(STATUS, 16'hffff);
    write_register(STEPS, 16'hffff);
    write_register(4'hf, 16'hffff);
    expect_register(STATUS, 16'h0000, "status after a write");
    expect_register(STEPS, 16'h0000, "steps after a write");
    expect_register(4'hf, 16'h0000, "unused address");
    expect_register(TAP, 16'h000a, "tap after other writes");

    // code writes are dropped while training
    channel.restart(99);
    channel.configure(0, 0, 0, ZEROS);
    channel.configure(1, 0, 0, ZEROS);
    write_register(CONTROL, 16'h0001);
    repeat (20) @(negedge clock);
    expect_register(CONTROL, 16'h0001, "busy");
    write_register(CODE_A, 16'd5);
    write_register(CODE_B, 16'd5);
    if (code_a === 7'd5 || code_b === 7'd5)
      fail("code written during training");
    cycles = 0;
    finished = 0;
    while (!finished && cycles < CYCLE_LIMIT) begin
      logic [15:0] data;
      repeat (62) @(negedge clock);
      read_register(CONTROL, data);
      cycles += 64;
      finished = !data[0];
    end
    expect_register(STATUS, 16'h000c, "status after two time-outs");
    expect_register(CODE_A, 16'd120, "code A after a time-out");
    expect_register(CODE_B, 16'd8, "code B after a time-out");
    finish_case("registers", "");
  endtask

  // DEAD LOOPBACK
  // A loopback tied low satisfies every recurrence, so it must raise the no-pattern flag or count.
  // It is tied before the checker starts, so no change from PRBS words to zeros is counted.
  task automatic dead_loopback_case(input string name, input bit prbs31);
    logic [15:0] data;
    int count;
    bit flagged;

    problems = "";
    reset_lane();
    write_register(CONTROL, {13'd0, 1'b1, prbs31, 1'b0});
    repeat (40) @(negedge clock);
    read_register(STATUS, data);
    if (data[NO_PATTERN_BIT])
      fail("no-pattern flag on clean words");
    write_register(CONTROL, {13'd0, 1'b0, prbs31, 1'b0});
    tie_loopback = 1'b1;
    tied_word = '0;
    write_register(CONTROL, {13'd0, 1'b1, prbs31, 1'b0});
    repeat (40) @(negedge clock);
    read_count(count);
    read_register(STATUS, data);
    flagged = data[NO_PATTERN_BIT];
    if (count == 0 && !flagged)
      fail("a loopback tied low reads as an error-free link");
    write_register(CONTROL, {13'd0, 1'b0, prbs31, 1'b0});
    read_register(STATUS, data);
    if (data[NO_PATTERN_BIT])
      fail("no-pattern flag not cleared with check");
    finish_case(name, $sformatf("errors=%0d no_pattern=%0d", count, flagged));
  endtask

  // COUNT READ ACROSS A CARRY
  // An all-ones loopback breaks the PRBS7 recurrence at every bit, so the count grows by 16 a word.
  // The upper count is set just below a carry into bit 16 as the read of errors_low begins.
  task automatic count_carry_case();
    logic [15:0] data;
    logic [31:0] earlier, later, count;

    problems = "";
    reset_lane();
    write_register(CONTROL, 16'h0004);
    tie_loopback = 1'b1;
    tied_word = '1;
    repeat (40) @(negedge clock);
    @(negedge clock);
    dut.checker7.count_high = 28'h0ffe;
    #1 earlier = dut.checker7.error_count;
    read_register(ERRORS_LOW, data);
    count[15:0] = data;
    read_register(ERRORS_HIGH, data);
    count[31:16] = data;
    later = dut.checker7.error_count;
    if (later[31:16] == earlier[31:16])
      fail($sformatf("no carry between the reads (%h to %h)", earlier, later));
    if (count < earlier || count > later)
      fail($sformatf("count %h outside %h to %h", count, earlier, later));
    finish_case("count_carry", $sformatf("count=%h earlier=%h later=%h", count, earlier, later));
  endtask

  // EMPTY STATE AND WATCHDOG
  // The empty case clears loop A's state in the middle of its training, and the state must return
  // home by itself. The watchdog case keeps loop A's votes from ever completing, and the
  // sequencer's watchdog must send both loops home.
  task automatic recovery_case(input string name, input bit jam);
    logic [15:0] data;
    int cycles;
    bit finished;
    realtime started;
    int elapsed;

    problems = "";
    reset_lane();
    channel.restart(7);
    channel.configure(0, 2, 0, TABLE);
    channel.configure(1, 2, 0, TABLE);
    write_register(CONTROL, 16'h0001);
    started = $realtime;
    repeat (400) @(negedge clock);
    if (!dut.sequencer.busy_a)
      fail("A not training when disturbed");
    if (jam)
      force dut.sequencer.loop_a.vote_last = 1'b0;
    else
      dut.sequencer.loop_a.phase = '0;
    cycles = 0;
    finished = 1'b0;
    while (!finished && cycles < CYCLE_LIMIT) begin
      repeat (62) @(negedge clock);
      read_register(CONTROL, data);
      cycles += 64;
      finished = !data[0];
    end
    release dut.sequencer.loop_a.vote_last;
    elapsed = $rtoi(($realtime - started) / 500.0);
    if (!finished)
      fail($sformatf("sequencer still training after %0d cycles", cycles));
    if (jam && elapsed < 2 * WATCHDOG_WORDS)
      fail($sformatf("ended %0d cycles after the start, before the watchdog", elapsed));
    if (!jam && elapsed >= 2 * WATCHDOG_WORDS)
      fail("the empty state returned only through the watchdog");
    if (dut.sequencer.busy_a || dut.sequencer.busy_b)
      fail("a loop still busy");
    read_register(STATUS, data);
    if (!data[2] || data[0])
      fail($sformatf("A not timed out (status %h)", data));
    if (jam && (!data[3] || data[1]))
      fail($sformatf("B not sent home by the watchdog (status %h)", data));
    read_register(CODE_A, data);
    if (data != 16'd92)
      fail($sformatf("A at %0d, not home", data));
    finish_case(name, $sformatf("cycles=%0d", elapsed));
  endtask

  // CONTROL WRITES
  // A train write leaves prbs31 and check as they were, and a new training clears both loops'
  // flags of the last one before A's end.
  task automatic control_case();
    logic [15:0] data;
    int cycles;
    bit finished;

    problems = "";
    reset_lane();
    channel.restart(11);
    channel.configure(0, 0, 0, TABLE);
    channel.configure(1, 0, 0, ZEROS);
    write_register(CONTROL, 16'h0006);
    train(cycles, finished);
    read_register(CONTROL, data);
    if (data != 16'h0006)
      fail($sformatf("control %h after a train write, not 0006", data));
    read_register(STATUS, data);
    if (data[3:0] != 4'b1001)
      fail($sformatf("status %h after A locked and B timed out", data));
    channel.configure(0, 0, 0, ZEROS);
    write_register(CONTROL, 16'h0001);
    repeat (20) @(negedge clock);
    read_register(STATUS, data);
    if (data[3:0] != 4'b0000)
      fail($sformatf("flags %b of the last training kept at the start of this one", data[3:0]));
    finish_case("control_writes", "");
  endtask

  // SINGLE TRAINING FOR THE PYTHON RUNNER
  task automatic single_training();
    int slot = 0, slot_b_offset = 0, seed = 1, shift_a = 0, shift_b = 0, tap_code = -1, reset_code = -1;
    int cycles;
    bit finished;
    string trace_path = "trace.txt";
    logic [15:0] data;
    void'($value$plusargs("slot=%d", slot));
    void'($value$plusargs("slot_b_offset=%d", slot_b_offset));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("shift_a=%d", shift_a));
    void'($value$plusargs("shift_b=%d", shift_b));
    void'($value$plusargs("tap=%d", tap_code));
    void'($value$plusargs("reset_code=%d", reset_code));
    void'($value$plusargs("trace=%s", trace_path));
    trace_file = $fopen(trace_path, "w");
    if (trace_file == 0)
      $fatal(1, "cannot write %s", trace_path);

    reset_lane();
    channel.restart(seed);
    channel.configure(0, slot % 8, shift_a, TABLE);
    channel.configure(1, (slot + slot_b_offset) % 8, shift_b, TABLE);
    if (tap_code >= 0)
      write_register(TAP, 16'(tap_code));
    if (reset_code >= 0)
      write_register(RESET_CODE, 16'(reset_code));
    tracing = 1'b1;
    train(cycles, finished);
    tracing = 1'b0;
    $fclose(trace_file);

    $display("finished = %0d", finished);
    $display("cycles = %0d", cycles);
    read_register(RESET_CODE, data);
    $display("reset_code_a = %0d", data);
    read_register(CODE_A, data);
    $display("code_a = %0d", data);
    read_register(CODE_B, data);
    $display("code_b = %0d", data);
    read_register(STATUS, data);
    $display("locked_a = %0d", data[0]);
    $display("locked_b = %0d", data[1]);
    $display("timeout_a = %0d", data[2]);
    $display("timeout_b = %0d", data[3]);
    $display("rotation_a = %0d", data[6:4]);
    $display("rotation_b = %0d", data[10:8]);
    read_register(STEPS, data);
    $display("steps_a = %0d", data[7:0]);
    $display("steps_b = %0d", data[15:8]);
    read_register(TAP, data);
    $display("tap_code = %0d", data);
  endtask

  // TRACE
  // A step's code is still on the loop's output in the cycle after its last vote.
  always @(negedge clock)
    if (tracing) begin
      if (dut.step_done_a)
        $fdisplay(trace_file, "%0d A %0d", dut.step_count_a + 1, code_a);
      if (dut.step_done_b)
        $fdisplay(trace_file, "%0d B %0d", dut.step_count_b + 1, code_b);
    end

  // SEQUENCE
  initial begin
    int unknown;
    int seed;
    int reset_a;
    int nominal, low, high;
    logic [15:0] data;
    if (!$value$plusargs("case=%s", case_path))
      $fatal(1, "no +case=PATH");
    channel.load(case_path, unknown);
    if (unknown != 0)
      $fatal(1, "%0d entries of %s missing or unknown", unknown, case_path);

    if ($test$plusargs("single")) begin
      single_training();
      $finish(0);
    end

    reset_lane();
    read_register(RESET_CODE, data);
    reset_a = data[6:0];
    seed = 1;
    flip_a4 = flip(0, 4, reset_a);
    flip_b4 = flip(1, 4, flip_a4 + HALF_PERIOD);
    $display("case_flip_a_x100 = %0d", nearest(flip_a4 * 100.0));
    $display("case_flip_b_x100 = %0d", nearest(flip_b4 * 100.0));
    if (flip_a4 < 0 || flip_b4 < 0)
      $fatal(1, "the case has no flip of position 4");

    // every read slot, the case's own timing
    for (int slot = 0; slot < 8; slot++)
      training_case($sformatf("slot_%0d", slot), seed++, slot, slot, 0, 0, TABLE, TABLE, -1, LOCK, LOCK,
                    ANY, 0, ANY, 0, 0);

    // B read one boundary later than A
    training_case("b_next_slot_0", seed++, 0, 1, 0, 0, TABLE, TABLE, -1, LOCK, LOCK, ANY, 0, ANY, 0, 0);
    training_case("b_next_slot_7", seed++, 7, 0, 0, 0, TABLE, TABLE, -1, LOCK, LOCK, ANY, 0, ANY, 0, 0);

    // ends of A's span
    // A flip 16 codes below the start has its alias one bit (32 codes) up, inside the span, and
    // the first rotation tried locks there. The lowest lock on position 4 is about 14 codes down.
    high = nearest(reset_a + 16 - flip_a4);
    low = nearest(reset_a - 16 - flip_a4);
    training_case("span_high", seed++, 2, 2, high, high, TABLE, TABLE, -1, LOCK, LOCK, 4, 0, ANY, 0, 0);
    training_case("span_low", seed++, 2, 2, low, low, TABLE, TABLE, -1, LOCK, LOCK, 5, 0, ANY, 0, 0);

    // S2 alias: the first rotation clamps and the second locks
    low = nearest(reset_a - 12 - flip_a4);
    training_case("alias_a_far", seed++, 5, 5, low, low, TABLE, TABLE, -1, LOCK, LOCK, 4, 1, ANY, 0, 0);
    low = nearest(reset_a - 3 - flip_a4);
    training_case("alias_a_near", seed++, 1, 1, low, low, TABLE, TABLE, -1, LOCK, LOCK, 4, 1, ANY, 0, 0);
    nominal = nearest(reset_a + 3 - flip_a4);
    low = nearest(flip_a4 + nominal + HALF_PERIOD - 3 - flip_b4);
    training_case("alias_b", seed++, 3, 3, nominal, low, TABLE, TABLE, -1, LOCK, LOCK, 4, 0, 4, 1, 0);
    training_case("alias_b_next_slot", seed++, 3, 4, nominal, low, TABLE, TABLE, -1, LOCK, LOCK, 4, 0, 4, 1, 0);

    // codes wrap past 127
    nominal = nearest(123 - flip_a4);
    training_case("wrap", seed++, 6, 6, nominal, nominal, TABLE, TABLE, 120, LOCK, LOCK, ANY, 0, ANY, 0, 1);

    // flips away from a half code
    nudges = '{0.5, 0.5};
    training_case("flip_whole_code", seed++, 4, 4, 0, 0, TABLE, TABLE, -1, LOCK, LOCK, 4, 0, ANY, 0, 0);
    nudges = '{0.7, 0.7};
    training_case("flip_fifth_above", seed++, 4, 4, 0, 0, TABLE, TABLE, -1, LOCK, LOCK, 4, 0, ANY, 0, 0);
    nudges = '{0.3, 0.3};
    training_case("flip_fifth_below", seed++, 4, 4, 0, 0, TABLE, TABLE, -1, LOCK, LOCK, 4, 0, ANY, 0, 0);

    // votes that alternate from code to code, weak and strong
    alternation = '{0.6, 0.4};
    expected_steps = '{STEP_LIMIT, STEP_LIMIT};
    training_case("alternate_60_40", seed++, 0, 0, 0, 0, ALTERNATE, ALTERNATE, -1, TIME_OUT, TIME_OUT,
                  ANY, 0, ANY, 0, 0);
    alternation = '{0.8, 0.2};
    training_case("alternate_80_20", seed++, 0, 0, 0, 0, ALTERNATE, ALTERNATE, -1, LOCK, LOCK,
                  ANY, 0, ANY, 0, 0);
    // Only the codes that step up vote strongly, so every lock rests on one strong side.
    alternation = '{0.97, 0.35};
    training_case("alternate_one_strong", seed++, 0, 0, 0, 0, ALTERNATE, ALTERNATE, -1, LOCK, LOCK,
                  ANY, 0, ANY, 0, 0);

    // votes without timing
    // A stuck sampler gives the same vote at every rotation, so the scan finds no change and
    // ends after its eight steps.
    expected_steps = '{8, 8};
    training_case("stuck_ones", seed++, 0, 0, 0, 0, ONES, ONES, -1, TIME_OUT, TIME_OUT, ANY, 0, ANY, 0, 0);
    expected_steps = '{8, 8};
    training_case("stuck_zeros", seed++, 0, 0, 0, 0, ZEROS, ZEROS, -1, TIME_OUT, TIME_OUT, ANY, 0, ANY, 0, 0);
    training_case("no_edges", seed++, 0, 0, 0, 0, RANDOM, RANDOM, -1, TIME_OUT, TIME_OUT, ANY, 0, ANY, 0, 0);
    training_case("no_edges_b", seed++, 4, 4, 0, 0, TABLE, RANDOM, -1, LOCK, TIME_OUT, ANY, 0, ANY, 0, 0);
    // B trains from its own reset code, so its timing is placed 3 codes above it.
    nominal = nearest(reset_a + HALF_PERIOD + 3 - flip_b4);
    training_case("stuck_a", seed++, 4, 4, 0, nominal, ZEROS, TABLE, -1, TIME_OUT, LOCK, ANY, 0, ANY, 0, 0);

    // checker and registers
    checker_case("prbs7_checker", 1'b0, 7, 6, 3);
    checker_case("prbs31_checker", 1'b1, 31, 28, 5);
    dead_loopback_case("prbs7_loopback_low", 1'b0);
    dead_loopback_case("prbs31_loopback_low", 1'b1);
    count_carry_case();
    register_case();
    control_case();

    // recovery of a jammed training
    recovery_case("empty_state", 1'b0);
    recovery_case("watchdog", 1'b1);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
