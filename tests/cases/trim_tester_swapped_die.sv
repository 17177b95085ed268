// Model die with its TRIM3 and TRIM4 pins crossed, for the tester task's known-answer tests.

`timescale 1ns / 1ps

module model_die_swapped;

  real        vin = 3.3;
  real        iload = 1.0e-3;
  logic       en = 1'b1;
  logic [4:0] trim;
  real        die_offset_v, vout;

  ar_model #(`AR_MODEL_PARAMS, .SEED(11)) die (
    .vin, .iload, .trim({trim[3], trim[4], trim[2:0]}), .en, .die_offset_v, .vout
  );

  model_tester harness (.vout, .trim, .die_offset_v);

endmodule
