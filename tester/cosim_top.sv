// Tester of the d_cosim trim run: trim task, trim solver and a 16-bit successive-approximation voltmeter.

`timescale 1ns / 1ns

// Once the pass device turns off, VOUT falls at about 1 mV/us (1 mA into 1 uF), 8 us for each code of about
// 8 mV. The settle allows 9 us a code for that fall and SETTLE_CYCLES for the loop's recovery after it.
module cosim_top #(
  parameter int CLOCK_NS = 1000,
  parameter int SETTLE_CYCLES = 80,
  parameter int SETTLE_CYCLES_PER_CODE = 9
) (
  input  logic        comp,       // VOUT above the meter's DAC
  output logic [4:0]  trim,       // TRIM pin drive
  output logic [15:0] dac,        // meter DAC code, LSB 100 uV
  output logic        finished,   // trim task returned
  output logic        verdict     // pass of the trim task
);

  // CLOCK AND RESET
  logic clk = 1'b0;
  logic rst_n = 1'b0;

  always #(CLOCK_NS / 2) clk = ~clk;

  // TESTER
  logic        measure_req, measure_ack;
  logic [15:0] measure_value;
  logic [4:0]  tester_trim;

  trim_tester #(.SETTLE_CYCLES(SETTLE_CYCLES), .SETTLE_CYCLES_PER_CODE(SETTLE_CYCLES_PER_CODE)) tester (
    .clk, .rst_n, .trim(tester_trim), .measure_req, .measure_ack, .measure_value
  );

  // PIN DRIVE
  // The pins are registered so that they first move on a clock edge. A change at time zero reaches ngspice only
  // after its first step, and d_cosim then warns of an impossible delay.
  always_ff @(posedge clk) trim <= tester_trim;

  // VOLTMETER
  logic [15:0] trial;

  assign measure_value = dac;

  // The comparator is sampled a whole clock after the DAC moves, so its bridge and the DAC settle first.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dac <= '0;
      trial <= '0;
      measure_ack <= 1'b0;
    end else if (trial != '0) begin
      dac <= (comp ? dac : dac & ~trial) | (trial >> 1);
      trial <= trial >> 1;
      measure_ack <= trial == 16'd1;
    end else if (measure_req && !measure_ack) begin
      dac <= 16'h8000;
      trial <= 16'h8000;
    end else if (!measure_req) begin
      measure_ack <= 1'b0;
    end
  end

  // RUN
  logic [4:0]  final_code;
  logic [15:0] final_vout;
  logic        pass;

  initial begin
    finished = 1'b0;
    verdict = 1'b0;
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    tester.trim_die(final_code, final_vout, pass);
    verdict = pass === 1'b1;
    finished = 1'b1;
  end

endmodule
