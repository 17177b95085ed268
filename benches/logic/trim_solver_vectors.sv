// Runs the trim solver over a file of input rows and writes one result row for each.
module trim_solver_vectors;

  localparam int SOLVE_LIMIT = 200;  // cycles allowed for one solve

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [15:0] v_low = '0, v_mid = '0, v_high = '0, target = '0;
  logic        busy, done, error, neighbour_valid;
  logic [4:0]  code, neighbour;

  trim_solver dut (.*);

  always #10 clk = ~clk;

  // VECTORS
  initial begin
    string rows_path, results_path;
    int    rows, results, fields, waited, solved;
    int    low, mid, high, goal;

    if (!$value$plusargs("rows=%s", rows_path)) $fatal(1, "no +rows=PATH");
    if (!$value$plusargs("results=%s", results_path)) $fatal(1, "no +results=PATH");
    rows = $fopen(rows_path, "r");
    if (rows == 0) $fatal(1, "cannot read %s", rows_path);
    results = $fopen(results_path, "w");
    if (results == 0) $fatal(1, "cannot write %s", results_path);

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    solved = 0;

    forever begin
      fields = $fscanf(rows, "%d %d %d %d\n", low, mid, high, goal);
      if (fields == -1) break;
      if (fields != 4) $fatal(1, "row %0d of %s is not four integers", solved + 1, rows_path);

      @(negedge clk);
      v_low  = low[15:0];
      v_mid  = mid[15:0];
      v_high = high[15:0];
      target = goal[15:0];
      start  = 1'b1;
      @(negedge clk);
      start  = 1'b0;
      v_low  = 'x;
      v_mid  = 'x;
      v_high = 'x;
      target = 'x;

      waited = 0;
      while (done !== 1'b1) begin
        if (waited == SOLVE_LIMIT) $fatal(1, "row %0d: no done within %0d cycles", solved + 1, SOLVE_LIMIT);
        @(negedge clk);
        waited++;
      end
      $fdisplay(results, "%0d %0d %0d %0d", code, neighbour, neighbour_valid, error);
      solved++;
    end

    $fdisplay(results, "end %0d", solved);
    $fclose(results);
    $fclose(rows);
    $finish;
  end

endmodule
