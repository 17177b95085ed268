// Trim task on the real-number model, one die after another from a file of input offsets in microvolts.

`timescale 1ns / 1ps
`include `PARAMS_FILE

// TESTER AND VOLTMETER
module model_tester #(
  parameter int    CLOCK_NS = 100,
  // The model settles exponentially at its loop pole and never slews, so its settle grows with the log of the
  // step. At the slowest pole, 60 kHz at slow, one code (8 mV) settles to 10 uV in 18 us and the whole range
  // (250 mV) in 27 us. 20 us and 0.5 us a code give 20.5 and 35.5 us.
  parameter int    SETTLE_CYCLES = 200,
  parameter int    SETTLE_CYCLES_PER_CODE = 5,
  parameter int    AVERAGE_SAMPLES = 500,  // 10 us of VOUT
  parameter real   SAMPLE_NS = 20.0,
  parameter real   START_NS = 1.0e6    // the soft start may take up to 1 ms, the enable_time row's limit
) (
  input  real        vout,
  output logic [4:0] trim,
  output real        die_offset_v
);

  // CLOCK AND RESET
  logic clk = 1'b0;
  logic rst_n = 1'b0;

  always #(CLOCK_NS / 2) clk = ~clk;

  // TESTER
  logic        measure_req;
  logic        measure_ack = 1'b0;
  logic [15:0] measure_value = '0;

  trim_tester #(.SETTLE_CYCLES(SETTLE_CYCLES), .SETTLE_CYCLES_PER_CODE(SETTLE_CYCLES_PER_CODE)) tester (
    .clk, .rst_n, .trim, .measure_req, .measure_ack, .measure_value
  );

  // VOLTMETER
  // VOUT averaged over the window and rounded to the nearest 100 uV, as the production meter reads it.
  function automatic logic [15:0] quantise(input real volts);
    real steps;
    steps = volts / 100.0e-6 + 0.5;
    if (steps < 0.0) return '0;
    if (steps > 65535.0) return 16'hffff;
    return 16'($rtoi(steps));
  endfunction

  initial begin
    real sum;

    forever begin
      wait (measure_req === 1'b1);
      sum = 0.0;
      repeat (AVERAGE_SAMPLES) begin
        #(SAMPLE_NS);
        sum += vout;
      end
      @(posedge clk);
      measure_value <= quantise(sum / AVERAGE_SAMPLES);
      measure_ack <= 1'b1;
      wait (measure_req === 1'b0);
      @(posedge clk);
      measure_ack <= 1'b0;
    end
  end

  // DIES
  initial begin
    string       offsets_path;
    int          offsets, fields, dies;
    int          offset_uv;
    logic [4:0]  final_code;
    logic [15:0] final_vout;
    logic        pass;

    die_offset_v = 0.0;
    if (!$value$plusargs("offsets=%s", offsets_path)) $fatal(1, "harness fault=no_offsets_argument");
    offsets = $fopen(offsets_path, "r");
    if (offsets == 0) $fatal(1, "harness fault=no_offsets_file path=%s", offsets_path);

    #(START_NS);
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    dies = 0;

    forever begin
      fields = $fscanf(offsets, "%d\n", offset_uv);
      if (fields == -1) break;
      if (fields != 1) $fatal(1, "harness fault=garbled_offset line=%0d", dies + 1);
      dies++;
      die_offset_v = offset_uv * 1.0e-6;
      $display("die %0d offset_uv=%0d", dies, offset_uv);
      tester.trim_die(final_code, final_vout, pass);
    end
    $fclose(offsets);

    if (dies == 0) $fatal(1, "harness fault=no_offsets");
    $display("harness dies=%0d", dies);
    $finish;
  end

endmodule

// DIE
module model_die;

  real        vin = 3.3;
  real        vref = 0.8;
  real        iload = 1.0e-3;
  logic       en = 1'b1;
  logic [4:0] trim;
  real        die_offset_v, vout;

  ar_model #(`AR_MODEL_PARAMS, `AR_MODEL_LIMIT_PARAMS, `AR_MODEL_GUARD_PARAMS, .SEED(11)) die (
    .vin, .vref, .iload, .trim, .en, .die_offset_v, .vout
  );

  model_tester harness (.vout, .trim, .die_offset_v);

endmodule
