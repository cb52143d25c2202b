// Holds the lane's control and status registers behind a synchronous write/read port.
`timescale 1ps/1ps
module lane_registers (
  input  logic        clock,       // 2 GHz logic clock
  input  logic        reset_n,
  input  logic        write,
  input  logic [3:0]  address,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,
  output logic [6:0]  reset_code_a
);

  localparam logic [6:0] RESET_CODE_A = 7'd92;

  // REGISTERS
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      reset_code_a <= RESET_CODE_A;
    else if (write && address == 4'd5)
      reset_code_a <= write_data[6:0];
  end

  assign read_data = (address == 4'd5) ? {9'd0, reset_code_a} : '0;

endmodule
