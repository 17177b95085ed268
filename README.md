# ARMOR-RAIL

ARMOR-RAIL is a 2.5 V, 50 mA low-noise PMOS LDO hard macro with a 5-bit production output trim, for
automotive sensor-interface chips on a 3.3 V rail. It is built in SKY130 with the 5 V devices, designed at
transistor level as hand-written SPICE and signed off in ngspice. It runs from VIN of 2.75 to 3.6 V over
-40 to 125 C, takes a 0.800 V reference through 10 kohm, and drives 0.1 to 50 mA into an off-macro 1 uF
capacitor with 10 mohm to 0.3 ohm of ESR. A 47 pF feed-forward capacitor across the upper divider resistor
pulls the noise gain towards unity above about 20 kHz and adds phase lead near crossover. A current limit
with fold-back protects the pass device against a shorted pin, and the same limit ramps up after EN rises
as the soft start. A supervisor filters EN, holds the macro off below an undervoltage lock-out against
VREF or while VREF is absent, and turns the pass off and switches its well to VOUT when VIN falls below
VOUT, so a charged output does not discharge into the supply.

## Block diagram

```
                    VIN (2.75 to 3.6 V)
        ┌──────────────┬───────────────┬──────────────────┬──────────────────┐
   ┌────┴─────┐   ┌────┴──────┐   ┌────┴──────┐    ┌──────┴──────┐    ┌──────┴───────┐
   │ ar_bias  │IBA│ ar_amp    │EAO│ ar_buffer │ PG │ ar_pass     │ PG │ ar_limit     │
   │ beta     ├──►│ native    ├──►│ native    ├───►│ pfet_g5v0   │◄───┤ pulls PG up  │
   │ multiplier IBB pair, PMOS│   │ follower, │    │ d10v5, 7.5mm│ISNS│ above the    │
   │ start-up ├───┼───────────┼──►│ 50 uA sink│    │ + 5 um sense├───►│ limit; fold- │
   │          │IBL│           │   │ PG pull-up│    │ finger, body│    │ back, soft   │
   │          ├───┼───────────┼───┼─ from WELL┼────┼─ on WELL ───┼───►│ start ramp   │
   └────┬─────┘   └──┬─────┬──┘   └─────┬─────┘    └──────┬──────┘    └──────┬───────┘
       ENI        REF    FBA ◄── FB ──┐  ENI, ENB         │ VOUT      VOUTS  │ SSE
                     │               ┌──┴─────────────────┴──────────────────┴──┐
   VREF 0.8 V ─10k───┤               │ ar_divider: R1 ║ Cff 47 pF               ├──► VOUT pin:
                     │               │ R2 = fixed + 16/8/4/2/1 segments         │    1 uF + ESR,
                     │               └────────────────┬────────────────────────┘    0.1 to 50 mA
                     │                               GND         ▲ TRIM[4:0]
   EN ──────────┐    │
          ┌─────┴────┴──────────────────────────────────────────────┐
          │ ar_guard: EN filter, lock-out against VREF, VREF present, ├──► SSE, ENI, ENB
          │ reverse comparator VIN against VOUTS, well switches      ├──► WELL (pass body)
          └──────────────────────────────────────────────────────────┘
   ar_core = ar_bias + ar_amp + ar_buffer + ar_divider + 40 uA bleeder (drawn, layout/ar_core.py)
   ar_limit = sense conveyor + reference with fold-back + soft-start ramp (drawn, layout/ar_limit.py)
   ar_guard = the supervisor (schematic)
   armor_rail = ar_guard + ar_core + ar_limit + ar_pass, FB tied to FBA, VOUTS to VOUT at the pin
```

The follower does not invert and the pass device does, so the amplifier does not: FB drives the pair
device on the mirror's diode side. The mirror's diode leg runs through a native replica of the follower,
which centres the amplifier's balance point at 10 mA. A 175 kohm resistor with 9.8 pF in series between the
mirror drains sets the gain near 30 dB above about 100 kHz and leaves the devices' own gain below it
(41 to 48 dB at the three corners in the amp_ac block bench).

The limiter compares a 5 um sense finger of the pass array, whose drain a common-gate conveyor holds at
VOUT, with a reference that a native follower makes from the bias diode's gate. That reference spreads
far less over the corners than the bias itself. A native switch gated by VOUT brings in a second resistor
as VOUT rises from about 0.1 to 1.0 V, so the limit folds back by about a quarter when VOUT is shorted
(128.6 to 97.8 mA at tt in the foldback bench, extracted core and limiter, doc/foldback.png). The ramp device sits
above the follower, so after EN rises the whole reference rises linearly with a 15 pF ramp, and the
limit becomes the soft start. EN low, or VIN returning before the bias runs, empties the ramp. Below its
trip the limiter draws nothing from PG, and no row of the specification sees it.

The supervisor, ar_guard, gives every other block its enables. Its bias runs on EN after an RC filter
and a Schmitt trigger, so EN lows and highs shorter than 2 us are ignored and longer ones act within
about 9 us. SSE releases the soft start once the filtered EN is high, VIN is above the lock-out (VIN
divided against VREF, about 2.49 V rising and 2.35 V falling) and VREF is above a coarse reference of
about 0.6 V. ENI, which enables the core, is SSE with VIN above VOUT. A common-gate comparator from
the well, which also runs with EN low at a few hundred nA, takes ENI low once VIN is about 8 mV below
VOUT and moves the pass well from VIN to VOUT with full-swing switches. The pass gate is then pulled to
the well, EAO is held at GND and a series PMOS opens the follower's drain, while the soft start keeps
its charge.

| EN | VIN | VREF | VIN against VOUT | pass | pass well | soft-start ramp |
|---|---|---|---|---|---|---|
| high | above the lock-out | present | above | regulating | VIN | running, then full |
| low for over 20 us | any | any | above | off, gate at the well | VIN | reset |
| high | below the lock-out | any | above | off | VIN | reset |
| high | above the lock-out | under about 0.6 V | above | off | VIN | reset |
| high | any | any | more than about 8 mV below | off | VOUT | kept |
| low or high for under 2 us | as before | as before | as before | unchanged | unchanged | unchanged |

| block | ports |
|---|---|
| ar_bias | VIN GND EN IBA IBB IBL |
| ar_amp | VIN WELL GND ENI ENB IBA REF FB EAO |
| ar_buffer | VIN WELL GND ENI ENB IBB EAO PG |
| ar_divider | VOUT VOUTS FB GND TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 |
| ar_pass | VIN WELL PG VOUT ISNS |
| ar_limit | VIN WELL GND SSE IBL PG VOUTS ISNS |
| ar_guard | VIN VOUTS GND EN VREF WELL ENI ENB SSE |
| ar_core | VIN WELL GND ENI ENB VREF FBA FB PG VOUTS IBL TRIM0 .. TRIM4 |
| armor_rail | VIN VOUT GND VREF EN TRIM0 .. TRIM4 |

## Results

Every figure below was printed by the sign-off runs of this revision, `signoff run signoff/armor_rail.toml`,
`signoff run signoff/ar_core.toml` and `signoff run signoff/ar_limit.toml` (all in `make check`). The
transistor rows simulate the drawn ar_core and ar_limit as Magic extracts them (devices and wiring
capacitance) together with the schematic ar_guard and the schematic ar_pass with its estimated gate and
drain wiring. signoff's table labels these rows "on the schematic" because ar_guard and ar_pass are still
schematics; the run notes that only they were simulated from their SPICE netlists. The model row
compares the real-number model with those transistors, the logic rows come from Icarus and the OpenROAD
flow, and the trim spread comes from the model alone. Each value is the worst over the row's corners (tt
3.3 V 27 C, slow ss 2.75 V, fast ff 3.6 V, with the temperatures, loads and ESR that the row names).
The datasheet, doc/datasheet.md, gives every row with its least, typical and greatest value.

| figure | limit | worst value | where | netlist | run |
|---|---|---|---|---|---|
| VOUT after power-up, code 16, 10 mA, untrimmed | 2.45 to 2.55 V | 2.4957 V | fast | extracted core and limiter | power_up |
| bias current after a 10 ms VIN ramp | at least 0.5 uA | 3.19 uA | slow, -40 C | extracted core and limiter | bias_start |
| bias current after EN rises with VIN present (own row) | at least 0.5 uA | 3.19 uA | slow, -40 C | extracted core and limiter | enable_start |
| VOUT at 1 mA after trim at 27 C, 10 mismatch samples | 2.485 to 2.515 V | 2.5088 V | fast, 125 C | extracted core and limiter | trim |
| VOUT error at code 16 before trim (reported) | none | -9.07 to +6.95 mV | all | extracted core and limiter | trim |
| VOUT at VIN = 2.75 V, 50 mA | at least 2.45 V | 2.4777 V | fast, 125 C | extracted core and limiter | dropout |
| phase margin at 0.1 and 50 mA, both ESR ends | at least 45 deg | 72.0 deg | tt, 50 mA, 10 mohm | extracted core and limiter | stability |
| phase margin at 1 and 10 mA, both ESR ends (own row) | at least 45 deg | 74.6 deg | slow, 1 mA, 10 mohm | extracted core and limiter | stability |
| output noise, 10 Hz to 100 kHz, 10 mA | at most 150 uV (stretch 60) | 28.0 uV | fast | extracted core and limiter | noise |
| PSRR at 1 kHz, 10 mA | at least 30 dB (stretch 40) | 57.7 dB | slow | extracted core and limiter | psrr |
| undershoot, 1 to 50 mA in 1 us | at most 100 mV | 20.5 mV | fast, 10 mohm | extracted core and limiter | load_step |
| quiescent current, EN high, no load | at most 340 uA | 191.5 uA | tt | extracted core and limiter | iq |
| VOUT with EN high and no load (own row) | 2.45 to 2.55 V | 2.5196 V | fast, 125 C | extracted core and limiter | iq |
| pass leakage, EN low, 3.6 V, 125 C | at most 1 uA | 0.0022 uA | fast | extracted core and limiter | shutdown |
| VOUT at 0.1 mA, code 16 (own row) | 2.45 to 2.55 V | 2.5133 V | fast | extracted core and limiter | load_reg |
| VOUT at 0.1 mA less VOUT at 50 mA (own row) | at most 45 mV | 28.4 mV | fast | extracted core and limiter | load_reg |
| current limit, VIN current with VOUT held at 2.0 V, corner supply and 2.75 V (own row) | 75 to 250 mA | 112.7 to 158.9 mA | slow, -40 C to fast, 125 C | extracted core and limiter | limit |
| limiter's current into PG, 60 mA at 3.3 and 3.6 V and 50 mA at 2.75 V (own row) | at most 0.1 uA | 0.00008 uA | fast, 125 C | extracted core and limiter | limit_off |
| VIN current with VOUT shorted through 50 mohm (own row) | at most 150 mA | 130.5 mA | fast, 125 C | extracted core and limiter | short |
| pass dissipation during that short (no row) | none | 0.47 W | fast, 125 C | extracted core and limiter | short |
| peak VOUT after the short is removed (own row) | at most 2.6 V | 2.505 V | fast, 125 C | extracted core and limiter | short |
| VOUT 500 us after the short is removed (own row) | 2.45 to 2.55 V | 2.498 to 2.505 V | all | extracted core and limiter | short |
| VOUT ripple while limiting into 1 ohm (own row) | at most 10 mV | 0.00001 mV | tt, -40 C | extracted core and limiter | short |
| enable inrush, peak VIN current less the 1 mA load (own row) | at most 100 mA | 65.9 mA | fast, 125 C | extracted core and limiter | enable_start |
| enable time, EN to VOUT above 2.45 V, 1 mA (own row) | at most 1 ms | 145 us | slow, -40 C | extracted core and limiter | enable_start |
| highest VOUT during an enable (own row) | at most 2.55 V | 2.505 V | fast, 125 C | extracted core and limiter | enable_start |
| enable time into a 50 mA constant-current load (own row) | at most 2 ms | 311 us | slow, -40 C | extracted core and limiter | enable_start |
| restart inrush after 5 ms without VIN (own row) | at most 100 mA | 65.5 mA | fast, 125 C | extracted core and limiter | restart |
| phase margin of the limit loop, limiting into 1 and 15 ohm, both ESR ends (own row) | at least 45 deg | 78.8 deg | tt, -40 C, 15 ohm, 10 mohm | extracted core and limiter | limit_loop |
| VIN current peak to peak while limiting into 1 ohm (own row) | at most 5 mA | 0.0003 mA | tt, 125 C | extracted core and limiter | short |
| trimmed VOUT less its 27 C value, 10 mismatch samples (own row) | -3.1 to +6.7 mV | -2.07 to +5.43 mV | fast, -40 and 125 C | extracted core and limiter | trim |
| VIN current with EN low, VOUT at 0 V (own row) | at most 1 uA | 0.60 uA | fast, 3.6 V, 125 C | extracted core and limiter | shutdown |
| peak current out of VIN, VIN falling to 0 V in 1 us (own row) | at most 10 mA | 3.99 mA | slow, 125 C | extracted core and limiter | vin_loss |
| peak current out of VIN, VIN falling to 0 V in 10 us (own row) | at most 10 mA | 1.37 mA | tt, -40 C | extracted core and limiter | vin_loss |
| current out of VIN held at 0 V, VOUT at 2.55 V, EN low (own row) | at most 1 uA | 0.0023 uA | fast, 125 C | extracted core and limiter | reverse_dc |
| VIN left open through 1 Mohm, VOUT at 2.55 V, EN low (own row) | at most 0.5 V | 0.0023 V | fast, 125 C | extracted core and limiter | reverse_dc |
| pass well's distance from VIN, VIN 3.6 to 2.75 V in 1 us at 50 mA (own row) | at most 50 mV | 2.3 mV | fast, 125 C | extracted core and limiter | line_drop |
| VOUT 50 us after that step (own row) | at least 2.45 V | 2.4777 V | fast, 125 C | extracted core and limiter | line_drop |
| lowest VOUT, EN low for 1 us under 50 ohm (own row) | at least 2.45 V | 2.480 V | slow, 125 C | extracted core and limiter | en_glitch |
| EN filter, EN falling to SSE falling (own row) | 2 to 20 us | 5.16 to 8.61 us | fast, -40 C to slow | extracted core and limiter | en_glitch |
| EN filter, EN rising to SSE rising (own row) | 2 to 20 us | 4.48 to 8.05 us | fast, -40 C to slow | extracted core and limiter | en_glitch |
| lock-out, VIN at which SSE rises (own row) | at most 2.65 V | 2.4889 to 2.4962 V | slow, -40 C | extracted core and limiter | uvlo |
| lock-out, VIN at which SSE falls (own row) | 2.1 to 2.5 V | 2.3452 to 2.3504 V | slow, -40 C | extracted core and limiter | uvlo |
| lock-out hysteresis (own row) | at least 50 mV | 143.6 mV | fast, 125 C | extracted core and limiter | uvlo |
| largest rise of VOUT between 2.75 V and the lock-out (own row) | at most 20 mV | 0 mV | all | extracted core and limiter | uvlo |
| recharge after a 1 ms sag to 1.0 or 2.0 V (own row) | at most 100 mA | 51.7 mA | fast, 125 C, 2.0 V | extracted core and limiter | brownout |
| recharge when VREF arrives 2 ms after VIN and EN (own row) | at most 100 mA | 66.1 mA | fast, 125 C | extracted core and limiter | vref_late |
| highest SSE with VREF held at 0 or 0.4 V (own row) | at most 0.5 V | 0.0000001 V | fast, 125 C | extracted core and limiter | vref_late |
| VOUT set by the drawn divider at code 16, ar_core alone | 2.45 to 2.55 V | 2.4983 V | slow | extracted core | core_ratio (ar_core.toml) |
| sense current at which the drawn limiter lifts PG, ar_limit alone | 45 to 170 uA | 77.3 to 86.9 uA | slow and fast | extracted limiter | limit_trip (ar_limit.toml) |
| drawn area of ar_core | none | 98,035 um2 | | layout | ar_core.area_um2 (ar_core.toml) |
| drawn area of ar_limit | none | 13,844 um2 | | layout | ar_limit.area_um2 (ar_limit.toml) |
| real-number model against the transistors, 32 codes at 1 mA | at most 3 mV | 0.0823 mV (tt 0.0586) | fast | model against extracted core and limiter | model |
| model's enable time against the transistors' (own row) | at most 20 % | 7.2 % | fast | model against extracted core and limiter | model |
| VOUT after the tester task trims the die through d_cosim, 10 mismatch samples (own row) | 2.485 to 2.515 V | 2.4988 to 2.5040 V | tt | extracted core and limiter, tester in Icarus | trim_cosim |
| VOUT after the tester task trims a die with 30 mV of reference offset, code 4 (own row) | 2.485 to 2.515 V | 2.4987 V | tt | extracted core and limiter, tester in Icarus | trim_cosim |
| failed checks of the trim solver's bench around the model | 0 | 0 | | RTL and model | trim_logic |
| unknown solver outputs after reset | 0 | 0 | | RTL | trim_reset |
| worst setup slack of the routed solver, 5 % derate, 100 ns clock | at least 0 ns | 41.65 ns | slow | routed sky130hd | trim_flow |
| worst hold slack of the routed solver, 5 % derate | at least 0 ns | 0.204 ns | fast | routed sky130hd | trim_flow |
| routing, antenna and electrical violations of the routed solver | 0 | 0 | | routed sky130hd | trim_flow |
| cell area of the routed solver (no row) | none | 22,261 um2 | | routed sky130hd | trim_flow |
| VOUT after trim on the model, 500 offset draws a corner (no row) | none | sigma 2.24 to 2.33 mV, worst 4.2 mV (-4.2 at tt, +4.1 at slow and fast), no die rejected | | model | make trim-spread |

The drawn core and limiter pass signoff's drc (KLayout and Magic), lvs and pex. The supervisor is off
the signal path, and it moves none of the rows that the specification binds except the quiescent
current, by 8.5 uA at tt. Those rows at their worst corner, before the supervisor went in (the previous
revision's sign-off run) and now (`make check` on this revision, extracted core and limiter):

| figure | before the supervisor | with the supervisor |
|---|---|---|
| phase margin, tt, 50 mA, 10 mohm | 72.0 deg | 72.0 deg |
| output noise, fast | 28.0 uV | 28.0 uV |
| PSRR at 1 kHz, slow | 57.7 dB | 57.7 dB |
| VOUT at 2.75 V and 50 mA, fast, 125 C | 2.4777 V | 2.4777 V |
| quiescent current, tt | 183.0 uA | 191.5 uA |
| VIN current with EN low, VOUT at 0 V, 3.6 V, 125 C | 0.14 to 0.27 uA | 0.40 to 0.60 uA |
| peak current out of VIN, 1 us fall | 577 to 722 mA | 1.9 to 4.0 mA |
| peak current out of VIN, 10 us fall | 171 to 231 mA | 1.1 to 1.4 mA |

The "before" figures of the last three lines come from the vin_loss and shutdown benches of this
revision (the vin_loss deck without its well probe, which the previous netlists lack) run on the previous
revision's netlists with `signoff sim` at every corner, -40 and 125 C.

EN rising with VIN present used to charge the output capacitor through a fully-on pass at 0.28 to 0.83 A.
The soft start holds that to 66 mA, and a sustained short to 130 mA (enable_start and short in this
revision's run). The macro has no thermal shutdown, so a sustained short dissipates up to 0.47 W in the
pass device (fast, 3.6 V, 125 C), and the package must keep the junction within its rating.

![drawn ar_core](doc/ar_core_layout.png) ![drawn ar_limit](doc/ar_limit_layout.png)

## Running it

The tests (the project's own measurement code, then the layout and every sign-off configuration, which
end by printing the open items):

    make check

The drawn core and limiter, and their pictures:

    make layout
    make layout-png

The typical-corner characterisation, one bench after another, with each figure printed:

    make characterise

One bench at one corner, block benches included (they instantiate ar_amp, ar_buffer, ar_bias, ar_divider
or ar_pass from ip/ and stay on the schematic):

    signoff sim signoff/armor_rail.toml amp_ac --corner slow

The tester task on the model over 500 seeded offset draws at each corner (in `make check` too), the datasheet's
curves, and the datasheet itself from the last `make signoff` and the trim spread:

    make trim-spread
    make plots
    make datasheet

The model's parameters at each corner, from the model bench's block measurements (model/params/, committed):

    make model-params

The crossings of the ranges (slow and cold at 3.6 V, fast and hot at 2.75 V, transistors against
passives), run outside CI and recorded in doc/design_notes.rst:

    make crossings

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice
(with XSPICE and d_cosim), the SKY130 kit under PDK_ROOT, Magic and Netgen (which signoff calls for lvs and
extraction), KLayout's Python module in the interpreter that PYTHON_EXE names (it draws the core), Icarus
Verilog (iverilog, vvp), Yosys, OpenROAD and the OpenROAD flow scripts under FLOW_HOME (the trim solver's
flow), Python 3 and GNU make. `make check` installs pytest and matplotlib from PyPI into build/venv.
`signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. signoff/ar_core.toml,
signoff/ar_limit.toml and signoff/armor_rail.toml all end SIGNOFF PASS. The pending list, signoff/pending, which CI prints, holds
only items that no row of the specification judges: budgets of the plan that were missed (the first
cut's, and the limiter's sense ratio), a trap in the kit, and the parts planned beyond the specification
that are not built yet (the drawn pass array and supervisor, and the whole macro's layout).

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block |
| layout/ | the scripts that draw ar_core and ar_limit, their shared device recipes, and the one that renders a picture |
| benches/ | the sign-off benches, plain ngspice decks |
| benches/block/ | block benches, [[bench]] entries that no row reads, run one at a time with signoff sim |
| benches/logic/ | Icarus testbenches of the trim solver |
| model/ | the real-number model, its agreement testbench and its parameters at each corner (generated) |
| rtl/ | the trim solver of the production tester, synthesisable |
| tester/ | the tester task, its harness on the model and its d_cosim top |
| flow/ | the trim solver's OpenROAD flow configuration |
| scripts/ | the command benches (trim, model, trim logic, reset test, flow), the loop-gain and noise measurements, the trim spread, the plots and the datasheet generator |
| signoff/ | the configurations, the locked limits and the pending list |
| characterisation/ | the configuration of the crossings |
| tests/ | tests of the measurement code; tests/cases holds their inputs, tests/faults the planted faults |
| doc/ | datasheet (generated), design review, design notes, the curves and the layout pictures |
