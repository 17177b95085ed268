// Real-number model of the ARMOR-RAIL regulator, parameterised per corner from its block benches.
`timescale 1ns/1ps

module ar_model #(
  // AMPLIFIER
  parameter real OFFSET_V = 0.0,          // FB less VREF at LOAD_REF_A and VIN_REF_V
  parameter real LOAD_REF_A = 1.0e-3,
  parameter real VIN_REF_V = 3.3,
  parameter real TRANSRES_OHM = 0.0,      // FB shift per ampere of load above LOAD_REF_A
  parameter real LIGHT_TRANSRES_OHM = 0.0,  // and below it, where the pass leaves strong inversion
  parameter real LINE_V_PER_V = 0.0,      // FB shift per volt of VIN

  // DIVIDER
  parameter real R1_OHM = 168.0e3,
  parameter real R2_FIXED_OHM = 73.3e3,
  parameter real UNIT_OHM = 380.0,
  parameter real RON0_OHM = 7.0,
  parameter real RON1_OHM = 7.0,
  parameter real RON2_OHM = 7.0,
  parameter real RON3_OHM = 7.0,
  parameter real RON4_OHM = 7.0,

  // PASS AND OUTPUT
  parameter real RON_PASS_OHM = 4.0,      // fully driven pass, VIN to VOUT
  parameter real COUT_F = 1.0e-6,

  // LOOP
  parameter real LOOP_POLE_HZ = 100.0e3,  // closed-loop dominant pole, near the crossover
  parameter real SECOND_POLE_HZ = 300.0e3,

  // CURRENT LIMIT AND SOFT START
  // LIMITED = 0 leaves the limiter out. Every harness here sets it from the corner's parameters and
  // waits out the soft start before its first reading.
  parameter bit  LIMITED = 1'b0,
  parameter real ILIM_A = 126.0e-3,         // VOUT at 2.0 V, above the fold
  parameter real ILIM_SHORT_A = 98.0e-3,    // VOUT at 0 V
  parameter real FOLD_LOW_V = 0.1,          // the limit rises in a straight line between these
  parameter real FOLD_HIGH_V = 0.95,
  parameter real RAMP_START_A = 17.0e-3,    // limit as SSE rises
  parameter real RAMP_DELAY_S = 28.0e-6,    // held at the start value this long after SSE rises
  parameter real RAMP_SLOPE_A_PER_S = 530.0,

  // SUPERVISOR
  // SSE, which runs the pass and the soft start, needs the filtered EN, VIN above the lock-out and
  // VREF present. The lock-out's thresholds are fixed ratios of VREF.
  parameter real UVLO_RISE_RATIO = 3.125,   // VIN over VREF where the lock-out releases
  parameter real UVLO_FALL_RATIO = 2.9375,  // and where it engages again once released
  parameter real VREF_PRESENT_V = 0.6,
  parameter real EN_RISE_DELAY_S = 6.0e-6,  // EN to SSE; an EN level held for less is lost
  parameter real EN_FALL_DELAY_S = 6.0e-6,

  // NOISE
  parameter real NOISE_V_RTHZ = 90.0e-9,  // output density, flat equivalent over 10 Hz to 100 kHz
  parameter integer SEED = 1,

  parameter real STEP_NS = 20.0
) (
  input  real        vin,
  input  real        vref,
  input  real        iload,
  input  logic [4:0] trim,
  input  logic       en,
  input  real        die_offset_v,        // the die's own input offset, 0 for a nominal die
  output real        vout
);

  localparam real PI = 3.14159265358979;
  localparam real STEP_S = STEP_NS * 1.0e-9;

  // DIVIDER EQUATION
  // A high TRIM bit shorts its segment, leaving the switch's own resistance in the string.
  function automatic real r2_of(input logic [4:0] code);
    real r2;
    r2 = R2_FIXED_OHM;
    r2 += code[0] ? RON0_OHM :  1.0 * UNIT_OHM;
    r2 += code[1] ? RON1_OHM :  2.0 * UNIT_OHM;
    r2 += code[2] ? RON2_OHM :  4.0 * UNIT_OHM;
    r2 += code[3] ? RON3_OHM :  8.0 * UNIT_OHM;
    r2 += code[4] ? RON4_OHM : 16.0 * UNIT_OHM;
    return r2;
  endfunction

  function automatic real gain_of(input logic [4:0] code);
    return 1.0 + R1_OHM / r2_of(code);
  endfunction

  // STATIC OPERATING POINT
  function automatic real regulated(input real supply, input real load, input logic [4:0] code,
                                    input real offset);
    real feedback;
    feedback = vref + OFFSET_V + offset + LINE_V_PER_V * (supply - VIN_REF_V);
    if (load >= LOAD_REF_A)
      feedback += TRANSRES_OHM * (load - LOAD_REF_A);
    else
      feedback += LIGHT_TRANSRES_OHM * (load - LOAD_REF_A);
    return feedback * gain_of(code);
  endfunction

  function automatic real dropout_limit(input real supply, input real load);
    return supply - RON_PASS_OHM * load;
  endfunction

  // CURRENT LIMIT EQUATIONS
  // I_lim(VOUT, t) = min(fold(VOUT), ramp(t)), and the pass cannot pass more than its headroom allows.
  function automatic real fold(input real out);
    if (out <= FOLD_LOW_V)
      return ILIM_SHORT_A;
    if (out >= FOLD_HIGH_V)
      return ILIM_A;
    return ILIM_SHORT_A + (ILIM_A - ILIM_SHORT_A) * (out - FOLD_LOW_V) / (FOLD_HIGH_V - FOLD_LOW_V);
  endfunction

  function automatic real ramp(input real since_enable);
    if (since_enable <= RAMP_DELAY_S)
      return RAMP_START_A;
    return RAMP_START_A + RAMP_SLOPE_A_PER_S * (since_enable - RAMP_DELAY_S);
  endfunction

  function automatic real pass_limit(input real supply, input real out, input real since_enable);
    real limit;
    limit = fold(out) < ramp(since_enable) ? fold(out) : ramp(since_enable);
    if ((supply - out) / RON_PASS_OHM < limit)
      limit = (supply - out) / RON_PASS_OHM;
    return limit;
  endfunction

  // SUPERVISOR STATE
  // The filter is an inertial delay: EN must hold its new level for the edge's whole delay.
  localparam integer RISE_STEPS = $rtoi(EN_RISE_DELAY_S / STEP_S + 0.5);
  localparam integer FALL_STEPS = $rtoi(EN_FALL_DELAY_S / STEP_S + 0.5);

  logic   en_filtered, supply_good, sse;
  integer en_held;

  function automatic logic lockout_released(input logic released, input real supply, input real reference);
    return supply > (released ? UVLO_FALL_RATIO : UVLO_RISE_RATIO) * reference;
  endfunction

  // LOOP SECTIONS AND NOISE
  // The noise is white at the sample rate, so its density below the loop poles is NOISE_V_RTHZ.
  real alpha1, alpha2, noise_sigma;
  real section1, section2, target;
  real step, available, since_enable;
  integer seed_state;

  initial begin
    alpha1 = 1.0 - $exp(-2.0 * PI * LOOP_POLE_HZ * STEP_S);
    alpha2 = 1.0 - $exp(-2.0 * PI * SECOND_POLE_HZ * STEP_S);
    noise_sigma = NOISE_V_RTHZ * $sqrt(0.5 / STEP_S);
    seed_state = SEED;
    section1 = 0.0;
    section2 = 0.0;
    since_enable = 0.0;
    vout = 0.0;
    en_filtered = 1'b0;
    en_held = 0;
    supply_good = 1'b0;
    sse = 1'b0;
  end

  always #(STEP_NS) begin
    // EN filter, lock-out and VREF present
    if ((en === 1'b1) != en_filtered) begin
      en_held++;
      if (en_held > (en_filtered ? FALL_STEPS : RISE_STEPS)) begin
        en_filtered = !en_filtered;
        en_held = 0;
      end
    end else begin
      en_held = 0;
    end
    supply_good = en_filtered && lockout_released(supply_good, vin, vref);
    sse = en_filtered && supply_good && vref > VREF_PRESENT_V;

    if (sse) begin
      target = regulated(vin, iload, trim, die_offset_v);
      if (target > dropout_limit(vin, iload))
        target = dropout_limit(vin, iload);
      target += noise_sigma * $dist_normal(seed_state, 0, 1000000) * 1.0e-6;
      section1 += alpha1 * (target - section1);
      step = alpha2 * (section1 - section2);

      // Limited pass: VOUT integrates (I_lim - I_load) / C_out
      if (LIMITED) begin
        available = pass_limit(vin, section2, since_enable);
        if (iload + COUT_F * step / STEP_S > available) begin
          step = (available - iload) * STEP_S / COUT_F;
          // The loop sections follow the limited VOUT, so the loop takes over without a jump once
          // its own demand falls below the limit.
          section1 = section2 + step / alpha2;
        end
      end
      since_enable += STEP_S;

      section2 += step;
      if (section2 < 0.0)
        section2 = 0.0;
    end else begin
      // Pass gate at VIN: the load alone discharges the output capacitor, and the ramp is reset
      section2 -= iload * STEP_S / COUT_F;
      if (section2 < 0.0)
        section2 = 0.0;
      section1 = section2;
      since_enable = 0.0;
    end
    vout = section2;
  end

endmodule
