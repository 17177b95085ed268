// Steps the model through a list of operating points and writes its settled VOUT at each.
`timescale 1ns/1ps
`include "model_params.svh"

module agreement_tb;

  real vin = 3.3;
  real iload = 1.0e-3;
  logic [4:0] trim = 5'd16;
  logic en = 1'b0;
  real vout;

  ar_model #(`AR_MODEL_PARAMS) dut (
    .vin(vin), .iload(iload), .trim(trim), .en(en), .die_offset_v(0.0), .vout(vout));

  localparam real SETTLE_NS = 50.0e3;
  localparam integer AVERAGE_STEPS = 500;   // 10 us of samples

  integer points, results, code;
  integer count = 0;
  real supply, load, sum;
  string points_path, results_path;

  initial begin
    if (!$value$plusargs("points=%s", points_path) || !$value$plusargs("results=%s", results_path)) begin
      $display("agreement: +points= and +results= are required");
      $fatal(1);
    end
    points = $fopen(points_path, "r");
    if (points == 0) begin
      $display("agreement: cannot open %s", points_path);
      $fatal(1);
    end
    results = $fopen(results_path, "w");
    en = 1'b1;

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
