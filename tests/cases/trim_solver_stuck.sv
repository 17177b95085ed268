// Solver stand-in that never finishes a solve.
module trim_solver (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] v_low,
  input  logic [15:0] v_mid,
  input  logic [15:0] v_high,
  input  logic [15:0] target,
  output logic        busy,
  output logic        done,
  output logic        error,
  output logic [4:0]  code,
  output logic [4:0]  neighbour,
  output logic        neighbour_valid);

  assign busy = 1'b1;
  assign done = 1'b0;
  assign error = 1'b0;
  assign code = '0;
  assign neighbour = '0;
  assign neighbour_valid = 1'b0;

endmodule
