Design review
=============

The plan was reviewed before any circuit was drawn, and a second time later, by reviewers who had only
the specification and the plan. Each finding below is a case they worked by hand. The table gives our fix
and the test or run that covers it, by bench name in signoff/armor_rail.toml. The figures quoted come from
`signoff run signoff/armor_rail.toml` on the schematic netlists unless an entry names another run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - With VREF on the non-inverting input the follower and pass stage close a positive loop, and
       VOUT latches near 0 V at power-up.
     - fatal
     - FB drives the pair device on the mirror's diode side, REF the output side; ar_amp ports are
       named REF and FB.
     - power_up at every corner (function_tt, function); the loop-gain script fails any run whose
       loop gain at the lowest frequency (1 Hz) is not positive.
   * - R2
     - The native follower tops out near VIN - 0.6 V at fast, 125 C, while the pass needs VSG near
       0.55 V at 0.11 mA, so VOUT leaves regulation at light load.
     - fails phase margin and trim at fast
     - Pass L = 1 um, W = 7.5 mm (under 30 uA at VSG = 0.6 V, ff, 125 C); follower W/L = 600 at
       50 uA; every regulating bench prints VIN - PG as headroom_v.
     - stability and trim print headroom_v; load_reg at fast (light_load_vout);
       benches/block/buffer_headroom.sp at fast, 125 C.
   * - R3
     - A 30 dB amplifier balances where its mirror says, not where the pass needs PG, giving 22 to
       89 mV of error.
     - fails function at slow or fast
     - Native replica of the follower in the mirror's diode leg at equal current density, and the
       gain lifted below 100 kHz by a lag at EAO.
     - load_reg at every corner (own rows light_load_vout, load_regulation); power_up at every
       corner; load_step.
   * - R4
     - Trim switches sized at -40 C drift 8 to 13 mV after trim at slow, 125 C.
     - fails vout_trimmed at slow, 125 C
     - Switches at the ground end, each at most 0.02 of its segment at ss, 125 C, 2.75 V (28 to
       445 um).
     - trim prints ron_sw0_ohm .. ron_sw4_ohm at code 31 and the drift at codes 16 and 31 at each
       row's supply and temperature.
   * - R5
     - Trimming on code = 16 + error/step lands one code off near 70 mV of error.
     - costs quantisation budget
     - The code is solved on the divider's ratio and its neighbour is tried; the nearer is kept.
     - tests/test_trim_solve.py at -110 to +110 mV; trim prints code and trimmed_27c_v.
   * - R6
     - A model with only offset, poles, impedance and noise cannot meet 3 mV at every code.
     - fails model_agreement
     - G(code) from the divider's equation with R1, the fixed part, the unit and each switch's
       on-resistance measured at the corner, never from the per-code ratio read back.
     - model bench at every corner (model_agreement); the planted fault swapped_segments, two trim
       switch gates crossed, moves it far past 3 mV.
   * - R7
     - The bias spreads 0.6 to 1.7 times; sized at typical, the amplifier pole can fall below
       crossover at slow, -40 C.
     - fails phase_margin at slow
     - The gain resistor fixes the amplifier's output resistance, so its pole holds as the bias falls.
     - stability at slow, 50 mA, 10 mohm (76.7 deg on the extracted core).
   * - R8
     - A dead macro is a valid DC solution and looks quiet and frugal.
     - rows pass that should fail
     - Every regulating bench checks VOUT, PG, the bias node and the amplifier's balance (FB within
       10 mV of VREF) before it prints; idle current comes from a transient from VIN = 0.
     - planted fault startup_open fails enable_start; planted faults dead_macro_iq and
       dead_macro_noise (the pass gate ladder fed from VIN) are caught because no figure is printed.
   * - R9
     - The follower's body effect limits PSRR near 37 dB.
     - stretch row at risk
     - Budgeted; the lag's extra loop gain at 1 kHz gives more than the estimate.
     - psrr at every corner (57 dB at slow).
   * - R10
     - The trim error sum was written as 12 mV instead of 14 mV.
     - bookkeeping
     - Sum rewritten as 13 mV.
     - none needed

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The specification binds phase margin, noise and PSRR on the extracted core, but no row held
       them there; 0.2 pF of layout at EAO could take 55 degrees to about 40.
     - ships below 45 degrees
     - The core is drawn (layout/ar_core.py) and signoff/armor_rail.toml simulates its extraction,
       with the schematic ar_pass, in every row at every corner, load and ESR of the locked rows.
     - stability, noise and psrr in signoff/armor_rail.toml; drc, lvs and pex in
       signoff/ar_core.toml. The layout took the 50 mA margin at tt from 76.7 to 72.0 degrees.
   * - S2
     - At 30 to 35 dB the load and temperature errors break dropout and trim.
     - fails dropout and vout_trimmed
     - 9.8 pF in series with the amplifier's gain resistor, zero near 90 kHz; phase margin checked at
       0.1, 1, 10 and 50 mA. This held in simulation: before the lag, dropout read 2.418 V at slow,
       125 C and the trimmed VOUT 2.517 V at fast, 125 C.
     - dropout, trim, load_reg; own row phase_margin_mid_load.
   * - S3
     - At fast, 125 C and 0.1 mA the amplifier can rail with the guard and rows passing.
     - VOUT high at light load
     - The guard checks the mirror's output device for saturation; the pass and follower were resized
       (R2). This held in simulation: with the first pass (L = 0.65 um) VOUT was 2.577 V at 0.1 mA,
       ff, 125 C, 3.3 V, and with L = 1 um alone still 2.551 V at 3.6 V, the mirror's VSD 20 mV
       under its VDSAT.
     - own row light_load_vout; every guard.

Review of the first transistor cut
----------------------------------

The landed first cut was read again with short schematic runs outside CI (EN steps with VIN present,
VIN ramps, line, load and code steps, loop gain over corners, loads and ESR). These are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - A native device at zero VGS in ar_bias existed only so that the planted start-up fault failed;
       the slow VIN ramp starts the core without the start-up branch. The mode that needs the branch,
       EN rising with VIN present, had no bench, and with the kick cut the macro stays dead there.
     - the start-up row and its fault showed nothing
     - The device is removed. benches/enable_start.sp holds VIN at the corner's supply and raises EN
       with a 1 us edge; its guard refuses a dead macro, whose 1 mA load would drag VOUT far negative.
     - own row enable_start at every corner, -40 and 125 C; planted fault startup_open aimed at it;
       startup still met on bias_start.
   * - L2
     - With EN high and no load the divider's 10 uA is less than the pass carries at the highest PG
       the follower reaches, so VOUT rose to 2.604 V at fast, 125 C.
     - no locked row, but a named state
     - A bleeder of eight units off the buffer's sink diode draws 40 uA from VOUT while EN is high
       at typical, scaling with the bias current. It counts in iq.
     - own row no_load_vout on the iq bench at every corner, -40 and 125 C; iq at tt.
   * - L3
     - EN rising with VIN present charges 1 uF through a fully-on pass, 0.28 to 0.83 A for a few
       microseconds.
     - no row
     - No soft start yet; the figure is printed and stated in the README.
     - enable_start prints inrush_a.
   * - L4
     - Block benches ran outside sign-off through a script with its own corners and list of the kit's
       model files.
     - a second simulation path
     - The block benches are [[bench]] entries of signoff/armor_rail.toml run with
       ``signoff sim signoff/armor_rail.toml amp_ac --corner slow``; the script is gone. The
       dead-macro test became planted faults.
     - planted faults dead_macro_iq and dead_macro_noise, caught because the guard prints no figure.

Review of the built macro
-------------------------

The built macro was read again with decks run through ``signoff sim`` on the extracted core (short,
overload, VIN loss, brown-out, fast VIN ramps, EN steps, trim at supply and temperature crossings).
These are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - M1
     - No current limit. VOUT shorted through 50 mohm drew 0.39 to 0.82 A for as long as the short
       lasted (2.9 W at fast, -40 C; the review's short deck on the extracted core), and every enable
       drew 0.28 to 0.83 A into 1 uF (enable_start, extracted core).
     - a shorted sensor supply pin dissipates watts
     - ar_limit: a 5 um sense finger in the pass array with its drain held at VOUT, compared with a
       reference from the bias that folds back with VOUT and ramps up after EN rises; above the
       limit it pulls PG towards VIN.
     - own rows current_limit, short_circuit, short_recovery, short_recovery_vout, limit_ripple,
       enable_inrush, enable_time, enable_peak_vout and enable_full_load at every corner, -40 and
       125 C; own row limit_off (the limiter's current into PG at 60 mA); planted fault
       limit_sense_ratio (the sense mirror's finger counts swapped, four times the ratio) fails
       current_limit.
   * - M2
     - VIN lost under a charged output sends 0.61 A out of the VIN pin through the pass and its
       drain-well diode (the review's VIN-loss deck on the extracted core, tt, 1 us fall).
     - supply loss dumps charge into VIN
     - The supervisor, ar_guard, switches the pass well to the higher of VIN and VOUT and turns the
       pass off once VIN is about 8 mV below VOUT; its reverse comparator runs from the well with EN
       low too. The peak current out of VIN went from 577 to 722 mA (1 us fall) and 171 to 231 mA
       (10 us fall) to at most 4.0 and 1.4 mA (vin_loss bench, every corner, -40 and 125 C, before
       and after the supervisor).
     - Built. Own rows reverse_current (1 and 10 us falls, at most 10 mA), reverse_leakage and
       reverse_open_vin (VIN held at 0 V or open, VOUT held at 2.55 V) at every corner, -40 and 125 C.
   * - M3
     - The tester passed dies that the specification fails: its verify window was the whole +/-15 mV
       at 27 C, an end code raised no error, and a far code was read unsettled.
     - escapes at the production tester
     - Verify window of -8.6 to +5.0 mV (the limit less the tester's drift bounds, -3.1 and +6.7 mV
       since P4, and 3.3 mV of meter error either way); an end code without a neighbour rejects the
       die; the settle time grows by 9 us for each code stepped.
     - tests/test_trim_tester.py and tests/test_trim_cosim.py: a die past each end of the range is
       rejected, a die reading +14 mV after trim is rejected, code 2 is read settled, both window
       edges; trimmed_cosim still met.

Review of the plan beyond the specification
-------------------------------------------

One reviewer worked cases through the protection and reverse-blocking plan by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - With a switched well alone, PG stays low as VIN falls and the follower pulls PG to VIN, so the
       pass conducts 0.15 to 0.29 A backwards.
     - reverse current 15 to 30 times the target
     - A comparator supplied from the well pulls PG to the well and EAO to GND and opens a series
       device in the follower's drain.
     - Built: ENI, which the reverse comparator takes low, drives the PG pull-up from WELL, and ENB
       holds EAO at GND and turns off the series PMOS in the follower's drain. Own row
       reverse_current.
   * - B2
     - A cross-coupled well switch floats the well 0.1 to 0.3 V below VIN in every regulating state,
       and a line step then costs dropout.
     - dropout lost in a transient
     - Both well switches driven with full swing by the comparator.
     - Built. Own rows well_tracking (the well within 2.3 mV of VIN, limit 50 mV) and
       well_tracking_vout (VOUT at least 2.4777 V 50 us after the step) at every corner, -40 and 125 C.
   * - B3
     - A ramp reset powered from VIN has no gate drive once VIN is lost, so a restart after a supply
       loss would charge 1 uF at the full limit.
     - restart inrush up to 2.5 times the target
     - The ramp empties through its charge device's drain junction into the collapsed VIN well, and
       a 1 pF capacitor from VIN lifts the reset gate while VIN returns, before the bias runs. The
       junction alone left 0.53 V on the ramp at fast, -40 C, and the restart drew 83 mA (restart
       bench, schematic).
     - own row restart_inrush at every corner, -40 and 125 C.
   * - B4
     - A flat 250 mA limit dissipates 0.9 W in a sustained short at 3.6 V, which puts the junction
       near 165 C at 125 C ambient.
     - a short outlasts the device's rating
     - Fold-back to 86 to 126 mA with VOUT at 0 V (short bench, schematic), 0.45 W at most; the
       datasheet states the dissipation, and thermal shutdown is later work.
     - own rows short_circuit (at most 150 mA) and enable_full_load (an enable into 50 mA of constant
       current completes); the short bench prints pdiss_w.

Review of the current limiter
-----------------------------

Two reviewers read the landed limiter, its benches and the tester, and ran their own decks through
``signoff sim`` on the extracted core and limiter.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - P1
     - EN low for 1 us under a 50 ohm load empties the soft-start ramp, and VOUT falls to 0.03 V at
       slow, -40 C and stays under 2.45 V for 310 us.
     - a glitch on a control line browns out the sensor supply
     - The supervisor filters EN (about 6 us of RC into a Schmitt trigger) before anything uses it.
       The 1 us glitch now leaves VOUT at 2.480 V or more, and the filter reads 4.5 to 8.6 us on both
       edges (en_glitch bench, every corner, -40 and 125 C).
     - Built. Own rows en_glitch (at least 2.45 V), en_filter_fall and en_filter_rise (2 to 20 us).
   * - P2
     - A VIN sag to 1.0 to 2.0 V for 1 ms leaves the bias running and the ramp charged, so the output
       is recharged at the full limit, up to 149 mA.
     - inrush rows exceeded on every deep sag
     - Lock-out against VREF in the supervisor: SSE falls below it and resets the ramp. It reads
       2.489 to 2.496 V rising and 2.345 to 2.350 V falling (uvlo bench), and the recharge after a
       sag to 1.0 or 2.0 V is 51.7 mA at most (brownout bench).
     - Built. Own rows uvlo_rising, uvlo_falling, uvlo_hysteresis, band_chatter and brownout_inrush
       at every corner, -40 and 125 C.
   * - P3
     - limit_ripple reads VOUT, which a 4 MHz oscillation of the limit loop moves by under 8 mV; with
       1 nF planted on ISNS the margin fell to 8.5 deg and the row still passed.
     - the limit loop's stability was not shown
     - limit_loop bench: Tian probe between the limiter's PG output and the pass gate, limiting into
       1 and 15 ohm. The short bench also reads the VIN current, with steps under 27 ns over its window.
       With 1 nF on ISNS (tt, not kept) the new bench read 8.57 deg at 0.66 MHz.
     - Built. Own rows limit_phase_margin (at least 45 deg, both loads and ESR ends) and
       limit_current_ripple (at most 5 mA).
   * - P4
     - The tester's verify window allowed +4.7 mV of drift over supply and temperature, but the trim
       bench read up to +5.47 mV at fast, 125 C, so a die read at the window's top (+7.0 mV) could end
       at +15.8 mV with the meter's error.
     - a production escape against vout_trimmed
     - The trim bench prints drift_mv. The tester's drift bounds are -3.1 and +6.7 mV, about 1 mV
       beyond the -2.025 to +5.612 mV read at tt, slow and fast (schematic, 10 samples, -40 and
       125 C), so the window is -8.6 to +5.0 mV.
     - Built. Own row trim_drift at every corner, -40 and 125 C, 10 samples, limits -3.1 and +6.7 mV;
       tests/test_trim_tester.py fails unless DRIFT_DOWN and DRIFT_UP in tester/trim_tester.sv equal
       them; tests/test_trim_cosim.py rejects a die read at +6.9 mV and tries both window edges with
       the solved code and with the neighbour kept.

Review of the supervisor plan
-----------------------------

One reviewer, with the specification, the plan and the landed netlists, worked cases through the
supervisor's plan by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - With VIN at 0 V and VOUT held at 2.55 V, the limiter's XMXD sources from the switched well into
       trip, which XMRO's drain junction clamps in the VIN well: 20 to 40 uA from the output into VIN.
     - reverse leakage 20 to 40 times the target
     - XMXD sources from VIN (its body stays on WELL); no device that conducts from WELL reaches a
       node with a junction in a VIN well.
     - Built. Own row reverse_leakage on the whole macro with the limiter in: at most 0.0032 uA, and
       VIN left open through 1 Mohm rises to at most 3.2 mV (reverse_dc bench).
   * - G2
     - With VREF late, a lock-out against VREF never holds and the ramp completes with nothing to
       charge; at VREF = 0.4 V the threshold falls to about 1.15 V.
     - full-limit inrush when VREF arrives
     - SSE also waits for VREF above a coarse reference of about 0.6 V (a diode's VGS less a native's,
       0.56 to 0.62 V over the corners), which the supervisor's own bias makes on the filtered EN.
     - Built. Own rows vref_late (VREF stepped 0 to 0.8 V 2 ms after VIN and EN, at most 66 mA) and
       vref_absent (VREF held at 0 or 0.4 V, SSE never above 0.5 V).
   * - G3
     - A row on VOUT's peak to peak in the band between the lock-out and 2.75 V fails a correct
       macro, whose VOUT tracks VIN down.
     - a row that cannot tell chatter from tracking
     - The row measures the largest rise of VOUT while VIN falls through the band.
     - Built. Own row band_chatter (uvlo bench, scripts/band_chatter.py, at most 20 mV); it reads 0 mV
       at every corner.
   * - G4
     - A sag that stays above the lock-out and returns fast is a line step in dropout, and the output
       takes C dVIN/dt, up to the current limit.
     - brownout_inrush holds only below the lock-out
     - The datasheet states it and names the current_limit row; brownout_inrush holds sags to 1.0
       and 2.0 V, both below the lock-out.
     - brownout_inrush at 1.0 and 2.0 V; the datasheet's supervisor section.


Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - Model against extracted core and limiter (review deck, not in CI): at 10 mA, fast, model
       VOUT over 3 mV high; the row named no load.
     - misleading document
     - Datasheet note: agreement at 1 mA, each corner's supply.
     - Datasheet note 1.
