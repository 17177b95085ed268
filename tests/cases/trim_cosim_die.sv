// Linear stand-in die and comparator around the d_cosim tester, for its Icarus tests.

`timescale 1ns / 1ns

module trim_cosim_die;

  logic        comp;
  logic [4:0]  trim;
  logic [15:0] dac;
  logic        finished, verdict;

  cosim_top top (.comp, .trim, .dac, .finished, .verdict);

  // DIE AND COMPARATOR
  // VOUT in units of 10 uV, 8 mV a code. The meter's DAC sits half an LSB low, as in the deck.
  int   offset;
  logic stuck;
  int   vout;

  assign vout = 250000 + offset + 800 * (int'(trim) - 16);
  assign comp = stuck ? 1'bx : vout > 10 * int'(dac) - 5;

  // RUN
  initial begin
    if (!$value$plusargs("offset=%d", offset)) begin
      $display("harness fault=no_offset");
      $finish;
    end
    stuck = $test$plusargs("stuck");
    wait (finished === 1'b1);
    $display("harness finished code=%0d verdict=%0d", trim, verdict);
    $finish;
  end

  initial begin
    #20_000_000;
    $display("harness fault=timeout");
    $finish;
  end

endmodule
