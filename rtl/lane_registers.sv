// Holds the lane's control and status registers behind a synchronous write and read port.
`timescale 1ps/1ps
module lane_registers #(
  parameter logic [6:0] RESET_CODE_A         // reset_code_a in reset
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        write,
  input  logic [3:0]  address,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,         // registered, two cycles after the address

  // control
  output logic        start_training,    // one-cycle pulse
  output logic        prbs31,
  output logic        check,             // PRBS checker runs while high
  output logic [3:0]  tap,
  output logic [6:0]  reset_code_a,
  output logic        override_a,        // one-cycle pulse, a cycle after the write
  output logic        override_b,
  output logic [6:0]  override_code,
  output logic [1:0]  band,              // tank band, a static level

  // status
  input  logic        training,
  input  logic [6:0]  code_a,
  input  logic [6:0]  code_b,
  input  logic        locked_a,
  input  logic        locked_b,
  input  logic        timed_out_a,
  input  logic        timed_out_b,
  input  logic [2:0]  rotation_a,
  input  logic [2:0]  rotation_b,
  input  logic [7:0]  steps_a,
  input  logic [7:0]  steps_b,
  input  logic [31:0] error_count,
  input  logic        no_pattern         // checker saw a run of ORDER zeros, sticky
);

  // ADDRESSES
  localparam logic [3:0] CONTROL      = 4'h0;
  localparam logic [3:0] CODE_A       = 4'h1;
  localparam logic [3:0] CODE_B       = 4'h2;
  localparam logic [3:0] RESET_CODE   = 4'h3;
  localparam logic [3:0] TAP          = 4'h4;
  localparam logic [3:0] STATUS       = 4'h5;
  localparam logic [3:0] STEPS        = 4'h6;
  localparam logic [3:0] ERRORS_LOW   = 4'h7;
  localparam logic [3:0] ERRORS_HIGH  = 4'h8;
  localparam logic [3:0] BAND         = 4'h9;

  // WRITES
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      start_training <= 1'b0;
      prbs31         <= 1'b0;
      check          <= 1'b0;
      tap            <= '0;
      reset_code_a   <= RESET_CODE_A;
      band           <= 2'd1;
    end else begin
      start_training <= write && address == CONTROL && write_data[0] && !training;
      if (write)
        case (address)
          CONTROL:
            if (!write_data[0]) begin
              prbs31 <= write_data[1];
              check  <= write_data[2];
            end
          RESET_CODE: reset_code_a <= write_data[6:0];
          TAP:        tap <= write_data[3:0];
          BAND:       band <= write_data[1:0];
          default: ;
        endcase
    end
  end

  // Code writes are dropped while the sequencer trains, and from the cycle of its start pulse.
  // They reach the loops a cycle after the write, because the decode from the port into a
  // loop's held code missed setup at the slow corner by 2 ps.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      override_a    <= 1'b0;
      override_b    <= 1'b0;
      override_code <= '0;
    end else begin
      override_a    <= write && address == CODE_A && !training && !start_training;
      override_b    <= write && address == CODE_B && !training && !start_training;
      override_code <= write_data[6:0];
    end
  end

  // READS
  // The address is decoded into a registered one-hot select a cycle ahead of the data, because
  // its decode from the port into the read multiplexer missed setup at the slow corner.
  logic [BAND:CONTROL]        read_select;
  logic [31:0]                errors_copy;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      read_select <= '0;
    else
      for (int i = CONTROL; i <= BAND; i++)
        read_select[i] <= address == 4'(i);
  end

  // The count is copied as the address turns to errors_low, and both halves are read from the
  // copy, so a carry between the reads of errors_low and errors_high does not tear the count.
  // The port has no read strobe, so a held address takes no second copy.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      errors_copy <= '0;
    else if (address == ERRORS_LOW && !read_select[ERRORS_LOW])
      errors_copy <= error_count;
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      read_data <= '0;
    else
      read_data <= ({16{read_select[CONTROL]}}     & {13'd0, check, prbs31, training || start_training})
                 | ({16{read_select[CODE_A]}}      & {9'd0, code_a})
                 | ({16{read_select[CODE_B]}}      & {9'd0, code_b})
                 | ({16{read_select[RESET_CODE]}}  & {9'd0, reset_code_a})
                 | ({16{read_select[TAP]}}         & {12'd0, tap})
                 | ({16{read_select[STATUS]}}      & {4'd0, no_pattern, rotation_b, 1'b0, rotation_a,
                                                      timed_out_b, timed_out_a, locked_b, locked_a})
                 | ({16{read_select[STEPS]}}       & {steps_b, steps_a})
                 | ({16{read_select[ERRORS_LOW]}}  & errors_copy[15:0])
                 | ({16{read_select[ERRORS_HIGH]}} & errors_copy[31:16])
                 | ({16{read_select[BAND]}}        & {14'd0, band});
  end

endmodule
