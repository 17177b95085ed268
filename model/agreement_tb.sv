// Enables the model, then steps it through a list of operating points and writes its settled VOUT at each.
`timescale 1ns/1ps
`include "model_params.svh"

module agreement_tb;

  real vin = 3.3;
  real iload = 1.0e-3;
  logic [4:0] trim = 5'd16;
  logic en = 1'b0;
  real vout;

  ar_model #(`AR_MODEL_PARAMS, `AR_MODEL_LIMIT_PARAMS) dut (
    .vin(vin), .iload(iload), .trim(trim), .en(en), .die_offset_v(0.0), .vout(vout));

  localparam real SETTLE_NS = 50.0e3;
  localparam integer AVERAGE_STEPS = 500;   // 10 us of samples
  localparam real ENABLE_GOOD_V = 2.45;
  localparam real ENABLE_LIMIT_NS = 2.0e6;

  integer points, results, enable, code;
  integer count = 0;
  real supply, load, sum, enable_load, enabled_at;
  string points_path, results_path, enable_path;

  initial begin
    if (!$value$plusargs("points=%s", points_path) || !$value$plusargs("results=%s", results_path)
        || !$value$plusargs("enable=%s", enable_path) || !$value$plusargs("enable_vin=%f", vin)
        || !$value$plusargs("enable_load=%f", enable_load)) begin
      $display("agreement: +points=, +results=, +enable=, +enable_vin= and +enable_load= are required");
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
    while (vout <= ENABLE_GOOD_V && $realtime - enabled_at < ENABLE_LIMIT_NS) begin
      iload = enable_load * (vout > 0.1 ? 1.0 : (vout > 0.0 ? vout / 0.1 : 0.0));
      #20;
    end
    if (vout <= ENABLE_GOOD_V) begin
      $display("agreement: VOUT %.4f V, never above %.2f V after EN rises", vout, ENABLE_GOOD_V);
      $fatal(1);
    end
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
