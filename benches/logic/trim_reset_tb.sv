// Counts unknown output bits of the trim solver from reset on.
module trim_reset_tb;

  localparam int HOLD_CYCLES  = 8;    // cycles in reset, for each input state
  localparam int SOLVE_CYCLES = 400;  // cycles after reset with solves started
  localparam int IDLE_CYCLES  = 200;  // cycles after reset with start never pulsed

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start;
  logic [15:0] v_low, v_mid, v_high, target;
  logic        busy, done, error, neighbour_valid;
  logic [4:0]  code, neighbour;
  logic [13:0] outputs;

  int phase_cycles, phase_unknown, phase_solves;
  logic done_before;

  trim_solver dut (.*);

  always #10 clk = ~clk;

  assign outputs = {busy, done, error, code, neighbour, neighbour_valid};

  // SAMPLING
  task automatic sample();
    @(negedge clk);
    phase_cycles++;
    if (done === 1'b1 && done_before !== 1'b1) phase_solves++;
    done_before = done;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) phase_unknown++;
  endtask

  task automatic report(input string name);
    $display("trim_reset: phase %s cycles %0d unknown %0d solves %0d", name, phase_cycles, phase_unknown, phase_solves);
    phase_cycles = 0;
    phase_unknown = 0;
    phase_solves = 0;
  endtask

  task automatic float_inputs();
    start  = 1'bx;
    v_low  = 'x;
    v_mid  = 'x;
    v_high = 'x;
    target = 'x;
  endtask

  task automatic drive_inputs(input logic [15:0] low, mid, high, goal);
    start  = 1'b0;
    v_low  = low;
    v_mid  = mid;
    v_high = high;
    target = goal;
  endtask

  task automatic hold_reset(input string name);
    float_inputs();
    #3 rst_n = 1'b0;
    repeat (HOLD_CYCLES) sample();
    report({name, "_hold_unknown"});
    drive_inputs(16'd24360, 16'd25000, 16'd25640, 16'd25000);
    repeat (HOLD_CYCLES) sample();
    report({name, "_hold_driven"});
    rst_n = 1'b1;
  endtask

  // SEQUENCE
  initial begin
    phase_cycles = 0;
    phase_unknown = 0;
    phase_solves = 0;
    done_before = 1'b0;
    float_inputs();

    // IDLE FROM POWER-UP
    hold_reset("idle");
    v_low  = 'x;
    v_mid  = 'x;
    v_high = 'x;
    target = 'x;
    repeat (IDLE_CYCLES) sample();
    report("idle");

    // SOLVES: HIGH DIE, BAD INPUTS, LOW DIE
    hold_reset("solve");
    for (int cycle = 0; cycle < SOLVE_CYCLES; cycle++) begin
      case (cycle)
        5:       drive_inputs(16'd24360, 16'd25700, 16'd26340, 16'd25000);
        130:     drive_inputs(16'd25100, 16'd25000, 16'd25640, 16'd25000);
        260:     drive_inputs(16'd23700, 16'd24300, 16'd24950, 16'd25000);
        default: ;
      endcase
      start = (cycle == 5 || cycle == 130 || cycle == 260);
      sample();
    end
    report("solve");

    $display("trim_reset: end");
    $finish;
  end

endmodule
