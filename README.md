# ARMOR-RAIL

ARMOR-RAIL is a 2.5 V, 50 mA low-noise PMOS LDO hard macro with a 5-bit production output trim, for
automotive sensor-interface chips on a 3.3 V rail. It is built in SKY130 with the 5 V devices, designed at
transistor level as hand-written SPICE and signed off in ngspice. It runs from VIN of 2.75 to 3.6 V over
-40 to 125 C, takes a 0.800 V reference through 10 kohm, and drives 0.1 to 50 mA into an off-macro 1 uF
capacitor with 10 mohm to 0.3 ohm of ESR. A 47 pF feed-forward capacitor across the upper divider resistor
pulls the noise gain towards unity above about 20 kHz and adds phase lead near crossover.

## Block diagram

```
                    VIN (2.75 to 3.6 V)
        ┌──────────────┬───────────────┬──────────────────┐
   ┌────┴─────┐   ┌────┴──────┐   ┌────┴──────┐    ┌──────┴──────┐
   │ ar_bias  │IBA│ ar_amp    │EAO│ ar_buffer │ PG │ ar_pass     │  VOUT
   │ beta     ├──►│ native    ├──►│ native    ├───►│ pfet_g5v0   ├───┬──► 1 uF + ESR
   │ multiplier IBB pair, PMOS│   │ follower, │    │ d10v5, 7.5mm│   │    0.1 to 50 mA
   │ start-up ├───┼───────────┼──►│ 50 uA sink│    └─────────────┘   │
   └────┬─────┘   └──┬─────┬──┘   └───────────┘                      │ VOUTS
        EN          REF    FBA ◄── FB ──┐                            │
                     │               ┌──┴────────────────────────────┴──┐
   VREF 0.8 V ─10k───┘               │ ar_divider: R1 ║ Cff 47 pF       │
                                     │ R2 = fixed + 16/8/4/2/1 segments │◄── TRIM[4:0]
                                     └────────────────┬─────────────────┘
                                                     GND
   ar_core = ar_bias + ar_amp + ar_buffer + ar_divider + 40 uA bleeder (drawn, layout/ar_core.py)
   armor_rail = ar_core + ar_pass, FB tied to FBA and VOUTS to VOUT at the pin
```

The follower does not invert and the pass device does, so the amplifier does not: FB drives the pair
device on the mirror's diode side. The mirror's diode leg runs through a native replica of the follower,
which centres the amplifier's balance point at 10 mA. A 175 kohm resistor with 9.8 pF in series between the
mirror drains sets the gain near 30 dB above about 100 kHz and leaves the devices' own gain below it
(41 to 48 dB at the three corners in the amp_ac block bench).

| block | ports |
|---|---|
| ar_bias | VIN GND EN IBA IBB |
| ar_amp | VIN GND EN IBA REF FB EAO |
| ar_buffer | VIN GND EN IBB EAO PG |
| ar_divider | VOUT VOUTS FB GND TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 |
| ar_pass | VIN PG VOUT |
| ar_core | VIN GND EN VREF FBA FB PG VOUTS TRIM0 .. TRIM4 |
| armor_rail | VIN VOUT GND VREF EN TRIM0 .. TRIM4 |

## Results

Every figure below was printed by the sign-off runs of this revision, `signoff run signoff/armor_rail.toml`
and `signoff run signoff/ar_core.toml` (both in `make check`). The transistor rows simulate the drawn
ar_core as Magic extracts it (devices and wiring capacitance) together with the schematic ar_pass and its
estimated gate and drain wiring. signoff's table labels these rows "on the schematic" because ar_pass is
still a schematic; the run notes that only ar_pass was simulated from its SPICE netlist. The model row
compares the real-number model with those transistors, the logic rows come from Icarus and the OpenROAD
flow, and the trim spread comes from the model alone. Each value is the worst over the row's corners (tt
3.3 V 27 C, slow ss 2.75 V, fast ff 3.6 V, with the temperatures, loads and ESR that the row names).
The datasheet, doc/datasheet.md, gives every row with its least, typical and greatest value.

| figure | limit | worst value | where | netlist | run |
|---|---|---|---|---|---|
| VOUT after power-up, code 16, 10 mA, untrimmed | 2.45 to 2.55 V | 2.4957 V | fast | extracted core | power_up |
| bias current after a 10 ms VIN ramp | at least 0.5 uA | 3.19 uA | slow, -40 C | extracted core | bias_start |
| bias current after EN rises with VIN present (own row) | at least 0.5 uA | 3.19 uA | slow, -40 C | extracted core | enable_start |
| VOUT at 1 mA after trim at 27 C, 10 mismatch samples | 2.485 to 2.515 V | 2.5096 V | fast, 125 C | extracted core | trim |
| VOUT error at code 16 before trim (reported) | none | -3.0 to +11.6 mV | all | extracted core | trim |
| VOUT at VIN = 2.75 V, 50 mA | at least 2.45 V | 2.4777 V | fast, 125 C | extracted core | dropout |
| phase margin at 0.1 and 50 mA, both ESR ends | at least 45 deg | 72.0 deg | tt, 50 mA, 10 mohm | extracted core | stability |
| phase margin at 1 and 10 mA, both ESR ends (own row) | at least 45 deg | 74.6 deg | slow, 1 mA, 10 mohm | extracted core | stability |
| output noise, 10 Hz to 100 kHz, 10 mA | at most 150 uV (stretch 60) | 28.0 uV | fast | extracted core | noise |
| PSRR at 1 kHz, 10 mA | at least 30 dB (stretch 40) | 57.7 dB | slow | extracted core | psrr |
| undershoot, 1 to 50 mA in 1 us | at most 100 mV | 20.5 mV | fast, 10 mohm | extracted core | load_step |
| quiescent current, EN high, no load | at most 340 uA | 170.5 uA | tt | extracted core | iq |
| VOUT with EN high and no load (own row) | 2.45 to 2.55 V | 2.5201 V | fast, 125 C | extracted core | iq |
| pass leakage, EN low, 3.6 V, 125 C | at most 1 uA | 0.0022 uA | fast | extracted core | shutdown |
| VOUT at 0.1 mA, code 16 (own row) | 2.45 to 2.55 V | 2.5134 V | fast | extracted core | load_reg |
| VOUT at 0.1 mA less VOUT at 50 mA (own row) | at most 45 mV | 28.5 mV | fast | extracted core | load_reg |
| enable inrush, peak VIN current into 1 uF | no row | 0.28 to 0.83 A | fast, -40 C worst | extracted core | enable_start |
| VOUT set by the drawn divider at code 16, ar_core alone | 2.45 to 2.55 V | 2.4983 V | slow | extracted core | core_ratio (ar_core.toml) |
| drawn area of ar_core | none | 98,035 um2 | | layout | ar_core.area_um2 (ar_core.toml) |
| real-number model against the transistors, 32 codes at 1 mA | at most 3 mV | 0.0491 mV (tt 0.0325, slow 0.0349) | fast | model against extracted core | model |
| VOUT after the tester task trims the die through d_cosim, 10 mismatch samples (own row) | 2.485 to 2.515 V | 2.4962 to 2.5033 V | tt | extracted core, tester in Icarus | trim_cosim |
| failed checks of the trim solver's bench around the model | 0 | 0 of 20 checks | | RTL and model | trim_logic |
| unknown solver outputs after reset | 0 | 0 | | RTL | trim_reset |
| worst setup slack of the routed solver, 5 % derate, 100 ns clock | at least 0 ns | 41.65 ns | slow | routed sky130hd | trim_flow |
| worst hold slack of the routed solver, 5 % derate | at least 0 ns | 0.204 ns | fast | routed sky130hd | trim_flow |
| routing, antenna and electrical violations of the routed solver | 0 | 0 | | routed sky130hd | trim_flow |
| cell area of the routed solver (no row) | none | 22,261 um2 | | routed sky130hd | trim_flow |
| VOUT after trim on the model, 500 offset draws a corner (no row) | none | sigma 2.24 to 2.33 mV, worst 4.2 mV (-4.2 at tt, +4.2 at fast), no die rejected | | model | make trim-spread |

The drawn core passes signoff's drc (KLayout and Magic), lvs and pex. Its layout costs some phase margin
at 50 mA and little else. The rows that the specification binds on the extracted core, at their worst
corner, on both netlists (schematic figures from `signoff sim signoff/armor_rail.toml BENCH --schematic`):

| figure | schematic | extracted core |
|---|---|---|
| phase margin, tt, 50 mA, 10 mohm | 76.7 deg | 72.0 deg |
| phase margin, worst over every corner, load and ESR | 75.6 deg (slow, 0.1 mA) | 72.0 deg (tt, 50 mA) |
| output noise, fast | 28.1 uV | 28.0 uV |
| PSRR at 1 kHz, slow | 57.7 dB | 57.7 dB |

EN rising with VIN present charges the output capacitor through a fully-on pass. The macro has no soft
start yet, so the supply must take up to 0.83 A for a few microseconds at each enable.

![drawn ar_core](doc/ar_core_layout.png)

## Running it

The tests (the project's own measurement code, then the layout and every sign-off configuration, which
end by printing the open items):

    make check

The drawn core alone, and its picture:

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
`signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. Both signoff/ar_core.toml
and signoff/armor_rail.toml end SIGNOFF PASS. The pending list, signoff/pending, which CI prints, holds
only items that no row of the specification judges: budgets of the plan that the first cut missed, and a
trap in the kit.

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block |
| layout/ | the script that draws ar_core, and the one that renders its picture |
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
| doc/ | datasheet (generated), design review, design notes, the curves and the layout picture |
