// Solver stand-in whose code register has no reset, so its code stays unknown until the first solve.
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

  logic [2:0] delay;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy            <= 1'b0;
      done            <= 1'b0;
      error           <= 1'b0;
      neighbour       <= '0;
      neighbour_valid <= 1'b0;
      delay           <= '0;
    end else if (start) begin
      busy  <= 1'b1;
      done  <= 1'b0;
      delay <= 3'd4;
    end else if (busy) begin
      delay <= delay - 3'd1;
      if (delay == 3'd0) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
    end
  end

  always_ff @(posedge clk)
    if (busy && delay == 3'd0) code <= 5'd16;

endmodule
