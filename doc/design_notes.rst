Design notes
============

Each design failure met while building the macro, with its cause and fix. Each figure names the run
that made it: a `signoff sim` or `signoff run` of a bench in signoff/armor_rail.toml, either on the
schematic netlists or with the drawn ar_core and ar_limit extracted (the pass array is always schematic). None is from
the model.

Amplifier gain too low for the static rows
------------------------------------------

The first amplifier set its gain with 175 kohm between the mirror drains, 27 to 34 dB over the corners.
The whole circuit then missed three rows: dropout read 2.418 V at slow, 125 C (limit 2.45 V), the trimmed
VOUT 2.517 V at fast, 125 C (limit 2.515 V), and the load regulation from 0.1 to 50 mA was 64 to 94 mV.
The cause is the finite loop gain against the 0.6 V that the pass's VSG moves over the load range.

We put 9.8 pF in series with the gain resistor. Below about 90 kHz the amplifier now has the devices' own
gain (41 to 48 dB), above it the old 30 dB and the old output pole. The 50 mA crossover (0.5 to 0.7 MHz at
10 mohm) stays above the doublet. Load regulation fell to 10 to 31 mV and every static row is met.

Amplifier rails at light load, fast and hot
-------------------------------------------

At ff, 125 C and 0.1 mA the loop must raise PG until the pass carries only 0.11 mA. With the first pass
(W = 5 mm, L = 0.65 um) that needs VSG near 0.6 V, above what the follower reaches with the mirror
saturated. The mirror went into triode and VOUT rose to 2.577 V. Lengthening the pass to L = 1 um alone
left VOUT at 2.551 V, with the mirror's VSD 20 mV under its VDSAT.

Two changes fix it. The pass is now L = 1 um, W = 7.5 mm, which carries 29 uA at VSG = 0.6 V (ff, 125 C)
and 3.84 ohm at ss, 125 C. A longer L does not help: at equal on-resistance the weak-inversion current at
a given VSG stayed within 20 % from L = 1 to 1.5 um. The follower is now W/L = 600 at 50 uA, in weak
inversion, which lowers its VGS by about 70 mV (buffer_headroom at ff, 125 C: VIN - PG at the
highest EAO went from 0.512 to 0.444 V). The replica in ar_amp follows at five fingers. VOUT at
0.1 mA is now 2.516 V at fast with the mirror saturated, and the guard checks that saturation.

Beta multiplier starts on its own leakage
-----------------------------------------

With K = 4 the subthreshold loop gain of the core is about 4, so the core leaves its zero state on
leakage during a slow VIN ramp even with the start-up branch cut. The first cut added a native device
at zero VGS on the NMOS gate line, which sank 50 to 130 nA at 125 C, only so that a cut start-up branch
failed the startup row. That device weakened the bias to catch a fault, and the mode that really needs
the start-up branch had no bench.

The device is gone. The start-up branch matters when EN rises with VIN already present, so
benches/enable_start.sp holds VIN at the corner's supply and raises EN with a 1 us edge, with a 1 mA
load. It reads 3.19 to 7.98 uA at every corner at -40 and 125 C (own row enable_start), and the
planted fault startup_open, which cuts the kick in the schematic and in the layout, leaves the macro
dead there. Without the kick, the 1 mA current-source load drags a dead macro's VOUT far below ground,
so the guard refuses the run and no figure is printed. bias_start, on the slow ramp, still reads 3.19
to 7.98 uA.

An earlier start-up kick into the NMOS gate line stalled the core near 0.66 uA, because body effect
starved it. The kick now pulls the PMOS gate line to ground through the EN switch.

VOUT high with no load
----------------------

With EN high and nothing on the pin, the pass must carry no more than the divider's 10 uA. At fast and
125 C it carries more than that at the highest PG that keeps the amplifier's mirror saturated, so the
mirror went into triode and VOUT rose (iq bench: 2.537 V with the guard refusing, 2.604 V in an earlier
review run). A bleeder of eight units off the buffer's sink diode (XMBL in ar_core, 40 uA at typical,
scaling with the bias) fixes it. With four units VOUT was still 2.526 V at fast, 125 C, with the mirror
1 mV from triode. With eight it is 2.520 V on the extracted core (own row no_load_vout). The quiescent
current at tt went from 129.8 to 170.5 uA (limit 340 uA).

Mirror flicker at the pass's channel length
-------------------------------------------

A mirror at L = 0.5 um and the pass's current density gave 48 nV/rtHz at 10 kHz. At L = 1 um, with W
refitted so its VSG still matches the pass at 10 mA, the amplifier gives 21 nV/rtHz at tt.

Margin lost to the drawn core
-----------------------------

The first `signoff run` with the extracted ar_core met every row, but the 50 mA, 10 mohm phase margin
fell by 3.4 to 4.7 degrees: 76.7 to 72.0 at tt, 80.1 to 76.7 at slow and 79.3 to 75.7 at fast. The
extraction adds 2.4 pF of wiring capacitance in all (signoff's ar_core.wiring_fF), which we have not
split by net. Our reading is that the part on EAO and PG lowers the amplifier and gate poles that set
the margin at 50 mA. Noise (28.0
against 28.1 uV at fast) and PSRR (57.7 dB at slow on both) did not move. Nothing was changed; the
margin stands 27 degrees above the limit.

Model against the transistors
-----------------------------

The model's divider is 1 + R1 / R2(code), with R2(code) built from the fixed part, the unit times each
open segment's weight and each closed switch's on-resistance, all measured by the model bench at the
corner. Each closed switch is about 1 % of its segment at tt (3.8 to 62 ohm against 380 ohm to 6.1
kohm), and leaving them out puts the model 1.3 mV above the transistors at code 16 and 3.0 mV above at
code 31 (computed from the tt parameters), which would use the whole 3 mV limit. With the switches in
R2, the model bench in `signoff run` reads 0.0507 mV at tt, 0.0623 mV at slow and 0.0696 mV at fast
over the 32 codes at 1 mA (limit 3 mV), the model against the extracted ar_core and ar_limit with the
schematic ar_pass. Before the limiter went in it read 0.0325 to 0.0491 mV. The difference is the model's
seeded noise, which now lands on other steps because the testbench runs an enable first. The planted fault swapped_segments crosses the gates of two segments' switches
in ar_divider and gave 200.3 mV in a run of the model bench on a patched copy.

- The model's limit is the lesser of a ramp and a straight fold from the limit at VOUT = 0 to the
  limit at 2.0 V, both measured at the corner by the model bench. A ramp fitted as one straight line
  from EN came out 16 to 30 % fast, because the transistors' limit stays flat for 9 to 67 us before it
  climbs, so the ramp is a held start value, a delay and a slope. The model's enable time is then within
  2.2 % (tt), 0.04 % (slow) and 8.0 % (fast) of the transistors' (own row model_enable_time).
- The enable time of the model bench ends at 98 % of each side's settled VOUT, not at 2.45 V. With the
  planted fault swapped_segments the die settles near 2.44 V, and a fixed 2.45 V stopped the bench
  instead of letting model_agreement fail; the model now gets the transistors' level, and a model that
  never reaches it in 2 ms is given 2 ms, a lower bound.
- The noise density came from a .noise run whose raw file ngspice wrote in binary, which the reader of
  ASCII raw files refused. The bench sets filetype=ascii before the noise analysis.
- The amplifier's input for a given load (its offset with the loop broken at FBA) was first found with
  one fine DC sweep of some 3000 points for each load and supply, which made the bench too slow for
  CI. It now sweeps coarsely, then finely around the coarse crossing.

The model follows the supervisor through its own SSE, which is high when the filtered EN is high, VIN
is above the lock-out and VREF is present. SSE low turns the pass off and resets the ramp, as on the
transistors, and the ramp is timed from SSE on both sides, because the transistors' pass current
starts only there. EN passes an inertial delay, one for each edge, so an EN level held for less than
its edge's delay is lost. The lock-out releases above UVLO_RISE_RATIO x VREF and, once released, engages
below UVLO_FALL_RATIO x VREF. It starts again from the rising threshold whenever the filtered EN is low,
as ar_guard's does. VREF present means VREF above VREF_PRESENT_V. VREF is an input of the model, and
every harness drives it at 0.8 V. The model bench measures the five parameters on ar_guard alone at
the corner, reading SSE at half of WELL, in one ngspice session of about 6 s:

- VIN swept from 2.0 to 2.8 V and back at 1 V/ms, with EN tied to VIN and VOUTS at 0 V, for the two
  ratios;
- VREF ramped from 0 to 0.8 V with EN high, for VREF present;
- EN low from 20 to 60 us at the corner's supply, for the delay of each edge.

The figures below come from `signoff sim` of the model bench at each corner, with the drawn ar_core
and ar_limit extracted and ar_guard and ar_pass on the schematic. The enable time now includes the
filter's rise delay on both sides.

======  ========  ========  ============  ========  ========  ===============  ============
corner  rising    falling   VREF present  EN rise   EN fall   model_agreement  enable error
======  ========  ========  ============  ========  ========  ===============  ============
tt      2.4935 V  2.3478 V  0.5945 V      5.975 us  6.722 us  0.0586 mV        2.40 %
slow    2.4965 V  2.3498 V  0.6005 V      7.591 us  8.427 us  0.0417 mV        0.17 %
fast    2.4889 V  2.3458 V  0.5815 V      4.788 us  5.296 us  0.0824 mV        7.18 %
======  ========  ========  ============  ========  ========  ===============  ============

The lock-out's figures are the measured ratios times 0.8 V. The model's enable times are 91.2 us (tt),
144.8 us (slow) and 53.6 us (fast) against the transistors' 93.4, 144.6 and 57.8 us.

- Once the supervisor was in, the model bench stopped at tt in its loop gain step ("the loop gain never
  falls through unity"). ngspice found no operating point there by Newton, gmin or source stepping, and
  the sign-off's [spice] init does not reach an ngspice that a script starts, so its default 10 us
  fallback transient ran and left the soft start half charged. Every session of the bench now sends
  ``optran 1 1 1 1u 3m 0`` first. That was not enough, because the loop was broken by 1e9 H and 1 F,
  which a transient treats as an open wire and a held FBA, so the fallback ended with the loop open.
  The loop is now read by a Tian probe in the FB to FBA wire, as the stability bench does, which keeps
  the loop closed at DC.
- The noise step then stopped on the supervisor's fully-on switches, whose channel noise the kit gives
  as NaN (the kit's trap that the noise bench handles). It now injects across the same twelve switches
  as the noise bench. Each of its analyses also ran the 3 ms fallback again (10 of 11 at tt before it
  stopped). The loop and noise sessions now start every operating point from the node voltages of a
  first one, found in a session of its own, and refuse a result that comes from the fallback. The 32
  codes follow the trim bench's die, with the load as a parameter, because each of its operating points
  begins with a reset that returns altered sources to the deck's values.
- The filter's delays read from the sweep run at 1 us steps came out 5.72 and 6.36 us at tt, against
  5.94 and 6.72 us at 20 ns steps. They now come from a second run of 100 us at 50 ns steps.
- At slow the transistors' SSE crosses its mid-level three times in 46 ns as it rises after the
  filter (67.595, 67.612 and 67.641 us in the bench's EN step), while ar_guard's bias restarts, and
  the bench, which wanted a single edge, stopped. Crossings less than 1 us apart now make one transition,
  read at its last crossing, and a run that returns to its old level still fails. The bench prints the
  extra crossings (sse_extra_crossings, 2 at slow, 0 at tt and fast). The 16 ns low of SSE has no row.
- The whole model bench takes about 10 min at tt on a shared machine. Most of it is the amplifier
  chain's DC sweeps, in which ngspice needs gmin stepping at nearly every point (962 times at tt).
  Raising itl2 to 400 did not change that, and a gshunt of 1e-12 S still left 819. Raising itl1 to 500
  in the sign-off configuration's options did: 65 points at tt then needed gmin stepping, and the bench
  took 5 min 38 s. The chain's sweeps now take about 60 points each (1 mV coarse, 20 uV fine, where they
  were 0.5 mV and 5 uV), and the bench takes 4 min 6 s at tt with max_err_mv 0.0585 against 0.0586.

Trim solver and tester task
---------------------------

- The first solver, a datapath of several wide multipliers, synthesised to 3,374 cells and took 6 min
  7 s through the flow, most of it in routing (trim_flow under `signoff sim`, as are the flow figures
  below). It now has one D(x) unit and chains its products
  through one 64-bit adder, in about 102 cycles a solve, and synthesises to about 2,030 cells. The
  flow's Kogge-Stone carry map is replaced by Yosys's own carry chains (SYNTH_OPERATIONS_ARGS = -booth,
  since the variable can't be empty), and the floorplan is sparser (30 % utilisation, density 0.45),
  because 55 % started detailed routing with more violations and took 8 min 12 s. The flow now takes
  about 3 min on 2 cores. SYNTH_ARGS = -noabc gave a larger netlist and was dropped.
- The ripple adders missed setup by 30 ns at a 20 ns period at the slow corner. The solver runs once a
  die, so the clock is now 100 ns.
- OpenSTA crashed (signal 11) counting fanout violations where no fanout limit is set. The flow
  script counts them only where a limit exists.
- The Python reference accepted readings that sit exactly on the divider's reach (25 v = 8 v_mid),
  which the exact-integer solver rejects. trim_solve.py now refuses them within 1e-9 as well.
- A die trimmed to exactly 2.500 V at code 0 or 31 sits within 0.001 code of a tie, so one reading
  LSB decides the neighbour. The logic bench's end dies sit 2 mV inside the target.
- Icarus rejects a task named solve, a SystemVerilog keyword.
- The d_cosim row first printed VOUT whatever the task's verdict. Every mismatch sample is within
  15 mV before trim, so a tester that left the die at code 16 would have passed. The deck now prints
  vout_v only when the task passed as well as the operating-point guard, and the planted fault
  solver_sign_cosim reruns the row with the solver's sign error.
- The tester's verify window was the whole +/-15 mV at 27 C. It is now -8.6 to +5.0 mV, the limit less
  the drift of trimmed VOUT over supply and temperature and less 3.3 mV for the meter either way. The
  meter's 3.3 mV is our assumption, not a measurement. An end code without a neighbour, which the solver
  gives for a die past either end of the range, is rejected.
- The window first allowed -2.2 to +4.7 mV of drift, but the trim bench came to read up to +5.47 mV at
  fast, 125 C, so a die read at the window's top could leave the limit (Design review of the
  architecture, Review of the current limiter, P4). The trim bench now prints drift_mv, trimmed VOUT at
  the row's supply and temperature less the same die at 27 C and 3.3 V. With the supervisor in, on the
  schematic netlists (`signoff sim` of trim at tt, slow and fast, 10 mismatch samples at -40 and 125 C)
  it reads as below. The tester's drift bounds are -3.1 and +6.7 mV, about 1 mV beyond the worst
  figure on each side, and our row trim_drift holds the circuit within exactly those bounds.
  tests/test_trim_tester.py fails unless DRIFT_DOWN and DRIFT_UP equal the row's limits.

  .. list-table::
     :header-rows: 1

     * - corner
       - drift at -40 C
       - drift at 125 C
       - trimmed VOUT at the row
     * - tt
       - -1.907 to -1.355 mV
       - +3.553 to +4.185 mV
       - 2.4949 to 2.5075 V
     * - slow
       - -1.990 to -1.502 mV
       - +2.217 to +2.965 mV
       - 2.4948 to 2.5063 V
     * - fast
       - -2.025 to -1.398 mV
       - +5.041 to +5.612 mV
       - 2.4946 to 2.5092 V

  The narrower window rejects no die of the 500 offset draws at any corner of `make trim-spread`
  (worst residual -4.2 mV), and trim_cosim on the schematic still trims all ten samples (2.4962 to
  2.5039 V) and the far die (2.4987 V, code 4).
- With the supervisor in, the trim bench's operating points stopped converging from ngspice's zero
  start. Newton diverges in the loop, gmin and source stepping stop at the hysteresis of the EN filter
  and the lock-out and at the bootstrapped well, and the fallback, a 10 us transient, ends inside the
  soft start with VOUT at -0.54 V, which ngspice then takes as the operating point. In the first run 18
  of the 20 at tt failed. Hints on six nets helped at tt only. Our reading is that a hint inside the
  loop rails the amplifier before Newton is let go. The bench now names every net from one first
  operating point, whose fallback runs 3 ms, and starts each operating point from the last one's
  voltages on all of them. It walks to the row's supply and temperature in steps of at most 20 C and
  0.1 V, halved where Newton still fails, and refuses any result that came from the fallback. On two
  samples at slow, -40 C that the six hints did solve, it gives the same figures within 1 uV, and all
  60 runs at the three corners now converge. A run takes about 13 s against about 3 s before.
- A fixed settle of 150 us covered a fall of 12 codes only, so a solved code below about 9 would be read
  unsettled, because VOUT falls at about 1 mV/us once the pass turns off. The settle is now 80 us plus 9
  us for each code stepped, and the first code of a die counts as a step across the whole range. With 40
  us plus 9 us a code the ten mismatch samples at tt read the same as with 150 us, and with 40 us alone
  the fall from code 16 to 8 read 13 mV high. The model never slews, so its harness needs only 20 us plus
  0.5 us a code, and the Icarus stand-in of the d_cosim die falls at 1 mV/us to catch the slow fall.
- With the limiter in, the ten mismatch samples of trim_cosim drew new offsets, all within about 6 mV of
  2.5 V before trim. The solver's planted sign error then moved each die by one code the wrong way, the
  neighbour check brought it back to code 16, and the fault went uncaught. The deck now also trims a die
  whose reference sits 30 mV high (own row trimmed_cosim_far, code 4 at tt), which reaches a far code on
  the transistors and reads it settled. The sign error sends that die to code 28, where the verify
  window rejects it.
- The harnesses on the model (tester/model_die.sv and the solver's bench) now run the model with its
  limit and soft start, so each waits 1 ms after EN, the enable_time row's limit, before its first
  reading.

Current limit and soft start
----------------------------

The limit compares a 5 um sense finger of the pass (1/1500 of its width) with a reference current,
so its spread is the reference's. The bias current alone spreads 3.2 to 8.1 uA over the corners at
-40 and 125 C, 2.5 to 1, which is exactly the 60 to 150 mA window planned for the short and leaves
nothing for mismatch. A trial deck of the bias with three candidate references, run through
``signoff sim`` at every corner and both temperature ends and not kept, gave these spreads:

.. list-table::
   :header-rows: 1

   * - reference
     - least
     - greatest
     - spread
   * - IBL mirror of the bias
     - 3.20 uA
     - 8.12 uA
     - 2.54
   * - native follower from the IBL diode's gate into res_high_po
     - 6.41 uA
     - 8.78 uA
     - 1.37
   * - 2 V across res_high_po
     - 17.0 uA
     - 23.2 uA
     - 1.36

The diode's gate voltage stays near 1.0 V because the bias rises with temperature as the diode's
threshold falls, so the follower's current has little more spread than the resistor. The reference is
that follower. Its fold-back is a second resistor that a native switch, gated by VOUTS, brings in between
VOUT of about 0.1 and 1.0 V (foldback bench at tt, extracted limiter). That draws nothing from VOUT,
since VOUTS only drives a gate.

The soft start first looked like a separate ramp current compared against the reference, but then the
fold-back would lift the limit as VOUT rises, and the charge current would jump at the end of the ramp.
The ramp device sits instead in series above the follower, so that it limits the whole reference,
fold-back included, and the reference rises linearly with the ramp voltage. The ramp is 15 pF charged by
about 40 nA from the bias.

The first reset of the ramp was an inverter on EN. With VIN lost for 5 ms under EN tied to VIN, the ramp
then emptied only through the drain junction of its charge device into the collapsed VIN well, and at
fast, -40 C it still held 0.53 V when VIN returned. The restart drew 83 mA against 60 mA for a first
enable (restart bench, schematic). The reset gate is now pulled up by EN low and, while VIN returns
before the bias runs, by 1 pF from VIN; once the bias runs a quarter-unit sink holds it at GND and no
current flows. The ramp is empty again by VIN = 1.4 V, and the restart draws 35 to 62 mA over the
corners, no more than a first enable (restart bench, on the schematic and on the extracted limiter
alike).

The sense finger is one tenth the width of the array's fingers, so it does not scale exactly. The
pass_dc block bench (schematic) reads a ratio of 1150 at slow, 1350 at tt and 1410 at fast with
VSG = 1.3 V and the drain at VOUT, against the 1500 planned. Every limit figure includes it.

On the schematic the limit with VOUT held at 2.0 V is 112 to 155 mA, and the short draws 86 to 126 mA at
0.24 to 0.45 W in the pass (limit and short benches). The limit loop settles within about 0.5 us of a
short with a 20 % overshoot (short bench at slow, -40 C, 1 ohm, schematic) and shows no ripple into
1 ohm. Below the trip the limiter's comparator node sits at VIN, so its pull-up has no VSG. It drives
at most 0.08 nA into PG with 60 mA at 3.3 and 3.6 V, or with 50 mA in dropout at 2.75 V (own row
limit_off, fast, 125 C, extracted limiter). Its first version put 60 mA on in dropout too, where the
amplifier at slow, 125 C leaves balance by 10.5 mV and the guard refused the run. When a short is removed, VOUT returns to
2.5 V without overshoot, because Cff carries the fast rise of VOUT straight to FB and the amplifier leaves
its rail before VOUT arrives.

Supervisor
----------

The supervisor, ar_guard, decides when the macro may run. Its own bias is 1.5 Mohm from WELL into a
diode, switched by the filtered EN, so it never depends on the enable it produces. The lock-out compares
VIN through a 50-unit res_high_po divider with VREF on a native pair, as the amplifier does, and shorts
three units of the divider once it has released. The VREF-present comparator needs a coarse reference
near 0.6 V. A trial deck through ``signoff sim`` (not kept) compared a diode's VGS less a native
follower's at the same current for several native sizes. At W/L = 2/2 it read 0.56 to 0.62 V over the
corners at -40 and 125 C, where W/L = 8/1 read 0.69 to 0.75 V and 1/8 read 0.29 to 0.45 V. The reverse
comparator is common-gate: a PMOS diode from VOUTS sets the gate line, and a PMOS from VIN a quarter
wider at the same current pulls its output up while VIN is above VOUTS less about 8 mV. It runs with EN
low from a stack of eight 20 um PMOS on WELL (60 to 340 nA), and the EN bias adds 0.8 uA a branch
for speed.

- The first cut drew 73 to 102 uA with EN low (shutdown bench, extracted core), against 0.14 to 0.27 uA
  before the supervisor. With the tail off, the natives of each comparator's pair still conduct, so
  the mirror fed the output's pull-down through the pair. A PMOS switch on the comparators' mirror
  supply, off with EN low, removed most of it. The rest, 8.7 uA at fast, came the same way from the
  amplifier: the new NMOS that holds EAO at GND drew the mirror's current through the native pair.
  A PMOS now parks the mirror's gate at VIN while ENI is low. The shutdown current is 0.32 uA at tt and
  0.60 uA at fast, 3.6 V, 125 C (own row shutdown_current, at most 1 uA).
- With the pass well on WELL, ngspice found no operating point in some benches (vin_loss at fast,
  -40 C, line_drop at slow, -40 C and fast, 125 C): Newton, gmin stepping and source stepping all
  failed, and the 10 us transient that ngspice then runs ended in the middle of the soft start with
  VOUT near 1.2 V. Removing the VOUTS well switch alone let the operating point converge, and neither
  node sets, a smaller switch, gmin, rshunt nor more stepping did. The sign-off configuration now sets
  ``optran 1 1 1 1u 3m 0``, so the fallback transient outlasts the soft start (about 1.3 ms), and every
  such run starts from the settled state. The trim bench, which starts its own ngspice, solves each
  operating point from the last one instead.
- The lock-out bench first measured its thresholds into vectors named as the printed figures, and
  signoff read both the measure's line and the echo as values of the row. The measures now have names
  of their own.
- The supervisor's logic devices that are fully on in regulation (the Schmitt trigger's NMOS, the
  lock-out's bottom and hysteresis switches, the inverters and the NAND stacks) give non-finite channel
  noise like the trim switches. The noise bench injects across each of them.

Simulator traps
---------------

- ngspice treats a node named GND as the global ground, inside subcircuits too, so the macro's GND port
  can't carry an ammeter. The iq bench takes the VIN current less the output capacitor's charge
  current.
- Vectors made with let belong to the plot of the last analysis and vanish with the next one. The guard
  stores its verdict and figures in set variables, and its comparison uses `and`, since `&` does not
  parse inside let.
- A save statement before .noise stops the noise analysis ("no data saved"), so the noise bench saves
  everything. The noise input source must have an AC value, and the injection runs that follow turn it
  off again.
- The fully-on trim switch (xs4 at code 16) gives NaN channel noise. The noise script replaces its
  channel term with 4kT gds through the transfer impedance that the bench measures, and names it.
  The limiter's fold-back switch, a native device in deep triode with VOUTS on its gate, does the same
  at slow, which voided the noise bench and the model bench's noise step there. Both now inject across
  it and across the ramp device too.
- The foldback bench first swept its load resistance over 8 ms, fast enough that the output capacitor
  carried about 3 mA while the limit held, so the curve read the limit 1.5 mA high. It now sweeps over
  25 ms, under 1 mA.
- The first whole sign-off run with the limiter took 12 minutes, most of it in the enable and restart
  runs at 0.1 and 0.2 us steps over 2.2 and 6.5 ms. Their steps are now 0.5 and 1 us and their runs
  1.2 and 5.9 ms, with the same figures within 0.5 %.
- `.subckt` instance parameters break the native device's model ("undefined parameter swx_nrds"), so
  sizes are literal numbers.
- signoff renames the drawn core's inner nets (xcore.xdiv.seg16 becomes xcore.xdiv_seg16) only when the
  deck instantiates ar_core itself. Reached through armor_rail (x1.xcore.xdiv.seg16) a name in v()
  voids the run, and a name on an element's node silently makes a new floating node. The benches that
  touch inner nets (noise, bias_start, enable_start) therefore instantiate ar_core and ar_pass as
  armor_rail wires them, and the noise post script fails when an injection lands on a net that no
  device uses.
- The extracted devices are renumbered, so the guards no longer read the mirror's VDS and VDSAT. A
  railed amplifier leaves its input out of balance, so the guard checks that FB is within 10 mV of
  VREF. The largest imbalance in regulation is 6.8 mV (dropout at fast, 125 C). The trim bench and the
  noise bench take the switches' conductance from the local impedance of a unit AC current across
  each switch, which includes its diffusion resistance (about 6 % above the old gds reading).
- Magic counts the met4 over met3 overlap of a MIM as a second capacitor between its plates. The
  top plates go up through met4 strips, which leaves 0.42 pF on the 47 pF Cff and 0.09 pF on the lag.
- A post script that exits non-zero is a crash to signoff, and a planted fault that crashes is not
  caught. The noise script therefore exits 0 with no figure when the deck's guard has refused the
  run, and fails on a missing raw file otherwise.
- pytest.approx with only rel given still allows an absolute error of 1e-12, which is larger than
  any noise figure in volts, so the first noise known-answer tests passed whatever the value. They
  now give abs=0, and each was checked by planting a factor of 2 in the script.
- KLayout writes the time of writing into a GDS header, so every `make layout` gave a new file and the
  datasheet took the drawn core as changed since the sign-off run. layout/ar_core.py writes no time
  stamps, and two builds now give the same bytes.
- Every res_high_po piece has its own heads, so the gain resistor is drawn as one straight 175 um
  piece. Five 35 um pieces match in lvs but simulate 2.2 % high.
- At the short bench's 0.1 us step an oscillation of the limit loop near 3 MHz gets about five points a
  period. A limit loop planted to oscillate (extra capacitance on the comparator and sense nodes and a
  doubled pull-up, tt, -40 C, 1 ohm, schematic) read 139 mA peak to peak at 2.36 MHz on that step and
  125 mA at 2.77 MHz under 27 ns, with VOUT's ripple 16.6 and 8.8 mV. The bench now puts breakpoints
  every 50 ns over the window it measures, from a pulse of zero current across the output.
- A triangle pulse, with neither width nor low time, sets its breakpoints for the first period only,
  and the step then stays at its maximum. The breakpoint pulse has equal rise, width, fall and low
  time.
- The short bench's operating point fails at slow, -40 C (gmin and source stepping both give up) and
  falls back to a transient one. The first breakpoint source was a voltage source on its own node,
  and that alone sent the transient's start to another solution, with VOUT at 0.95 V at 100 us, so the
  guard refused the run. A current source adds nothing to the matrix, so the start is found exactly
  as without it.

Budgets not met in the first cut
--------------------------------

These are budgets of the plan, not rows of the specification; every row above is met.

- Amplifier tail: nine 5 uA units, 45 uA at typical, against 20 to 40 uA. With the bias spread it runs
  29 to 71 uA.
- Bias core and start-up: 16.4 uA at ff, 3.6 V, 125 C against 12 uA (bias_en block bench: two
  branches of 8.1 uA and 0.23 uA in the start-up branch).
- Buffer sink: cut to 50 uA at typical (32 to 80 uA with the spread) against 100 to 150 uA, to reach the
  light-load PG. The gate pole is still 12 to 20 MHz (amp_ac block bench), above its 8 MHz budget.
- Pass gate capacitance: about 17 pF saturated and 22 pF in triode against about 10 pF, from the longer
  and wider pass.

Crossings of the ranges
-----------------------

The sign-off corners pair the slow process with cold and the low supply, and the fast process with hot
and the high supply. The specification's ranges allow the other pairings too, so we ran the short
benches once at four crossings, outside CI, from a configuration of their own
(characterisation/crossings.toml). It has no typical corner, because signoff does not need one there.

==========  =======  ======  ===========  ===========
corner      process  VIN     temperature  res and cap
==========  =======  ======  ===========  ===========
ss_hv_cold  ss       3.6 V   -40 C        high
ff_lv_hot   ff       2.75 V  125 C        low
ss_rc_low   ss       2.75 V  -40 C        low
ff_rc_high  ff       3.6 V   125 C        high
==========  =======  ======  ===========  ===========

The rows were judged with the command below, which ``make crossings`` also runs::

    signoff run characterisation/crossings.toml

That run leaves out the block benches, since no row uses them, so each block bench was run at each
corner on its own::

    signoff sim characterisation/crossings.toml BENCH --corner C

Every figure in this section comes from the schematic netlists, none from a layout or the model.

Whole macro
~~~~~~~~~~~

The column "sign-off corners" gives the least and greatest value over tt, slow and fast from the sign-off
configuration on the same netlists, at the temperatures that its rows use (-40 and 125 C for enable_start,
iq and dropout). The dropout row runs at VIN = 2.75 V everywhere, so its ss_hv_cold and ff_lv_hot points
are the sign-off slow (-40 C) and fast (125 C) points again. The 10 mA loop gain is an extra point
(``signoff sim characterisation/crossings.toml stability --corner C --at iload=0.01 --at esr=0.01``),
compared with the 10 mA, 10 mohm points of the sign-off run.

============  ================================  ==========  =========  =========  ==========  ================  =================
bench         figure                            ss_hv_cold  ff_lv_hot  ss_rc_low  ff_rc_high  sign-off corners  limit
============  ================================  ==========  =========  =========  ==========  ================  =================
enable_start  ibias_ua                          3.26        7.82       4.64       5.33        3.19 to 7.98      at least 0.5
enable_start  inrush_a                          0.776       0.313      0.402      0.556       0.284 to 0.831
load_reg      vout_0p1ma_v                      2.5006      2.5084     2.4986     2.5115      2.5000 to 2.5130  2.45 to 2.55
load_reg      vout_50ma_v                       2.4922      2.4773     2.4891     2.4863      2.4847 to 2.4905
load_reg      regulation_mv                     8.37        31.07      9.51       25.22       9.41 to 28.31     at most 45
iq            vout_v                            2.5017      2.5117     2.4994     2.5179      2.5007 to 2.5196  2.45 to 2.55
iq            iq_ua                             118.3       262.8      163.9      183.2       113.9 to 271.5    at most 340 at tt
dropout       vout_v (VIN = 2.75 V)             2.4905      2.4773     2.4891     2.4792      2.4773 to 2.4905  at least 2.45
stability     pm_deg (0.1 mA, 10 mohm)          79.4        95.6       78.6       97.8        75.6 to 95.0      at least 45
stability     pm_deg (0.1 mA, 0.3 ohm)          81.9        96.4       81.5       98.4        78.1 to 95.5      at least 45
stability     pm_deg (50 mA, 10 mohm)           74.0        84.4       79.4       77.7        76.7 to 80.0      at least 45
stability     pm_deg (50 mA, 0.3 ohm)           91.5        107.8      131.4      118.3       106.9 to 127.5    at least 45
stability     ugf_hz (50 mA, 10 mohm)           890k        232k       481k       601k        458k to 721k
stability     ugf_hz (50 mA, 0.3 ohm)           5.04M       243k       863k       2.42M       755k to 3.92M
stability     dc_loop_gain_db (50 mA)           69.7        23.6       36.0       60.7        35.8 to 61.2
stability     dc_loop_gain_db (10 mA, 10 mohm)  76.7        43.1       59.5       68.1        59.6 to 70.2
stability     gain_margin_db, least             32.1        42.7       43.8       30.7        34.1 to 38.4
psrr          psrr_1k_db                        78.4        42.6       56.2       96.3        57.2 to 70.0      at least 30
psrr          psrr_100k_db                      64.5        43.3       55.8       63.5        53.6 to 66.1
============  ================================  ==========  =========  =========  ==========  ================  =================

Limiter
~~~~~~~

The table above was run before the current limit went in. The limiter's rows were run at the same four
crossings after it went in (``make crossings``, schematic netlists, every row of that configuration met);
the sign-off column is the schematic run of the same benches at tt, slow and fast at -40 and 125 C. The
reference is a voltage over res_high_po, so the resistors set the limit's spread: fast transistors with
high resistors give the lowest limit and slow transistors with low resistors the highest.

==============  ===============================  ==========  =========  =========  ==========  ================  ==============
bench           figure                           ss_hv_cold  ff_lv_hot  ss_rc_low  ff_rc_high  sign-off corners  limit
==============  ===============================  ==========  =========  =========  ==========  ================  ==============
limit           ilim_ma (both supplies)          109 to 113  148.5      161.6      107 to 111  112.6 to 155.0    75 to 250
short           ishort_ma (50 mohm)              83.1        129.9      121.6      86.9        85.8 to 126.1     at most 150
short           vpeak_v after the short          2.4991      2.5030     2.4974     2.5045      2.4981 to 2.5050  at most 2.6
short           ripple_mv (1 ohm)                0.0         0.0        0.0        0.00001     0.0 to 0.00001    at most 10
enable_start    inrush_ma (1 mA)                 36.3        59.7       52.2       42.7        35.3 to 64.4      at most 100
enable_start    enable_us (1 mA)                 137.5       57.2       92.0       85.1        56.0 to 140.9     at most 1000
restart         restart_ma                       36.4        56.8       52.2       42.2        35.4 to 62.0      at most 100
==============  ===============================  ==========  =========  =========  ==========  ================  ==============

Blocks
~~~~~~

The block benches have no rows. The column "slow and fast" comes from the same configuration, with
ss_hv_cold run at ``--at vdd=2.75`` and ff_lv_hot at ``--at vdd=3.6``, which are exactly those two
corners. The block benches feed ar_amp and ar_buffer from ideal 5 uA sources, so the passives reach them
only through the amplifier's lag network. The bias spread is carried by the whole-macro benches. The
other figures that the block benches print (the other trim codes, the balance points and the EN-low
currents of ar_amp and ar_buffer) come from the same commands.

===============  =====================  ==========  =========  =========  ==========  ==================
bench            figure                 ss_hv_cold  ff_lv_hot  ss_rc_low  ff_rc_high  slow and fast
===============  =====================  ==========  =========  =========  ==========  ==================
bias_en          ion_ua                 3.32        7.85       4.65       5.44        3.20 to 8.10
bias_en          ioff_ua                0.00011     0.00090    0.00009    0.00092     0.00009 to 0.00092
amp_ac           dc_gain_db             46.8        42.7       47.7       41.5        41.5 to 47.7
amp_ac           amp_pole_hz            17.4k       21.2k      20.6k      18.5k       15.9k to 24.0k
amp_ac           gate_pole_hz           20.9M       11.4M      20.0M      12.3M       12.3M to 20.0M
amp_ac           vsys_vout_mv           -1.73       -4.96      -1.88      -4.61       -1.88 to -4.60
amp_ac           iq_amp_ua              49.8        49.1       49.7       49.1        49.1 to 49.7
amp_ac           iq_buf_ua              51.8        50.2       51.2       50.6        50.6 to 51.2
amp_ac           headroom_v             0.679       0.415      0.583      0.514       0.514 to 0.583
buffer_headroom  headroom_v             0.645       0.344      0.548      0.444       0.444 to 0.548
buffer_headroom  pg_min_v               0.0002      0.084      0.0001     0.089       0.0001 to 0.089
buffer_headroom  ipass_at_pg_max_ua     0.0001      0.372      0.00001    2.29        0.00001 to 2.29
divider_codes    r1_kohm                185.3       152.1      138.8      203.2       152.1 to 185.3
divider_codes    trim_unit_ohm          420         342        317        455         342 to 420
divider_codes    ron_swN_frac, largest  0.0073      0.0169     0.0116     0.0105      0.0087 to 0.0140
divider_codes    switch_err16_mv        -1.18       -2.69      -1.88      -1.69       -1.42 to -2.23
divider_codes    switch_err31_mv        -2.62       -5.93      -4.14      -3.73       -3.12 to -4.96
divider_codes    vout_code00            2.3778      2.3801     2.3761     2.3817      2.3778 to 2.3801
divider_codes    vout_code16            2.4983      2.4984     2.4963     2.5005      2.4980 to 2.4988
divider_codes    vout_code31            2.6292      2.6267     2.6271     2.6295      2.6277 to 2.6287
divider_codes    switch_off_leak_na     0.00001     4.94       0.00001    4.92        0.00001 to 4.94
divider_codes    idiv_ua                9.17        11.17      12.24      8.37        9.17 to 11.17
pass_dc          ron_ohm                2.46        3.49       2.44       3.52        2.46 to 3.49
pass_dc          i_vsg06_ua             0.00004     24.8       0.00003    28.7        0.00003 to 28.7
pass_dc          leak_ua                0.00004     0.0021     0.00003    0.0022      0.00003 to 0.0022
pass_dc          cgate_pf               14.2        18.9       14.3       16.8        14.3 to 16.8
pass_dc          cgate_triode_pf        22.2        22.4       22.2       22.4        22.2 to 22.4
===============  =====================  ==========  =========  =========  ==========  ==================

Supervisor
~~~~~~~~~~

The supervisor's three shortest benches were run at the same four crossings after it went in
(``make crossings``, schematic netlists, every row of that configuration met):

================  =====================  ==========  =========  =========  ==========  ==============
bench             figure                 least       at         greatest   at          limit
================  =====================  ==========  =========  =========  ==========  ==============
en_glitch         vout_min_v             2.478       ff_lv_hot  2.4925                 at least 2.45
en_glitch         filter_fall_us         5.00        ss_rc_low  8.95                   2 to 20
en_glitch         filter_rise_us         4.52        ss_rc_low  7.97                   2 to 20
vin_loss          irev_ma (1, 10 us)     0.956                  4.277      ff_rc_high  at most 10
uvlo              uvlo_rising_v          2.4888                 2.4963     ss_hv_cold  at most 2.65
uvlo              uvlo_falling_v         2.3449                 2.3504     ss_rc_low   2.1 to 2.5
uvlo              band_chatter_mv        0                      0                      at most 20
================  =====================  ==========  =========  =========  ==========  ==============

What the crossings show
~~~~~~~~~~~~~~~~~~~~~~~

Every row holds at all four crossings. The points that moved:

- PSRR at 1 kHz falls to 42.6 dB at ff_lv_hot, 14.5 dB under the sign-off least (57.2 dB at slow) and
  12.6 dB above the limit. It follows the 10 mA loop gain, which is 43.1 dB there and at least 59.5 dB
  elsewhere. Our reading is that at VIN = 2.75 V the pass has 0.25 V across it, and fast and hot it
  needs only about 1.1 V of VSG at 10 mA, so it runs in triode with a low output resistance and the
  loop gain drops with it. The 40 dB stretch row would keep 2.6 dB there. We read the 96.3 dB at
  ff_rc_high as two feed paths cancelling near 1 kHz rather than as margin, since its 100 kHz figure is
  ordinary. That case was not looked into further.
- Load regulation is 31.07 mV at ff_lv_hot (limit 45 mV), 2.8 mV over the sign-off worst, and the 50 mA
  loop gain there is 23.6 dB, for the same reason. The phase margin rises as that gain falls.
- The least phase margin is 74.0 degrees at ss_hv_cold, 50 mA and 10 mohm, 1.6 degrees under the
  sign-off least, with the crossover at 890 kHz. With 0.3 ohm of ESR the crossover at ss_hv_cold reaches
  5.0 MHz, beyond the plan's 1.5 MHz, as it already does at tt (3.9 MHz) and fast (3.0 MHz). The margins
  there are 91.5 degrees and 39.1 dB.
- The trim switches missed the plan's on-resistance budget at ff_lv_hot in the first cut. The largest
  switch was 0.0212 of its segment against 0.02. The budget was stated at slow, 125 C and 2.75 V, where
  the same bench gave 0.0176 (``--corner ss_hv_cold --at vdd=2.75 --at temp=125``). That point takes the
  segments at res high, their largest, while the crossing puts a hot switch with low gate drive across
  low segments. One point beyond the four crossings, ss with res low at 125 C and 2.75 V
  (``--corner ss_rc_low --at temp=125``), gave 0.0233. We widened every switch by a quarter, to 35 um
  fingers (35, 70, 140, 280 and 560 um). The table above is after that change: 0.0169 at ff_lv_hot and
  0.0187 at the ss, res low, 125 C point. The trim bench itself was not run at the crossings.
- ar_buffer's headroom (VIN less the highest PG) falls to 0.344 V at ff_lv_hot against 0.444 V at fast,
  yet the pass then carries only 0.37 uA, far under the plan's 0.1 mA, and VOUT at 0.1 mA stays at
  2.5084 V with the mirror saturated. With no load the mirror comes closest to triode, among the
  crossings, at ff_rc_high (VSD 0.219 V against a VDSAT of 0.164 V), which is still looser than the
  sign-off fast, 125 C point (0.228 against 0.194 V).
- The enable inrush peaks at 0.776 A at ss_hv_cold, inside what the sign-off corners already give.
- The misses under "Budgets not met in the first cut" stand at the crossings as at the sign-off corners.
  The pass gate reads 18.9 pF at ff_lv_hot, where 0.25 V across the pass puts the saturated test point
  near triode.

Not run at the crossings: power_up, bias_start, trim and its mismatch samples, noise, load_step,
shutdown and the amplifier noise block bench.
