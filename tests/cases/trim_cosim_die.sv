// Linear stand-in die and comparator around the d_cosim tester, for its Icarus tests.

`timescale 1ns / 1ns

module trim_cosim_die;

  logic        comp;
  logic [4:0]  trim;
  logic [15:0] dac;
  logic        finished, verdict;

  cosim_top top (.comp, .trim, .dac, .finished, .verdict);

  // DIE AND COMPARATOR
  // VOUT in units of 10 uV, 8 mV a code, and heavy more wherever TRIM2 is high, as from a 4-unit segment of
  // the wrong weight, which the readings at codes 8, 16 and 24 never see. VOUT rises at once but falls at
  // 1 mV/us, as the transistor die does with 1 mA into 1 uF. The meter's DAC sits half an LSB low, as in
  // the deck.
  int   offset;
  int   heavy = 0;
  logic stuck;
  int   settled;
  int   vout = 0;

  assign settled = 250000 + offset + 800 * (int'(trim) - 16) + (trim[2] ? heavy : 0);
  assign comp = stuck ? 1'bx : vout > 10 * int'(dac) - 5;

  initial begin
    wait ((^trim) !== 1'bx);
    vout = settled;
    forever begin
      #1000;
      vout = settled > vout - 100 ? settled : vout - 100;
    end
  end

  // RUN
  initial begin
    if (!$value$plusargs("offset=%d", offset)) begin
      $display("harness fault=no_offset");
      $finish;
    end
    void'($value$plusargs("heavy=%d", heavy));
    stuck = $test$plusargs("stuck");
    wait (finished === 1'b1);
    $display("harness finished code=%0d verdict=%0d time_us=%0d", trim, verdict, $time / 1000);
    $finish;
  end

  initial begin
    #20_000_000;
    $display("harness fault=timeout");
    $finish;
  end

endmodule
