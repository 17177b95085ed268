// Enables the model, then steps it through a list of operating points and writes its settled VOUT at each.
`timescale 1ns/1ps
`include "model_params.svh"

module agreement_tb;

  real vin = 3.3;
  real vref = 0.8;    // the transistor benches' VREF, so the lock-out and VREF present release
  real iload = 1.0e-3;
  logic [4:0] trim = 5'd16;
  logic en = 1'b0;
  real vout;

  ar_model #(`AR_MODEL_PARAMS, `AR_MODEL_LIMIT_PARAMS, `AR_MODEL_GUARD_PARAMS) dut (
    .vin(vin), .vref(vref), .iload(iload), .trim(trim), .en(en), .die_offset_v(0.0), .vout(vout));

  localparam real SETTLE_NS = 50.0e3;
  localparam integer AVERAGE_STEPS = 500;   // 10 us of samples
  localparam real ENABLE_LIMIT_NS = 2.0e6;

  integer points, results, enable, code;
  integer count = 0;
  real supply, load, sum, enable_load, enable_good, enabled_at;
  string points_path, results_path, enable_path;

  initial begin
    if (!$value$plusargs("points=%s", points_path) || !$value$plusargs("results=%s", results_path)
        || !$value$plusargs("enable=%s", enable_path) || !$value$plusargs("enable_vin=%f", vin)
        || !$value$plusargs("enable_load=%f", enable_load) || !$value$plusargs("enable_good=%f", enable_good)) begin
      $display("agreement: +points=, +results=, +enable=, +enable_vin=, +enable_load= and +enable_good= are required");
      $fatal(1);
    end
    points = $fopen(points_path, "r");
    if (points == 0) begin
      $display("agreement: cannot open %s", points_path);
      $fatal(1);
    end

    // ENABLE
    // EN rises 1 us in, clear of the model's own initial block. The load eases off below 0.1 V, as the
    // transistor bench's sink does.
    #(1000);
    en = 1'b1;
    enabled_at = $realtime;
    while (vout <= enable_good && $realtime - enabled_at < ENABLE_LIMIT_NS) begin
      iload = enable_load * (vout > 0.1 ? 1.0 : (vout > 0.0 ? vout / 0.1 : 0.0));
      #20;
    end
    // A model that settles below the transistors' level (a divider fault) is given the whole 2 ms, a
    // lower bound, so that its error is printed as a lower bound too instead of stopping the bench.
    if (vout <= enable_good)
      $display("agreement: VOUT %.4f V, not above %.4f V within 2 ms of EN", vout, enable_good);
    enable = $fopen(enable_path, "w");
    $fdisplay(enable, "%.9e", ($realtime - enabled_at) * 1.0e-9);
    $fclose(enable);

    results = $fopen(results_path, "w");

    // ONE POINT A LINE: VIN, LOAD, CODE
    while ($fscanf(points, "%f %f %d\n", supply, load, code) == 3) begin
      vin = supply;
      iload = load;
      trim = code[4:0];
      #(SETTLE_NS);
      sum = 0.0;
      repeat (AVERAGE_STEPS) begin
        #20;
        sum += vout;
      end
      $fdisplay(results, "%.4f %.6e %0d %.9f", supply, load, code, sum / AVERAGE_STEPS);
      count++;
    end
    $fclose(results);
    $display("agreement: %0d points", count);
    $finish;
  end

endmodule
