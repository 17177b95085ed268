// Self-checking bench of the trim solver on the real-number model at its typical parameters.
`timescale 1ns/1ps
`include "model/params/tt.svh"

module trim_logic_tb;

  localparam real TARGET_V = 2.5;
  localparam real LSB_V = 100.0e-6;
  localparam real CALIBRATION_V = 0.05;   // die offset step that measures the gain at a code
  localparam real SETTLE_NS = 30.0e3;
  localparam real START_NS = 1.0e6;      // the soft start may take up to 1 ms, the enable_time row's limit
  localparam int  AVERAGE_STEPS = 2000;   // 40 us of model steps
  localparam int  SOLVE_LIMIT = 200;      // clock cycles
  localparam int  NONE = -1;              // no neighbour

  // MODEL AT 3.3 V AND 1 MA
  real        vin = 3.3;
  real        vref = 0.8;
  real        iload = 1.0e-3;
  real        die_offset = 0.0;
  real        vout;
  logic [4:0] trim = 5'd16;
  logic       en = 1'b0;

  ar_model #(`AR_MODEL_PARAMS, `AR_MODEL_LIMIT_PARAMS, `AR_MODEL_GUARD_PARAMS) model (
    .vin(vin), .vref(vref), .iload(iload), .trim(trim), .en(en), .die_offset_v(die_offset), .vout(vout));

  // SOLVER
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [15:0] v_low = '0, v_mid = '0, v_high = '0;
  logic        busy, done, error, neighbour_valid;
  logic [4:0]  code, neighbour;

  trim_solver solver (
    .clk(clk), .rst_n(rst_n), .start(start),
    .v_low(v_low), .v_mid(v_mid), .v_high(v_high), .target(16'd25000),
    .busy(busy), .done(done), .error(error),
    .code(code), .neighbour(neighbour), .neighbour_valid(neighbour_valid));

  always #10 clk = ~clk;

  int  checks = 0;
  int  failures = 0;
  real base_v[32];       // VOUT at a code with no die offset
  real gain[32];         // VOUT per volt of die offset at a code

  // MEASUREMENT
  task automatic measure(input logic [4:0] setting, output real volts);
    real sum;
    sum = 0.0;
    trim = setting;
    #(SETTLE_NS);
    repeat (AVERAGE_STEPS) begin
      #20;
      sum += vout;
    end
    volts = sum / AVERAGE_STEPS;
  endtask

  function automatic logic [15:0] reading(input real volts);
    real steps;
    steps = volts / LSB_V;
    if (steps <= 0.0) return '0;
    if (steps >= 65535.0) return 16'hFFFF;
    return 16'($rtoi(steps + 0.5));
  endfunction

  // The model is linear in the die offset, so two runs at a code give the offset for any VOUT there.
  task automatic calibrate(input int setting);
    real first, second;
    die_offset = 0.0;
    measure(setting[4:0], first);
    die_offset = CALIBRATION_V;
    measure(setting[4:0], second);
    base_v[setting] = first;
    gain[setting] = (second - first) / CALIBRATION_V;
  endtask

  function automatic real offset_for(input int setting, input real wanted_v);
    return (wanted_v - base_v[setting]) / gain[setting];
  endfunction

  // SOLVE
  task automatic run_solver(input logic [15:0] low, mid, high, output logic finished);
    int cycles;
    @(negedge clk);
    v_low = low;
    v_mid = mid;
    v_high = high;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 0;
    while (done !== 1'b1 && cycles < SOLVE_LIMIT) begin
      @(negedge clk);
      cycles++;
    end
    finished = done === 1'b1;
  endtask

  task automatic report(input string name, input logic pass, input string detail);
    checks++;
    if (!pass) failures++;
    $display("trim_logic: check %s %s %s", name, pass ? "pass" : "fail", detail);
  endtask

  // ONE DIE
  // The die is set by its VOUT at one code; alive low holds EN low, so VOUT stays at 0.
  task automatic run_case(input string name, input logic alive, input int reference_code, input real reference_v,
                          input int expected_code, input int expected_neighbour, input logic expected_error);
    real         volts, distance, best_distance;
    logic [15:0] low, mid, high;
    logic        finished, pass;
    int          found_neighbour, best;
    string       detail;

    en = alive;
    die_offset = alive ? offset_for(reference_code, reference_v) : 0.0;
    measure(5'd16, volts);
    mid = reading(volts);
    measure(5'd8, volts);
    low = reading(volts);
    measure(5'd24, volts);
    high = reading(volts);
    run_solver(low, mid, high, finished);

    found_neighbour = neighbour_valid === 1'b1 ? int'(neighbour) : NONE;
    pass = finished && (^{code, neighbour, neighbour_valid, error}) !== 1'bx && error === expected_error
           && (expected_error || (code == expected_code && found_neighbour == expected_neighbour));
    $sformat(detail, "readings %0d %0d %0d code %0d neighbour %0d error %0b expected %0d %0d %0b",
             low, mid, high, code, found_neighbour, error, expected_code, expected_neighbour, expected_error);
    if (!finished) detail = {detail, " no done"};
    report({name, ".known"}, pass, detail);

    if (expected_error) return;

    // The code nearest the target on the model itself
    best = 0;
    best_distance = 1.0e9;
    for (int setting = 0; setting < 32; setting++) begin
      measure(setting[4:0], volts);
      distance = volts > TARGET_V ? volts - TARGET_V : TARGET_V - volts;
      if (distance < best_distance) begin
        best_distance = distance;
        best = setting;
      end
    end
    pass = finished && !error && (code == best || found_neighbour == best);
    $sformat(detail, "best %0d at %.1f mV code %0d neighbour %0d", best, best_distance * 1.0e3, code, found_neighbour);
    report({name, ".nearest"}, pass, detail);
  endtask

  // SEQUENCE
  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // A dead die reads 0 V at every code, so it comes first while VOUT is still at 0
    run_case("dead_die", 1'b0, 16, 0.0, 0, NONE, 1'b1);

    en = 1'b1;
    #(START_NS);
    calibrate(0);
    calibrate(16);
    calibrate(31);

    // PRETRIM ERRORS AT CODE 16
    run_case("pretrim_plus_110", 1'b1, 16, 2.610, 2, 3, 1'b0);
    run_case("pretrim_plus_70", 1'b1, 16, 2.570, 7, 8, 1'b0);
    run_case("pretrim_zero", 1'b1, 16, 2.500, 16, 17, 1'b0);
    run_case("pretrim_minus_70", 1'b1, 16, 2.430, 25, 24, 1'b0);
    run_case("pretrim_minus_110", 1'b1, 16, 2.390, 29, 30, 1'b0);

    // ENDS OF THE RANGE
    // 2 mV inside the target, so that the solve lands a quarter code from the end and not on its whole-code tie
    run_case("end_low", 1'b1, 0, 2.498, 0, 1, 1'b0);
    run_case("end_high", 1'b1, 31, 2.502, 31, 30, 1'b0);
    run_case("past_low", 1'b1, 0, 2.530, 0, NONE, 1'b0);
    run_case("past_high", 1'b1, 31, 2.470, 31, NONE, 1'b0);

    // A die held at dropout reads the same VOUT at codes 8, 16 and 24
    run_case("dropout_die", 1'b1, 16, 3.600, 0, NONE, 1'b1);

    $display("trim_logic: end checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
