// Production trim of one die by the tester, for the model harness and the d_cosim run alike.

`timescale 1ns / 1ns

module trim_tester #(
  parameter int SETTLE_CYCLES = 200,          // after every code
  parameter int SETTLE_CYCLES_PER_CODE = 0,   // and for each code between the last code and the new one
  parameter logic [15:0] TARGET = 16'd25000
) (
  input  logic        clk, rst_n,
  output logic [4:0]  trim,           // code applied to the die's TRIM pins
  output logic        measure_req,    // asks the harness for one VOUT reading at the present code
  input  logic        measure_ack,    // reading valid
  input  logic [15:0] measure_value   // VOUT, LSB 100 uV
);

  localparam logic [4:0] CODE_MID = 5'd16;
  localparam logic [4:0] CODE_LOW = 5'd8;
  localparam logic [4:0] CODE_HIGH = 5'd24;
  localparam logic [4:0] CODE_LAST = 5'd31;
  localparam int SOLVE_LIMIT = 4096;    // cycles
  localparam int ACK_LIMIT = 100000;    // cycles

  // VERIFY WINDOW
  // Counts of 100 uV. Trimmed VOUT must stay within 2.500 V +/-15 mV over supply and temperature. The trim
  // bench read it moving by -2.025 to +5.612 mV from its 27 C value (signoff sim of trim at tt, slow and
  // fast on the schematic netlists, 10 mismatch samples at -40 and 125 C, both ends worst at fast), more
  // than the +4.7 mV first assumed (Design review of the architecture, Review of the current limiter, P4).
  // The drift bounds hold about 1 mV over those figures, and the trim_drift row holds the circuit within
  // them, so DRIFT_DOWN and DRIFT_UP must change together with that row. The meter's 3.3 mV either way is
  // our assumed figure, not a measured one. The window at 27 C is therefore 15 - 6.7 - 3.3 = +5.0 mV above
  // the target and -15 + 3.1 + 3.3 = -8.6 mV below it.
  localparam int LIMIT = 150;
  localparam int DRIFT_DOWN = 31;
  localparam int DRIFT_UP = 67;
  localparam int METER_ERROR = 33;
  localparam logic [15:0] WINDOW_HIGH = TARGET + LIMIT - DRIFT_UP - METER_ERROR;
  localparam logic [15:0] WINDOW_LOW = TARGET - LIMIT + DRIFT_DOWN + METER_ERROR;

  // SOLVER
  logic        solve_start;
  logic [15:0] v_low, v_mid, v_high;
  logic        solve_busy, solve_done, solve_error;
  logic [4:0]  solved_code, neighbour_code;
  logic        neighbour_valid;

  trim_solver solver (
    .clk, .rst_n, .start(solve_start),
    .v_low, .v_mid, .v_high, .target(TARGET),
    .busy(solve_busy), .done(solve_done), .error(solve_error),
    .code(solved_code), .neighbour(neighbour_code), .neighbour_valid
  );

  // IDLE STATE
  initial begin
    trim = CODE_MID;
    measure_req = 1'b0;
    solve_start = 1'b0;
    v_low = '0;
    v_mid = '0;
    v_high = '0;
  end

  // STEPS
  // The die's VOUT is unknown when its task starts, so its first code waits as for a step across the whole
  // range.
  task automatic apply(input logic [4:0] code, input logic first);
    int codes;

    codes = first ? int'(CODE_LAST) : (code > trim ? code - trim : trim - code);
    trim <= code;
    repeat (SETTLE_CYCLES + SETTLE_CYCLES_PER_CODE * codes) @(posedge clk);
  endtask

  // Four-phase handshake: req rises, the harness answers with ack and the value, req falls, ack falls.
  task automatic measure(input string step, output logic [15:0] reading, output logic ok);
    int cycles = 0;

    while (measure_ack === 1'b1) @(posedge clk);
    measure_req <= 1'b1;
    do begin
      @(posedge clk);
      cycles++;
    end while (measure_ack !== 1'b1 && cycles < ACK_LIMIT);
    measure_req <= 1'b0;
    ok = measure_ack === 1'b1 && (^measure_value) !== 1'bx;
    reading = measure_value;
    if (ok)
      $display("trim %s code=%0d vout=%0d", step, trim, reading);
    else
      $display("trim %s code=%0d fault=no_reading cycles=%0d", step, trim, cycles);
  endtask

  function automatic logic [15:0] distance(input logic [15:0] reading);
    return reading > TARGET ? reading - TARGET : TARGET - reading;
  endfunction

  function automatic logic in_window(input logic [15:0] reading);
    return reading >= WINDOW_LOW && reading <= WINDOW_HIGH;
  endfunction

  // TRIM TASK
  task automatic trim_die(output logic [4:0] final_code, output logic [15:0] final_vout, output logic pass);
    run_steps(final_code, final_vout, pass);
    $display("trim result code=%0d vout=%0d pass=%0d", final_code, final_vout, pass);
  endtask

  // Every early return leaves pass low.
  task automatic run_steps(output logic [4:0] final_code, output logic [15:0] final_vout, output logic pass);
    logic [15:0] reading, solved_reading, neighbour_reading;
    logic [4:0]  kept;
    logic        ok;
    int          cycles = 0;

    final_code = CODE_MID;
    final_vout = '0;
    pass = 1'b0;

    // CODES 16, 8 AND 24
    apply(CODE_MID, 1'b1);
    measure("mid", reading, ok);
    if (!ok) return;
    v_mid <= reading;

    apply(CODE_LOW, 1'b0);
    measure("low", reading, ok);
    if (!ok) return;
    v_low <= reading;

    apply(CODE_HIGH, 1'b0);
    measure("high", reading, ok);
    if (!ok) return;
    v_high <= reading;

    // SOLVE
    @(posedge clk);
    solve_start <= 1'b1;
    @(posedge clk);
    solve_start <= 1'b0;
    do begin
      @(posedge clk);
      cycles++;
    end while (solve_done !== 1'b1 && cycles < SOLVE_LIMIT);
    if (solve_done !== 1'b1) begin
      $display("trim solve fault=no_done cycles=%0d", cycles);
      trim <= CODE_MID;
      return;
    end
    $display("trim solve code=%0d neighbour=%0d neighbour_valid=%0d error=%0d",
             solved_code, neighbour_code, neighbour_valid, solve_error);
    // An unknown solver output counts as an error. Icarus gets $isunknown of a concatenation wrong.
    if (solve_error !== 1'b0 || (^{solved_code, neighbour_code, neighbour_valid}) === 1'bx) begin
      trim <= CODE_MID;
      final_vout = v_mid;
      return;
    end

    // SOLVED CODE AND ITS NEIGHBOUR
    kept = solved_code;
    apply(solved_code, 1'b0);
    measure("solved", solved_reading, ok);
    if (!ok) return;

    // BEYOND THE RANGE
    // The solver clamps a code past either end to 0 or 31 and names no neighbour. Every end code without a
    // neighbour is rejected, which also takes in the last half code inside each end, where the target lies
    // beyond the end code's VOUT.
    if ((solved_code == 5'd0 || solved_code == CODE_LAST) && !neighbour_valid) begin
      $display("trim reject code=%0d reason=beyond_range", solved_code);
      final_code = solved_code;
      final_vout = solved_reading;
      return;
    end

    if (neighbour_valid) begin
      apply(neighbour_code, 1'b0);
      measure("neighbour", neighbour_reading, ok);
      if (!ok) return;
      if (distance(neighbour_reading) < distance(solved_reading))
        kept = neighbour_code;
    end

    // VERIFY
    apply(kept, 1'b0);
    measure("verify", reading, ok);
    if (!ok) return;
    final_code = kept;
    final_vout = reading;
    pass = in_window(reading);
    if (!pass) $display("trim reject code=%0d reason=window", kept);
  endtask

endmodule
