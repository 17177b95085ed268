Design review
=============

The plan was reviewed before any circuit was drawn, and a second time later, by reviewers who had only
the specification and the plan. Each finding below is a case they worked by hand. The table gives our fix
and the test or run that covers it, by bench name in signoff/armor_rail.toml. The figures quoted come from
`signoff run signoff/armor_rail.toml` on the schematic netlists.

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
     - G(code) from the divider at each code (benches/block/divider_codes.sp prints all 32).
     - not built yet (model_agreement pending).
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
