// Drives the model's EN, VIN and VREF through the supervisor's cases and prints every edge of its SSE.
`timescale 1ns/1ps

module model_guard_tb;

  real        vin = 3.3;
  real        vref = 0.8;
  real        vout;
  logic       en = 1'b0;

  // Unequal delays and ratios, so that a swapped pair shows
  ar_model #(.UVLO_RISE_RATIO(3.0), .UVLO_FALL_RATIO(2.8), .VREF_PRESENT_V(0.6),
             .EN_RISE_DELAY_S(5.0e-6), .EN_FALL_DELAY_S(8.0e-6)) dut (
    .vin(vin), .vref(vref), .iload(1.0e-3), .trim(5'd16), .en(en), .die_offset_v(0.0), .vout(vout));

  always @(dut.sse)
    if ($realtime > 0.0) $display("sse %0d at_ns %.1f vin %.4f vref %.4f", dut.sse, $realtime, vin, vref);

  initial begin
    // EN FILTER
    #1000 en = 1'b1;
    #19000 en = 1'b0;      // low for 3 us at 20 us, shorter than the fall delay
    #3000 en = 1'b1;
    #17000 en = 1'b0;      // low for good at 40 us
    #20000 en = 1'b1;      // high for 4 us at 60 us, shorter than the rise delay
    #4000 en = 1'b0;
    #16000 en = 1'b1;      // high for good at 80 us

    // LOCK-OUT
    // VIN falls 1 mV a microsecond from 100 us to 2.1 V, then rises back to 3.0 V
    #20000;
    while (vin > 2.1) begin
      vin -= 1.0e-3;
      #1000;
    end
    while (vin < 3.0) begin
      vin += 1.0e-3;
      #1000;
    end

    // VREF PRESENT AND THE THRESHOLDS' SCALE
    #10000 vref = 0.55;    // absent
    #10000 vref = 0.65;    // present again
    #10000 vref = 1.05;    // falling threshold 2.94 V, still released at 3.0 V
    #10000 vref = 1.1;     // falling threshold 3.08 V: locked out
    #10000 vref = 1.05;    // rising threshold 3.15 V: still locked out
    #10000 vref = 0.99;    // rising threshold 2.97 V: released
    #10000 $display("end");
    $finish;
  end

endmodule
