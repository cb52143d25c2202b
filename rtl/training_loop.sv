// Steps one interpolator code until its edge sampler sits on the rising edge of the training step.
`timescale 1ps/1ps
module training_loop #(
  parameter int         SPAN       = 18,     // codes either side of the start code
  parameter logic [6:0] RESET_CODE          // home code in reset
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       word_enable,
  input  logic       start,                  // one-cycle pulse
  input  logic       clear,                  // one-cycle pulse, drops locked and timed_out
  input  logic       abort,                  // one-cycle pulse, sends the loop home timed out
  input  logic [6:0] start_code,
  input  logic [6:0] home_code,              // code while untrained and after a time-out
  input  logic       override,               // register write of the code
  input  logic [6:0] override_code,
  input  logic       sample,                 // edge sample, read once a word
  output logic [6:0] code,
  output logic [2:0] rotation,
  output logic       busy,
  output logic       locked,
  output logic       timed_out,
  output logic [7:0] steps,
  output logic       step_done               // high for one cycle after each step's votes
);

  localparam int VOTES      = 32;
  localparam int MAJORITY   = 16;            // more ones than this moves the code up
  localparam int STRONG     = 24;
  localparam int REVERSALS  = 8;
  localparam int STEP_LIMIT = 128;

  localparam logic signed [5:0] OFFSET_HIGH = 6'(SPAN);
  localparam logic signed [5:0] OFFSET_LOW  = -6'(SPAN);

  // The first eight samples after every code or rotation change are dropped. The interpolator
  // settles within 1.5 ns and the pattern reaches the hand-over flip-flop about four words after
  // it leaves the logic, with one more word in the code and stream registers, so eight words
  // cover both with margin.
  localparam int SETTLE = 8;

  typedef enum logic [3:0] {HOME, HOLD, VOTE, SCAN_NEXT, SCAN_END, PICK, DECIDE, RECORD, SUM, JUDGE, CHECK} state_t;

  logic [CHECK:HOME] phase;                  // one-hot state
  logic [CHECK:HOME] phase_next;
  logic              empty;                  // no state bit set
  logic [6:0]        held_code;              // code when not at home
  logic [6:0]        base;                   // start code of this training
  logic signed [5:0] offset;
  logic [3:0]        settle_count;
  logic [5:0]        vote_count;
  logic [5:0]        ones;
  logic [5:0]        tally;                  // ones of the last step
  logic              scanning;
  logic [7:0]        scan_votes;             // majority of each rotation at the start code
  logic [2:0]        change;                 // rotation r1, a 0 before a 1 in scan_votes
  logic              attempt;                // 0 tries change + 1, 1 tries change
  logic              previous_up;
  logic              have_previous;
  logic signed [5:0] history_offset [REVERSALS];
  logic [5:0]        history_strength [REVERSALS];
  logic [3:0]        history_count;
  logic              vote_last;              // the next vote read completes the step
  logic [7:0]        steps_next;             // steps + 1, a cycle late
  logic              scan_changed;           // change_found, change_rotation and the rotation
  logic [2:0]        scan_change;            // after it, registered for PICK
  logic [2:0]        scan_first;
  logic              step_up;                // decision of the last step
  logic [5:0]        step_strength;
  logic signed [5:0] step_offset;            // offset that the step moves to
  logic              step_clamped;
  logic [6:0]        step_code;              // code at step_offset
  logic              history_shift;          // reversal to record

  // VOTE COUNT
  logic       votes_complete;
  logic [5:0] ones_total;

  assign votes_complete = vote_last && word_enable;
  assign ones_total = ones + 6'(sample);

  // SCAN CHANGE
  logic       change_found;
  logic [2:0] change_rotation;

  always_comb begin
    change_found = 1'b0;
    change_rotation = '0;
    for (int r = 7; r >= 0; r--)
      if (!scan_votes[r] && scan_votes[(r + 1) % 8]) begin
        change_found = 1'b1;
        change_rotation = 3'(r);
      end
  end

  // STEP DECISION
  logic              up;
  logic              reversal;
  logic [5:0]        strength;
  logic signed [5:0] offset_next;
  logic              clamped;

  assign up = tally > 6'(MAJORITY);
  assign reversal = have_previous && up != previous_up;
  assign strength = up ? tally : 6'(VOTES) - tally;
  assign offset_next = step_up ? offset + 6'sd1 : offset - 6'sd1;
  assign clamped = step_offset > OFFSET_HIGH || step_offset < OFFSET_LOW;

  // LOCK RULE
  // The last eight reversals must lie on two adjacent codes, and the votes on one of those codes
  // must average at least 24 of 32 in their own direction. Votes without timing alternate only by
  // chance and never reach that average. The loop locks on the weaker code of the pair.
  // A flip at a whole code leaves that code's votes even, so the reversals spread over it and its
  // two neighbours. The rule therefore also locks on the centre of three codes when every reversal
  // lies on them, the two newest on the outer codes, and the votes on both outer codes average at
  // least 24 of 32.
  // The rule runs over the states from DECIDE to CHECK, one reversal a cycle in SUM, because in
  // one cycle it took about 3 ns at the slow corner. The entries are compared with the two newest
  // offsets, lower and higher, which are the pair whenever the pair is adjacent, and the rule
  // locks only then or when they straddle one code.
  logic signed [5:0] newest_above;           // newest and second newest offsets plus one
  logic signed [5:0] second_above;
  logic signed [5:0] newest_beyond;          // newest and second newest offsets plus two
  logic signed [5:0] second_beyond;
  logic              newest_below;           // newest offset one below the second newest
  logic              second_below;
  logic              newest_two_below;       // newest offset two below the second newest
  logic              second_two_below;
  logic signed [5:0] low_offset;
  logic signed [5:0] high_offset;
  logic signed [5:0] centre_offset;          // between low_offset and high_offset when they straddle
  logic              adjacent;
  logic              straddle;               // the two newest offsets two codes apart
  logic              on_pair;
  logic [8:0]        sum_low, sum_high;
  logic [3:0]        count_low, count_high;
  logic [14:0]       sum_step;               // one-hot cycle of SUM, all zero after it
  logic [2:0]        entry_index;
  logic [REVERSALS-1:0] on_low;              // each entry on low_offset
  logic [REVERSALS-1:0] on_high;             // each entry on high_offset
  logic [REVERSALS-1:0] on_centre;           // each entry on centre_offset
  logic              entry_low;              // entry selected for the next add
  logic              entry_high;
  logic              entry_centre;
  logic [5:0]        entry_strength;
  logic              entry_valid;
  logic [2:0]        middle_low;             // bits 5:3 of the last operand, added a cycle later
  logic [2:0]        middle_high;
  logic [1:0]        carries_low;            // into bits 3 and 6 of sum_low
  logic [1:0]        carries_high;
  logic              low_strong;             // votes on the code average at least STRONG
  logic              high_strong;
  logic              low_weaker;
  logic [5:0]        entry_low_add;          // entry strength on its own side, else zero
  logic [5:0]        entry_high_add;

  assign entry_low_add  = entry_valid && entry_low ? entry_strength : '0;
  assign entry_high_add = entry_valid && !entry_low && entry_high ? entry_strength : '0;
  logic              lock_ok;
  logic signed [5:0] lock_offset;
  logic [6:0]        lock_code;
  logic [6:0]        low_code;               // codes at low_offset and high_offset
  logic [6:0]        high_code;
  logic [6:0]        centre_code;
  logic              step_carry;             // carry out of the step code's low nibble
  logic [1:0]        low_carries;            // carries out of bits 2 and 5 of the pair and centre codes
  logic [1:0]        high_carries;
  logic [1:0]        centre_carries;


  // NEXT STATE
  // The state is held one-hot, so that every branch below is taken on a single flip-flop
  // rather than on a decode of the state, which set the slow corner's worst paths.
  // A state with no bit set would hold busy high for ever, so it returns home, as an abort does.
  assign empty = phase == '0;

  always_comb begin
    phase_next = '0;
    if (phase[HOME] || phase[HOLD]) begin
      if (start)
        phase_next[VOTE] = 1'b1;
      else if (override || phase[HOLD])
        phase_next[HOLD] = 1'b1;
      else
        phase_next[HOME] = 1'b1;
    end
    if (phase[VOTE]) begin
      if (!votes_complete)
        phase_next[VOTE] = 1'b1;
      else if (scanning)
        phase_next[SCAN_NEXT] = 1'b1;
      else
        phase_next[DECIDE] = 1'b1;
    end
    if (phase[SCAN_NEXT]) begin
      if (rotation == 3'd7)
        phase_next[SCAN_END] = 1'b1;
      else
        phase_next[VOTE] = 1'b1;
    end
    if (phase[SCAN_END])
      phase_next[PICK] = 1'b1;
    if (phase[PICK]) begin
      if (!scan_changed || steps >= 8'(STEP_LIMIT))
        phase_next[HOME] = 1'b1;
      else
        phase_next[VOTE] = 1'b1;
    end
    if (phase[DECIDE])
      phase_next[RECORD] = 1'b1;
    if (phase[RECORD])
      phase_next[SUM] = 1'b1;
    if (phase[SUM]) begin
      if (sum_step[6 + REVERSALS])
        phase_next[JUDGE] = 1'b1;
      else
        phase_next[SUM] = 1'b1;
    end
    if (phase[JUDGE])
      phase_next[CHECK] = 1'b1;
    if (phase[CHECK]) begin
      if (lock_ok)
        phase_next[HOLD] = 1'b1;
      else if (steps >= 8'(STEP_LIMIT) || (step_clamped && attempt))
        phase_next[HOME] = 1'b1;
      else
        phase_next[VOTE] = 1'b1;
    end
    if (abort || empty) begin
      phase_next       = '0;
      phase_next[HOME] = 1'b1;
    end
  end

  // SEQUENCE
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      phase         <= '0;
      phase[HOME]   <= 1'b1;
      held_code     <= '0;
      base          <= '0;
      offset        <= '0;
      rotation      <= '0;
      locked        <= 1'b0;
      timed_out     <= 1'b0;
      steps         <= '0;
      settle_count  <= '0;
      vote_count    <= '0;
      ones          <= '0;
      tally         <= '0;
      scanning      <= 1'b0;
      scan_votes    <= '0;
      change        <= '0;
      attempt       <= 1'b0;
      previous_up   <= 1'b0;
      have_previous <= 1'b0;
      history_count <= '0;
      step_done     <= 1'b0;
      vote_last       <= 1'b0;
      steps_next      <= 8'd1;
      scan_changed    <= 1'b0;
      scan_change     <= '0;
      scan_first      <= 3'd1;
      step_up         <= 1'b0;
      step_strength   <= '0;
      step_offset     <= '0;
      step_clamped    <= 1'b0;
      step_code       <= '0;
      newest_above    <= 6'sd1;
      second_above    <= 6'sd1;
      low_code        <= '0;
      high_code       <= '0;
      step_carry      <= 1'b0;
      low_carries     <= '0;
      high_carries    <= '0;
      centre_carries  <= '0;
      newest_below    <= 1'b0;
      second_below    <= 1'b0;
      newest_two_below <= 1'b0;
      second_two_below <= 1'b0;
      history_shift   <= 1'b0;
      low_offset      <= '0;
      high_offset     <= '0;
      adjacent        <= 1'b0;
      straddle        <= 1'b0;
      newest_beyond   <= 6'sd2;
      second_beyond   <= 6'sd2;
      centre_offset   <= '0;
      centre_code     <= '0;
      on_centre       <= '0;
      entry_centre    <= 1'b0;
      on_pair         <= 1'b0;
      sum_low         <= '0;
      sum_high        <= '0;
      count_low       <= '0;
      count_high      <= '0;
      sum_step        <= 15'd1;
      entry_index     <= '0;
      on_low          <= '0;
      on_high         <= '0;
      entry_low       <= 1'b0;
      entry_high      <= 1'b0;
      entry_strength  <= '0;
      entry_valid     <= 1'b0;
      middle_low      <= '0;
      middle_high     <= '0;
      carries_low     <= '0;
      carries_high    <= '0;
      low_strong      <= 1'b0;
      high_strong     <= 1'b0;
      low_weaker      <= 1'b0;
      lock_ok         <= 1'b0;
      lock_offset     <= '0;
      lock_code       <= '0;
      for (int i = 0; i < REVERSALS; i++) begin
        history_offset[i]   <= '0;
        history_strength[i] <= '0;
      end
    end else begin
      step_done <= votes_complete;
      phase     <= phase_next;

      // Steps are counted at least 16 cycles apart, so steps_next is always current when taken.
      steps_next   <= steps + 8'd1;
      scan_changed <= change_found;
      scan_change  <= change_rotation;
      scan_first   <= change_rotation + 3'd1;

      // reversal history
      // The shift is enabled from its own register, set in DECIDE, rather than from the state.
      history_shift <= phase[DECIDE] && reversal;
      if (history_shift) begin
        history_offset[0]   <= offset;
        history_strength[0] <= step_strength;
        for (int i = 1; i < REVERSALS; i++) begin
          history_offset[i]   <= history_offset[i-1];
          history_strength[i] <= history_strength[i-1];
        end
        if (history_count != 4'(REVERSALS))
          history_count <= history_count + 4'd1;
      end

      // votes
      // vote_last is set in the cycle after the 31st vote, one cycle ahead of the read of the
      // last, so the end of a step is decoded from one register.
      vote_last <= phase[VOTE] && settle_count == 4'(SETTLE) && vote_count == 6'(VOTES - 1)
                   && !votes_complete;
      if (!phase[VOTE]) begin
        settle_count <= '0;
        vote_count   <= '0;
        ones         <= '0;
      end else if (word_enable) begin
        if (settle_count != 4'(SETTLE))
          settle_count <= settle_count + 4'd1;
        else begin
          vote_count <= vote_count + 6'd1;
          ones       <= ones_total;
        end
      end

      // lock rule
      // The two newest offsets plus one and two are shifted in with the history. In SUM, cycle 0
      // compares them with the two newest offsets, cycle 1 finds the pair or the straddled centre
      // from those flags, and cycle 2 compares every entry with those. Cycles 3 to 10 select the
      // entries in turn, and each is added in the cycle after its selection. The step code is
      // added a nibble a cycle alongside and the pair and centre codes three bits a cycle, because
      // a 7-bit adder is a 500 ps carry chain at the slow corner. The rest runs from sum_step,
      // which moves only in SUM, to keep the state decode off these paths. Outside SUM it works on
      // stale values, which RECORD clears.
      // The compares are registered a cycle ahead of the pair's selection, and the additions are
      // made as the history shifts, because the compares and the selection in one cycle missed
      // setup at the slow corner by 8.6 ps.
      if (history_shift) begin
        newest_above  <= offset + 6'sd1;
        newest_beyond <= offset + 6'sd2;
        second_above  <= newest_above;
        second_beyond <= newest_beyond;
      end
      if (sum_step[0]) begin
        newest_below     <= newest_above == history_offset[1];
        second_below     <= second_above == history_offset[0];
        newest_two_below <= newest_beyond == history_offset[1];
        second_two_below <= second_beyond == history_offset[0];
        {step_carry, step_code[3:0]} <= 5'(base[3:0]) + 5'(step_offset[3:0]);
      end
      if (sum_step[1]) begin
        adjacent      <= newest_below || second_below;
        straddle      <= newest_two_below || second_two_below;
        low_offset    <= newest_below || newest_two_below ? history_offset[0] : history_offset[1];
        high_offset   <= newest_below || newest_two_below ? history_offset[1] : history_offset[0];
        centre_offset <= newest_two_below ? newest_above : second_above;
        step_code[6:4] <= base[6:4] + {step_offset[5], step_offset[5:4]} + 3'(step_carry);
      end
      if (sum_step[2]) begin
        {low_carries[0], low_code[2:0]}       <= 4'(base[2:0]) + 4'(low_offset[2:0]);
        {high_carries[0], high_code[2:0]}     <= 4'(base[2:0]) + 4'(high_offset[2:0]);
        {centre_carries[0], centre_code[2:0]} <= 4'(base[2:0]) + 4'(centre_offset[2:0]);
      end
      if (sum_step[3]) begin
        {low_carries[1], low_code[5:3]}       <= 4'(base[5:3]) + 4'(low_offset[5:3]) + 4'(low_carries[0]);
        {high_carries[1], high_code[5:3]}     <= 4'(base[5:3]) + 4'(high_offset[5:3]) + 4'(high_carries[0]);
        {centre_carries[1], centre_code[5:3]} <= 4'(base[5:3]) + 4'(centre_offset[5:3])
                                                 + 4'(centre_carries[0]);
      end
      if (sum_step[4]) begin
        low_code[6]    <= base[6] ^ low_offset[5] ^ low_carries[1];
        high_code[6]   <= base[6] ^ high_offset[5] ^ high_carries[1];
        centre_code[6] <= base[6] ^ centre_offset[5] ^ centre_carries[1];
      end

      if (sum_step[2])
        for (int i = 0; i < REVERSALS; i++) begin
          on_low[i]  <= history_offset[i] == low_offset;
          on_high[i] <= history_offset[i] == high_offset;
          on_centre[i] <= history_offset[i] == centre_offset;
        end
      entry_low      <= on_low[entry_index];
      entry_high     <= on_high[entry_index];
      entry_centre   <= on_centre[entry_index];
      entry_strength <= history_strength[entry_index];
      entry_valid    <= |sum_step[2 + REVERSALS:3];
      if (|sum_step[14:3])
        entry_index <= entry_index + 3'd1;

      // The sums are added three bits a cycle, the carries and the middle bits of an
      // operand following its low bits by one and two cycles.
      {carries_low[0], sum_low[2:0]}   <= 4'(sum_low[2:0]) + 4'(entry_low_add[2:0]);
      {carries_low[1], sum_low[5:3]}   <= 4'(sum_low[5:3]) + 4'(middle_low) + 4'(carries_low[0]);
      sum_low[8:6]                     <= sum_low[8:6] + 3'(carries_low[1]);
      middle_low                       <= entry_low_add[5:3];
      {carries_high[0], sum_high[2:0]} <= 4'(sum_high[2:0]) + 4'(entry_high_add[2:0]);
      {carries_high[1], sum_high[5:3]} <= 4'(sum_high[5:3]) + 4'(middle_high) + 4'(carries_high[0]);
      sum_high[8:6]                    <= sum_high[8:6] + 3'(carries_high[1]);
      middle_high                      <= entry_high_add[5:3];
      if (entry_valid) begin
        if (entry_low)
          count_low <= count_low + 4'd1;
        else if (entry_high)
          count_high <= count_high + 4'd1;
        else if (!(straddle && entry_centre))
          on_pair <= 1'b0;
      end

      // The sums are complete two cycles after the last add.
      if (sum_step[6 + REVERSALS]) begin
        low_strong  <= count_low != 0 && sum_low >= 9'(STRONG) * 9'(count_low);
        high_strong <= count_high != 0 && sum_high >= 9'(STRONG) * 9'(count_high);
        low_weaker  <= sum_low <= sum_high;
      end

      if (phase[HOME] || phase[HOLD]) begin
        if (start) begin
          base       <= start_code;
          held_code  <= start_code;
          offset     <= '0;
          rotation   <= '0;
          locked     <= 1'b0;
          timed_out  <= 1'b0;
          steps      <= '0;
          scanning   <= 1'b1;
          scan_votes <= '0;
          attempt    <= 1'b0;
        end else if (override)
          held_code <= override_code;
      end

      if (phase[VOTE] && votes_complete)
        tally <= ones_total;

      // rotation scan at the start code
      // The last scan vote is written on entering SCAN_END, and its change is registered
      // there for PICK.
      if (phase[SCAN_NEXT]) begin
        scan_votes[rotation] <= tally > 6'(MAJORITY);
        steps <= steps_next;
        if (rotation != 3'd7)
          rotation <= rotation + 3'd1;
      end

      if (phase[PICK]) begin
        scanning <= 1'b0;
        if (!scan_changed || steps >= 8'(STEP_LIMIT)) begin
          rotation  <= '0;
          timed_out <= 1'b1;
        end else begin
          change        <= scan_change;
          rotation      <= scan_first;
          attempt       <= 1'b0;
          offset        <= '0;
          held_code     <= base;
          have_previous <= 1'b0;
          history_count <= '0;
        end
      end

      // bang-bang step
      if (phase[DECIDE]) begin
        steps         <= steps_next;
        previous_up   <= up;
        have_previous <= 1'b1;
        step_up       <= up;
        step_strength <= strength;
      end

      if (phase[RECORD]) begin
        step_offset  <= offset_next;
        on_pair      <= 1'b1;
        sum_low      <= '0;
        sum_high     <= '0;
        middle_low   <= '0;
        middle_high  <= '0;
        carries_low  <= '0;
        carries_high <= '0;
        count_low    <= '0;
        count_high   <= '0;
        sum_step     <= 15'd1;
        entry_index  <= '0;
        entry_valid  <= 1'b0;
      end

      if (phase[SUM])
        sum_step <= sum_step << 1;

      // The weaker side lies nearer the flip. Reversals alternate between the two codes, so
      // both sides of a locking window hold four votes and their sums compare directly.
      if (phase[JUDGE]) begin
        lock_ok      <= history_count == 4'(REVERSALS) && on_pair
                        && (adjacent && (low_strong || high_strong) || straddle && low_strong && high_strong);
        lock_offset  <= straddle ? centre_offset : low_weaker ? low_offset : high_offset;
        lock_code    <= straddle ? centre_code : low_weaker ? low_code : high_code;
        step_clamped <= clamped;
      end

      if (phase[CHECK]) begin
        if (lock_ok) begin
          offset    <= lock_offset;
          held_code <= lock_code;
          locked    <= 1'b1;
        end else if (steps >= 8'(STEP_LIMIT) || (step_clamped && attempt)) begin
          rotation  <= '0;
          timed_out <= 1'b1;
        end else if (step_clamped) begin
          attempt       <= 1'b1;
          rotation      <= change;
          offset        <= '0;
          held_code     <= base;
          have_previous <= 1'b0;
          history_count <= '0;
        end else begin
          offset    <= step_offset;
          held_code <= step_code;
        end
      end

      // flags
      if (clear) begin
        locked    <= 1'b0;
        timed_out <= 1'b0;
      end
      if (abort || empty) begin
        rotation  <= '0;
        locked    <= 1'b0;
        timed_out <= 1'b1;
      end
    end
  end

  assign busy = !phase[HOME] && !phase[HOLD];

  // CODE OUTPUT
  // The code leaves from its own register, a cycle after the state and held code, because the
  // decode of both reached the code ports 100 ps late at the slow corner.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      code <= RESET_CODE;
    else
      code <= phase[HOME] ? home_code : held_code;
  end

endmodule
