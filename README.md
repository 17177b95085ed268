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
   ar_core = ar_bias + ar_amp + ar_buffer + ar_divider (to be drawn)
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

Every figure below was printed by `signoff run signoff/armor_rail.toml` on this revision. All come from
the schematic netlists with their estimated wire loads; none comes yet from an extracted layout or from
the model. Each value is the worst over the row's corners (tt 3.3 V 27 C, slow ss 2.75 V, fast ff 3.6 V,
with the temperatures, loads and ESR that the row names).

| figure | limit | worst value | where | netlist | run |
|---|---|---|---|---|---|
| VOUT after power-up, code 16, 10 mA, untrimmed | 2.45 to 2.55 V | 2.4954 V | fast | schematic | power_up |
| bias current after a 10 ms VIN ramp | at least 0.5 uA | 3.20 uA | slow, -40 C | schematic | bias_start |
| VOUT at 1 mA after trim at 27 C, 10 mismatch samples | 2.485 to 2.515 V | 2.5082 V | fast, 125 C | schematic | trim |
| VOUT error at code 16 before trim (reported) | none | -8.5 to +8.4 mV | all | schematic | trim |
| VOUT at VIN = 2.75 V, 50 mA | at least 2.45 V | 2.4774 V | fast, 125 C | schematic | dropout |
| phase margin at 0.1 and 50 mA, both ESR ends | at least 45 deg | 76.6 deg | slow, 0.1 mA, 10 mohm | schematic | stability |
| phase margin at 1 and 10 mA, both ESR ends (own row) | at least 45 deg | 75.4 deg | slow, 1 mA, 10 mohm | schematic | stability |
| output noise, 10 Hz to 100 kHz, 10 mA | at most 150 uV (stretch 60) | 28.1 uV | fast | schematic | noise |
| PSRR at 1 kHz, 10 mA | at least 30 dB (stretch 40) | 57.2 dB | slow | schematic | psrr |
| undershoot, 1 to 50 mA in 1 us | at most 100 mV | 20.7 mV | fast, 10 mohm | schematic | load_step |
| quiescent current, EN high, no load | at most 340 uA | 129.8 uA | tt | schematic | iq |
| pass leakage, EN low, 3.6 V, 125 C | at most 1 uA | 0.0022 uA | fast | schematic | shutdown |
| VOUT at 0.1 mA, code 16 (own row) | 2.45 to 2.55 V | 2.5159 V | fast | schematic | load_reg |
| VOUT at 0.1 mA less VOUT at 50 mA (own row) | at most 45 mV | 31.2 mV | fast | schematic | load_reg |
| real-number model against the transistors | at most 3 mV | not built yet | | | model |
| trim solver bench, reset test and flow | 0 failures, 0 unknowns, no negative slack | not built yet | | | trim_logic, trim_reset, trim_flow |

Phase margin, noise and PSRR are bound by the specification on the extracted core. The core is not drawn
yet, so these rows stand on the schematic and the open item `ar_core` in signoff/pending says so.

## Running it

The typical-corner characterisation, one bench after another, with each figure printed:

    make characterise

The tests (the project's own measurement code, then the whole sign-off run, which ends by printing the
open items):

    make check

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice,
the SKY130 kit under PDK_ROOT, Python 3 and GNU make; `make check` installs pytest from PyPI into
build/venv. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. This revision
ends SIGNOFF OPEN: everything that fails is on the pending list, signoff/pending, which CI prints.

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block |
| benches/ | the sign-off benches, plain ngspice decks |
| benches/block/ | block benches, run with `python3 scripts/run_deck.py DECK CORNER [TEMP]` |
| scripts/ | the trim bench, the loop-gain and noise measurements, the block-bench runner |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code; tests/cases holds their decks |
| doc/ | design review and design notes |
