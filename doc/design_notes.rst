Design notes
============

Each design failure met while building the first transistor-level cut, with its cause and fix. Every
figure here is from the schematic netlists, either from a `signoff sim` run of the named sign-off bench
or from a block bench in benches/block run with scripts/run_deck.py. None is from a layout or the model.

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

With K = 4 the subthreshold loop gain of the core is about 4, so the core left its zero state on
leakage during a slow ramp even with the start-up branch cut. A planted start-up fault would then have
passed. A native device at zero VGS on the NMOS gate line sinks 50 to 130 nA at 125 C, about 20 times the
leakage that walks the core out, and about 1 nA at 27 C. With the start-up cut, bias_start now reads
under 0.001 uA at every corner.

An earlier start-up kick into the NMOS gate line stalled the core near 0.66 uA, because body effect
starved it. The kick now pulls the PMOS gate line to ground through the EN switch.

Mirror flicker at the pass's channel length
-------------------------------------------

A mirror at L = 0.5 um and the pass's current density gave 48 nV/rtHz at 10 kHz. At L = 1 um, with W
refitted so its VSG still matches the pass at 10 mA, the amplifier gives 21 nV/rtHz at tt.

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
- `.subckt` instance parameters break the native device's model ("undefined parameter swx_nrds"), so
  sizes are literal numbers.

Budgets not met in the first cut
--------------------------------

These are budgets of the plan, not rows of the specification; every row above is met.

- Amplifier tail: nine 5 uA units, 45 uA at typical, against 20 to 40 uA. With the bias spread it runs
  29 to 71 uA.
- Bias core and start-up: 16.0 uA at ff, 3.6 V, 125 C against 12 uA (10.0 uA at typical).
- Buffer sink: cut to 50 uA at typical (32 to 80 uA with the spread) against 100 to 150 uA, to reach the
  light-load PG. The gate pole is still 12 to 20 MHz (amp_ac block bench), above its 8 MHz budget.
- Pass gate capacitance: about 17 pF saturated and 22 pF in triode against about 10 pF, from the longer
  and wider pass.
