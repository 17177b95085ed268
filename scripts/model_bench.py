import cmath
import math
import os
import subprocess
import sys

from loopgain import loop_gain
from ngspice_pipe import Session, SpiceError, command_setting
from noise_sum import read_candidates, read_listing, total_noise
from spicedata import DataError, read_columns, read_raw_ascii
from trim_bench import (DECK, FIXED_NETS, Die, TrimError, hint_lines, node_voltages, read_spice, switch_nets,
                        trim_sources)

ROW_LOAD = 1e-3
LOADS = (0.1e-3, 1e-3, 50e-3)
SUPPLIES = (2.75, 3.6)
EXTRA_CODES = (0, 16, 31)
NOISE_LOAD = 10e-3
NOISE_BAND = (10.0, 1.0e5)
BALANCE = 0.01
LOAD_HALVINGS = 4
MODEL_SOURCES = ("model/ar_model.sv", "model/agreement_tb.sv")

LIMIT_VOUT = 2.0
FOLD_LEVELS = (0.25, 0.75)
ENABLE_AT = 5e-6
ENABLE_STOP = 300e-6
# The enable ends where VOUT is within 2 % of its settled value on each side, so that a die that
# settles off 2.5 V (a trim fault) still compares instead of stopping the bench.
ENABLE_SHARE = 0.98
SETTLED_WINDOW = 20e-6
SETTLED_SPREAD = 0.01
START_WINDOW = (1e-6, 10e-6)
RAMP_WINDOW = (0.4, 0.75)
RAMP_POINTS = 5

BENCH_VREF = 0.8
SWEEP_VIN = (2.0, 2.8)
SWEEP_TIME = 0.8e-3           # each way, 1 V/ms as in the lock-out bench
SWEEP_STEP = 1e-6
EN_FALL_AT = 20e-6
EN_RISE_AT = 60e-6
EN_STOP = 100e-6
EN_STEP = 50e-9
EDGE = 100e-9
# SSE may cross its mid-level more than once as the supervisor's bias restarts (three crossings in 46 ns
# at slow); crossings closer than this make one transition, which ends at the last.
SETTLE_SPAN = 1e-6

HEAD = """{title}
.include {header}
.include {netlist}

* SUPPLY AND PINS
Vin vin 0 dc {vin}
Ven ensrc 0 {en}
Ren ensrc en 1k
Vref vrefsrc 0 dc 0.8
Rref vrefsrc vref 10k
{trim_sources}
"""

DIVIDER = """
* DIVIDER ALONE
* EN low keeps the bleeder off VOUTS; the pass is left out, so Vs carries the string current only.
Vs vouts 0 dc 2.5
Vfba fba 0 dc 0.8
xguard vin vouts 0 en vref well eni enb sse ar_guard
xcore vin well 0 eni enb vref fba fb pg vouts ibl t0 t1 t2 t3 t4 ar_core
Xibl ibl ibl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.end
"""

CHAIN = """
* AMPLIFIER CHAIN, LOOP BROKEN AT FBA
Voff fba vrefsrc dc 0
xguard vin vout 0 en vref well eni enb sse ar_guard
xcore vin well 0 eni enb vref fba fbd pg vout ibl t0 t1 t2 t3 t4 ar_core
xlimit vin well 0 sse ibl pg vout isns ar_limit
xpass vin well pg vout isns ar_pass
Vout vout 0 dc 2.5
.end
"""

LOOP = """
* TIAN PROBE IN THE FB TO FBA WIRE
* The loop stays closed at DC, so the fallback transient of the first operating point settles it.
xguard vin vout 0 en vref well eni enb sse ar_guard
xcore vin well 0 eni enb vref fba fb pg vout ibl t0 t1 t2 t3 t4 ar_core
xlimit vin well 0 sse ibl pg vout isns ar_limit
xpass vin well pg vout isns ar_pass
Vprobe fba fb dc 0 ac 1
Iprobe 0 fba dc 0 ac 0
Cout vout vesr 1u
Resr vesr 0 10m
Iload vout 0 dc {load}
.end
"""

CLOSED_LOOP = """xguard vin vout 0 en vref well eni enb sse ar_guard
xcore vin well 0 eni enb vref fb fb pg vout ibl t0 t1 t2 t3 t4 ar_core
xlimit vin well 0 sse ibl pg vout isns ar_limit
xpass vin well pg vout isns ar_pass
Cout vout vesr 1u
Resr vesr 0 10m
"""

START = """
* SOFT START AND ENABLE
* The held copy keeps VOUT at {held} V, so its pass current is the ramped limit. The other starts
* into 1 uF with the load easing off below 0.1 V, as a real sink runs out of compliance.
""" + CLOSED_LOOP + """Bload vout 0 i = {load} * min(1, max(v(vout), 0) / 0.1)
xhguard vin vouth 0 en vref wellh enih enbh sseh ar_guard
xhcore vin wellh 0 enih enbh vref fbh fbh pgh vouth iblh t0 t1 t2 t3 t4 ar_core
xhlimit vin wellh 0 sseh iblh pgh vouth isnsh ar_limit
xhpass vin wellh pgh vouth isnsh ar_pass
Vhold vouth 0 dc {held}
.end
"""

GUARD = """model supervisor bench
.include {header}
.include {netlist}

* LOCK-OUT
* VIN up and down with EN tied to it and VOUTS held at 0 V, so SSE follows the lock-out alone.
Vsweep vsweep 0 pwl(0 {low} {top} {high} {end} {low})
Rsweep vsweep ensweep 1k
Vref vrefsrc 0 dc {vref}
Rref vrefsrc vref 10k
Vouts vouts 0 dc 0
xsweep vsweep vouts 0 ensweep vref wellsweep enisweep enbsweep ssesweep ar_guard

* EN FILTER
* VIN at the corner's supply, EN low from {fall_us} us to {rise_us} us.
Vsupply vsupply 0 dc {vin}
Ven ensrc 0 pwl(0 {vin} {fall_at} {vin} {fall_end} 0 {rise_at} 0 {rise_end} {vin})
Ren ensrc enstep 1k
xstep vsupply vouts 0 enstep vref wellstep enistep enbstep ssestep ar_guard

* VREF PRESENT
* VREF ramped from 0 V with EN high.
Vramp rampsrc 0 pwl(0 0 {end} {vref})
Rramp rampsrc vrefr 10k
Rhigh vsupply enramp 1k
xramp vsupply vouts 0 enramp vrefr wellramp eniramp enbramp sseramp ar_guard
.end
"""

NOISE = """
* CLOSED LOOP FOR NOISE
""" + CLOSED_LOOP + """Iload vout 0 dc {load}
{injections}
.end
"""


class BenchError(Exception):
    pass


def deck_head(title, header, netlist, vin, enable, rise=None):
    if rise is not None:
        en = f"pwl(0 0 {rise:g} 0 {rise + 1e-6:g} {vin})"
    else:
        en = f"dc {vin if enable else 0.0}"
    return HEAD.format(title=title, header=header, netlist=netlist, vin=vin, en=en, trim_sources=trim_sources())


def open_session(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    session = Session(path, folder, log_name=f"{name}.log")
    # The sign-off's [spice] init does not reach an ngspice started here. Without it a failed operating
    # point falls back to a 10 us transient, which leaves the soft start half charged.
    try:
        session.command("optran 1 1 1 1u 3m 0")
    except SpiceError:
        session.close()
        raise
    return session


def source_nets(text):
    """Nets that the deck's voltage sources hold, which no operating-point hint may name."""
    nets = {"0"}
    for line in text.splitlines():
        fields = line.lower().split()
        if len(fields) >= 3 and fields[0].startswith("v"):
            nets.update(fields[1:3])
    return nets


# From ngspice's zero start the supervisor's hysteresis and bootstrapped well stop gmin and source
# stepping, and each analysis then runs the 3 ms fallback transient again. A session that runs many
# analyses takes a first operating point in a session of its own and starts every later one from it.
def hinted_session(folder, name, text, prepare):
    """A session of the deck whose every operating point starts from a first one's node voltages."""
    first_session = open_session(folder, f"{name}_first", text)
    try:
        prepare(first_session)
        first_session.command("op")
        first = node_voltages(first_session)
    finally:
        first_session.close()
    fixed = source_nets(text)
    hints = "\n".join(f".nodeset v({net})={value:.9g}" for net, value in sorted(first.items()) if net not in fixed)
    if not text.endswith(".end\n"):
        raise BenchError(f"{name} deck does not end with .end")
    session = open_session(folder, name, text[:-len(".end\n")] + "* OPERATING-POINT HINTS\n" + hints + "\n.end\n")
    try:
        prepare(session)
    except SpiceError:
        session.close()
        raise
    return session


def steady(session, command):
    """Run one analysis of a hinted session; its operating point must not come from the fallback transient."""
    if any("transient op" in line.lower() for line in session.command(command)):
        raise BenchError(f"{command}: no DC solution from the hints, only the fallback transient")


def apply_code(session, code, vin):
    for bit in range(5):
        session.command(f"alter vt{bit} dc={vin if (code >> bit) & 1 else 0.0}")


def kick_net(nets):
    """The start-up kick node, whose enable switch is fully on while EN is high."""
    upper = nets[0][0]
    return upper.replace("xdiv.seg1", "xbias.kick").replace("xdiv_seg1", "xbias_kick")


def across(upper, lower):
    return f"v({upper}) - v({lower})" if lower != "0" else f"v({upper})"


# DIVIDER BENCH
def measure_divider(folder, header, netlist, nets, vin):
    session = open_session(folder, "divider", deck_head("model divider bench", header, netlist, vin, False)
                           + DIVIDER)
    try:
        apply_code(session, 0, vin)
        session.command("op")
        current = -session.value("i(vs)")
        if not current > 0.0:
            raise BenchError(f"divider draws {current:.4g} A")
        upper16 = nets[4][0]
        divider = {
            "r1": (session.value("v(vouts) - v(fb)")) / current,
            "r2_fixed": session.value(f"v(fb) - v({upper16})") / current,
            "unit": session.value(f"v({upper16})") / (31.0 * current),
        }
        for bit in range(5):
            upper, lower = nets[bit]
            divider[f"segment{bit}"] = session.value(across(upper, lower)) / current
        for bit in range(5):
            apply_code(session, 1 << bit, vin)
            session.command("op")
            current = -session.value("i(vs)")
            divider[f"ron{bit}"] = session.value(across(*nets[bit])) / current
    finally:
        session.close()
    return divider


# AMPLIFIER CHAIN BENCH
def input_for_load(session, load):
    """FBA less REF at which the chain drives the load into the held VOUT: a coarse sweep, then a fine one."""
    # Each point of the macro costs about 55 ms, so both sweeps are kept to about 60 points.
    session.command("dc voff -0.03 0.03 1m")
    session.command(f"meas dc coarse when i(vout)={load:g} cross=1")
    middle = session.value("coarse")
    session.command(f"dc voff {middle - 600e-6:.7f} {middle + 600e-6:.7f} 20u")
    session.command(f"meas dc fine when i(vout)={load:g} cross=1")
    return session.value("fine")


def measure_chain(folder, header, netlist, vin):
    session = open_session(folder, "chain", deck_head("model amplifier chain bench", header, netlist, vin, True)
                           + CHAIN)
    offsets = {}
    try:
        apply_code(session, 16, vin)
        for supply in (vin,) + SUPPLIES:
            session.command(f"alter vin dc={supply}")
            apply_code(session, 16, supply)
            for load in LOADS:
                if supply == vin or load == ROW_LOAD:
                    offsets[(supply, load)] = input_for_load(session, load)

        # Operating point at the row's load
        session.command(f"alter vin dc={vin}")
        apply_code(session, 16, vin)
        session.command(f"alter voff dc={offsets[(vin, ROW_LOAD)]}")
        session.command("op")
        pg = session.value("v(pg)")
        bias = session.value("v(xcore.iba)")
        if not (0.2 <= pg <= vin - 0.3 and bias >= 0.4):
            raise BenchError(f"amplifier chain out of range at 1 mA: PG {pg:.3f} V, bias node {bias:.3f} V")

        # Pass fully driven, 100 mV across it
        session.command("alter voff dc=-0.2")
        session.command(f"alter vout dc={vin - 0.1}")
        session.command("op")
        ron_pass = 0.1 / session.value("i(vout)")

        # Limit against a held VOUT, pass still driven
        session.command(f"dc vout {LIMIT_VOUT} 0 -0.2")
        session.command("wrdata fold.dat i(vout)")
    finally:
        session.close()
    if not ron_pass > 0.0:
        raise BenchError(f"pass on-resistance {ron_pass:.4g} ohm")
    return offsets, ron_pass, fold_fit(read_columns(os.path.join(folder, "fold.dat"), ncols=2))


# CURRENT LIMIT AND SOFT START
def crossing(xs, ys, level, start=0):
    """x where ys first rises through level at or after index start, interpolated; None if it never does."""
    for k in range(max(start, 1), len(ys)):
        if ys[k - 1] < level <= ys[k]:
            return xs[k - 1] + (level - ys[k - 1]) * (xs[k] - xs[k - 1]) / (ys[k] - ys[k - 1])
    return None


def fold_fit(rows):
    """Limit at VOUT = 0 and at the top of the sweep, and the VOUT span of a straight fold between them."""
    rows = sorted(rows)
    if len(rows) < 3 or not all(math.isfinite(value) for row in rows for value in row):
        raise BenchError("fold sweep is short or not finite")
    vouts = [row[0] for row in rows]
    currents = [row[1] for row in rows]
    if abs(vouts[0]) > 1e-6 or abs(vouts[-1] - LIMIT_VOUT) > 1e-6:
        raise BenchError(f"fold sweep runs {vouts[0]:g} to {vouts[-1]:g} V, not 0 to {LIMIT_VOUT:g} V")
    short, full = currents[0], currents[-1]
    if not 0.0 < short < full:
        raise BenchError(f"no fold-back: {short * 1e3:.4g} mA at 0 V, {full * 1e3:.4g} mA at {LIMIT_VOUT:g} V")

    low, high = (crossing(vouts, currents, short + level * (full - short)) for level in FOLD_LEVELS)
    if low is None or high is None or not high > low:
        raise BenchError("fold-back does not rise through its middle")
    span = (high - low) / (FOLD_LEVELS[1] - FOLD_LEVELS[0])
    bottom = low - FOLD_LEVELS[0] * span
    return {"short": short, "full": full, "low": bottom, "high": bottom + span}


def enable_time(times, en, vout, vin):
    """(EN crossing VIN/2 rising, VOUT rising through ENABLE_SHARE of its settled value, that level)."""
    enabled = crossing(times, en, vin / 2.0)
    if enabled is None:
        raise BenchError("EN never rises through VIN/2")
    tail = [v for t, v in zip(times, vout) if t >= times[-1] - SETTLED_WINDOW]
    if max(tail) - min(tail) > SETTLED_SPREAD:
        raise BenchError(f"VOUT moves {max(tail) - min(tail):.4f} V over the last {SETTLED_WINDOW * 1e6:g} us")
    level = ENABLE_SHARE * sum(tail) / len(tail)
    first = next(k for k, t in enumerate(times) if t >= enabled)
    good = crossing(times, vout, level, first)
    if good is None:
        raise BenchError(f"VOUT never rises through {level:.4f} V after EN rises")
    return enabled, good, level


def ramp_fit(times, current, enabled, full):
    """(start value A, slope A/s, delay s after SSE rises) of the ramped limit, a flat start and then a line."""
    start_currents = [i for t, i in zip(times, current) if START_WINDOW[0] <= t - enabled <= START_WINDOW[1]]
    if not start_currents:
        raise BenchError("no pass current sample just after SSE rises")
    start = min(start_currents)
    if not start > 0.0:
        raise BenchError(f"pass current {start * 1e3:.4g} mA as SSE rises")

    # LINE THROUGH THE RISE
    low, high = (level * full for level in RAMP_WINDOW)
    points = []
    for t, i in zip(times, current):
        if t - enabled <= START_WINDOW[1]:
            continue
        if i >= high:
            break
        if i > low:
            points.append((t - enabled, i))
    if len(points) < RAMP_POINTS:
        raise BenchError(f"{len(points)} ramp samples between {low * 1e3:.4g} and {high * 1e3:.4g} mA")
    mean_t = sum(t for t, _ in points) / len(points)
    mean_i = sum(i for _, i in points) / len(points)
    slope = (sum((t - mean_t) * (i - mean_i) for t, i in points)
             / sum((t - mean_t) ** 2 for t, _ in points))
    if not slope > 0.0:
        raise BenchError(f"ramp slope {slope:.4g} A/s")
    return start, slope, mean_t + (start - mean_i) / slope


def measure_start(folder, header, netlist, vin):
    """Time, EN, VOUT of the copy that starts, the held copy's pass current, and the time its SSE rises."""
    session = open_session(folder, "start", deck_head("model soft start bench", header, netlist, vin, True,
                                                      rise=ENABLE_AT)
                           + START.format(held=LIMIT_VOUT, load=ROW_LOAD))
    try:
        apply_code(session, 16, vin)
        session.command(f"tran 0.5u {ENABLE_STOP:g}")
        session.command("wrdata start.dat v(en) v(vout) i(vhold) v(sseh) v(wellh)")
    finally:
        session.close()
    rows = read_columns(os.path.join(folder, "start.dat"), ncols=10)
    times = [row[0] for row in rows]
    sse = [row[7] for row in rows]
    well = [row[9] for row in rows]
    checked(times, sse, well)
    _, started, _ = one_transition(edges(times, sse, [w / 2.0 for w in well]), 1, "SSE")
    return times, [row[1] for row in rows], [row[3] for row in rows], [row[5] for row in rows], started


# SUPERVISOR
def checked(times, *waves):
    if len(times) < 2 or any(len(wave) != len(times) for wave in waves):
        raise BenchError("waveforms short or of unequal length")
    if not all(math.isfinite(value) for wave in (times,) + waves for value in wave):
        raise BenchError("waveform not finite")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("time runs backwards")


def edges(times, values, levels):
    """(time, +1 rising or -1 falling) of each crossing of values through levels, interpolated."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - levels[k - 1], values[k] - levels[k]
        if (before < 0.0) != (after < 0.0):
            share = before / (before - after)
            found.append((times[k - 1] + share * (times[k] - times[k - 1]), 1 if after >= 0.0 else -1))
    return found


def transitions(found, name):
    """(first crossing, last crossing, direction, crossings) of each transition: a run of crossings less
    than SETTLE_SPAN apart that leaves the signal at its other level. A run that returns is a pulse and fails."""
    runs = []
    for moment, direction in found:
        if runs and moment - runs[-1][-1][0] < SETTLE_SPAN:
            runs[-1].append((moment, direction))
        else:
            runs.append([(moment, direction)])
    for run in runs:
        if len(run) % 2 == 0:
            raise BenchError(f"{name} pulses for {(run[-1][0] - run[0][0]) * 1e9:.0f} ns at {run[0][0] * 1e6:.3f} us")
    return [(run[0][0], run[-1][0], run[-1][1], len(run)) for run in runs]


def one_transition(found, direction, name):
    """(first crossing, last crossing, extra crossings) of the signal's only transition in this direction."""
    picked = [(first, last, count - 1) for first, last, sense, count in transitions(found, name)
              if sense == direction]
    if len(picked) != 1:
        raise BenchError(f"{name} {'rises' if direction > 0 else 'falls'} {len(picked)} times, not once")
    return picked[0]


def value_at(times, values, moment):
    for k in range(1, len(times)):
        if times[k - 1] <= moment <= times[k]:
            span = times[k] - times[k - 1]
            share = (moment - times[k - 1]) / span if span > 0.0 else 0.0
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise BenchError(f"{moment:g} s lies outside the waveform")


def lockout_ratios(times, vin, vref, sse, well):
    """(VIN over VREF where SSE rises, where it falls, extra crossings) of a VIN sweep with EN tied to VIN."""
    checked(times, vin, vref, sse, well)
    found = edges(times, sse, [w / 2.0 for w in well])
    ratios, extra = [], 0
    for direction in (1, -1):
        _, moment, more = one_transition(found, direction, "SSE")
        reference = value_at(times, vref, moment)
        if not reference > 0.0:
            raise BenchError(f"VREF {reference:.4g} V as SSE switches")
        ratios.append(value_at(times, vin, moment) / reference)
        extra += more
    if not ratios[0] > ratios[1] > 0.0:
        raise BenchError(f"lock-out releases at {ratios[0]:.4f} x VREF and engages at {ratios[1]:.4f} x VREF")
    return ratios[0], ratios[1], extra


def vref_present(times, vref, sse, well):
    """(VREF where SSE rises as VREF ramps up, extra crossings); SSE must rise once and never fall."""
    checked(times, vref, sse, well)
    found = edges(times, sse, [w / 2.0 for w in well])
    if any(direction < 0 for _, _, direction, _ in transitions(found, "SSE")):
        raise BenchError("SSE falls while VREF rises")
    _, moment, extra = one_transition(found, 1, "SSE")
    level = value_at(times, vref, moment)
    if not level > 0.0:
        raise BenchError(f"SSE rises with VREF at {level:.4g} V")
    return level, extra


def filter_delays(times, en, sse, vin, well):
    """(EN rising to SSE rising, EN falling to SSE falling, extra crossings of SSE) in seconds, each signal
    at half its swing and SSE at its last crossing of a transition."""
    checked(times, en, sse, vin, well)
    en_edges = edges(times, en, [v / 2.0 for v in vin])
    sse_edges = edges(times, sse, [w / 2.0 for w in well])
    delays, extra = [], 0
    for direction in (1, -1):
        _, enabled, _ = one_transition(en_edges, direction, "EN")
        first, moment, more = one_transition(sse_edges, direction, "SSE")
        if not first > enabled:
            raise BenchError(f"SSE {'rises' if direction > 0 else 'falls'} {(enabled - first) * 1e6:.3f} us "
                             f"before EN")
        delays.append(moment - enabled)
        extra += more
    return delays[0], delays[1], extra


def measure_guard(folder, header, netlist, vin):
    """Lock-out ratios, VREF present and the EN filter's two delays of ar_guard alone."""
    low, high = SWEEP_VIN
    text = GUARD.format(header=header, netlist=netlist, vin=vin, vref=BENCH_VREF, low=low, high=high,
                        top=f"{SWEEP_TIME:g}", end=f"{2 * SWEEP_TIME:g}",
                        fall_at=f"{EN_FALL_AT:g}", fall_end=f"{EN_FALL_AT + EDGE:g}",
                        rise_at=f"{EN_RISE_AT:g}", rise_end=f"{EN_RISE_AT + EDGE:g}",
                        fall_us=f"{EN_FALL_AT * 1e6:g}", rise_us=f"{EN_RISE_AT * 1e6:g}")
    session = open_session(folder, "guard", text)
    # The slow sweeps take 1 us steps. The filter's RC read at 1 us steps came out 0.2 to 0.4 us short, so
    # its delays come from a second, short run at 50 ns.
    try:
        session.command(f"tran 0.1u {2 * SWEEP_TIME:g} 0 {SWEEP_STEP:g}")
        session.command("wrdata sweep.dat v(vsweep) v(vref) v(ssesweep) v(wellsweep) "
                        "v(vrefr) v(sseramp) v(wellramp)")
        session.command(f"tran 10n {EN_STOP:g} 0 {EN_STEP:g}")
        session.command("wrdata filter.dat v(enstep) v(ssestep) v(vsupply) v(wellstep)")
    finally:
        session.close()

    rows = read_columns(os.path.join(folder, "sweep.dat"), ncols=14)
    times = [row[0] for row in rows]
    columns = [[row[2 * k + 1] for row in rows] for k in range(7)]
    vin_sweep, vref, sse, well, vref_ramp, sse_ramp, well_ramp = columns
    rising, falling, sweep_extra = lockout_ratios(times, vin_sweep, vref, sse, well)
    present, ramp_extra = vref_present(times, vref_ramp, sse_ramp, well_ramp)

    rows = read_columns(os.path.join(folder, "filter.dat"), ncols=8)
    times = [row[0] for row in rows]
    en, sse, supply, well = ([row[2 * k + 1] for row in rows] for k in range(4))
    rise, fall, filter_extra = filter_delays(times, en, sse, supply, well)
    return {"rise_ratio": rising, "fall_ratio": falling, "vref_present": present, "rise_delay": rise,
            "fall_delay": fall, "extra_crossings": sweep_extra + ramp_extra + filter_extra}


# LOOP GAIN BENCH
def probe_points(voltage_rows, current_rows):
    """(Hz, loop gain) from the probe's two runs, wrdata rows of tv and ti, by Tian's combination."""
    if not voltage_rows or len(voltage_rows) != len(current_rows):
        raise BenchError(f"{len(voltage_rows)} voltage-injection and {len(current_rows)} current-injection points")
    points = []
    for voltage, current in zip(voltage_rows, current_rows):
        if voltage[0] != current[0]:
            raise BenchError(f"probe runs disagree in frequency at {voltage[0]:g} Hz")
        tv, ti = complex(voltage[1], voltage[2]), complex(current[1], current[2])
        if not all(math.isfinite(part) for part in (tv.real, tv.imag, ti.real, ti.imag)) or tv + ti + 2.0 == 0:
            raise BenchError(f"probe reading at {voltage[0]:g} Hz is not usable")
        points.append((voltage[0], loop_gain(tv, ti)))
    return points


def crossover(points):
    """(crossover Hz, phase margin deg, low-frequency gain) of (Hz, loop gain) points."""
    phase, previous, unwrapped = 0.0, None, []
    for _, gain in points:
        angle = math.degrees(cmath.phase(gain))
        if previous is not None:
            while angle - previous > 180.0:
                angle -= 360.0
            while angle - previous < -180.0:
                angle += 360.0
        unwrapped.append(angle)
        previous = angle
    for k in range(1, len(points)):
        (f0, g0), (f1, g1) = points[k - 1], points[k]
        if abs(g0) >= 1.0 > abs(g1):
            share = math.log(abs(g0)) / (math.log(abs(g0)) - math.log(abs(g1)))
            frequency = f0 * (f1 / f0) ** share
            phase = unwrapped[k - 1] + share * (unwrapped[k] - unwrapped[k - 1])
            return frequency, 180.0 + phase, abs(points[0][1])
    raise BenchError("the loop gain never falls through unity")


def measure_loop(folder, header, netlist, vin):
    text = deck_head("model loop gain bench", header, netlist, vin, True) + LOOP.format(load=ROW_LOAD)
    session = hinted_session(folder, "loop", text, lambda spice: apply_code(spice, 16, vin))
    try:
        steady(session, "op")
        steady(session, "ac dec 20 10 100meg")
        session.command("let tv = -v(fb) / v(fba)")
        session.command("wrdata loop_tv.dat tv")
        session.command("alter vprobe acmag=0")
        session.command("alter iprobe acmag=1")
        steady(session, "ac dec 20 10 100meg")
        session.command("let ti = i(vprobe) / (1 - i(vprobe))")
        session.command("wrdata loop_ti.dat ti")
    finally:
        session.close()
    return crossover(probe_points(read_columns(os.path.join(folder, "loop_tv.dat"), ncols=3),
                                  read_columns(os.path.join(folder, "loop_ti.dat"), ncols=3)))


def second_pole(frequency, margin):
    """The pole that leaves the measured margin on a one-pole loop, far out once the margin nears 90 deg."""
    if margin >= 89.0:
        return 100.0 * frequency
    if margin <= 0.0:
        raise BenchError(f"phase margin {margin:.1f} deg")
    return frequency / math.tan(math.radians(90.0 - margin))


# NOISE BENCH
# The supervisor's logic and lock-out switches, fully on in regulation, as in the sign-off noise bench
GUARD_SWITCHES = [
    ("ischmitt1", "xguard.snl", "0"), ("ischmitt2", "xguard.enfb", "xguard.snl"), ("iuvbottom", "xguard.uvb", "0"),
    ("iuvhyst", "xguard.uvh", "xguard.uvt"), ("iuvinv", "xguard.uvn", "0"), ("iprinv", "xguard.prn", "0"),
    ("irevinv", "xguard.rev", "0"), ("inand1", "xguard.ssb", "xguard.sa1"), ("inand2", "xguard.sa1", "xguard.sa2"),
    ("inand3", "xguard.sa2", "0"), ("inand4", "enb", "xguard.sb1"), ("inand5", "xguard.sb1", "0"),
]

def measure_noise(folder, header, netlist, nets, vin, temp):
    sources = [(f"iseg{1 << bit}", upper, lower) for bit, (upper, lower) in sorted(nets.items(), reverse=True)]
    sources.append(("ikick", kick_net(nets), "0"))
    sources += [("ifold", "xlimit.refs", "xlimit.foldr"), ("iramp", "xlimit.rdiode", "xlimit.join")]
    sources += GUARD_SWITCHES
    injections = "\n".join(f"{name} {upper} {lower} dc 0 ac 0" for name, upper, lower in sources)
    text = deck_head("model noise bench", header, netlist, vin, True) + NOISE.format(load=NOISE_LOAD,
                                                                                  injections=injections)
    text = text.replace("Vref vrefsrc 0 dc 0.8", "Vref vrefsrc 0 dc 0.8 ac 1")
    session = hinted_session(folder, "noise", text, lambda spice: apply_code(spice, 16, vin))
    try:
        steady(session, "op")
        vout = session.value("v(vout)")
        if abs(vout - 2.5) > 0.125 or abs(session.value("v(fb) - v(vref)")) > BALANCE:
            raise BenchError(f"noise bench out of regulation: VOUT {vout:.4f} V")
        session.command("set filetype=ascii")
        session.command("listing expand")
        steady(session, "noise v(vout) vref dec 20 10 100k 1")
        session.command("setplot noise1")
        session.command("write noise.raw")
        session.command("alter vref acmag=0")
        for name, upper, lower in sources:
            session.command(f"alter {name} acmag=1")
            steady(session, "ac dec 20 10 100k")
            session.command("let transfer = v(vout)")
            session.command(f"let local = -({across(upper, lower)})")
            session.command(f"wrdata inject_{name}.dat transfer local")
            session.command(f"echo noise_candidate {name} inject_{name}.dat")
            session.command(f"alter {name} acmag=0")
    finally:
        session.close()
    with open(os.path.join(folder, "noise.log")) as handle:
        log = handle.read().splitlines()
    rms, _, _ = total_noise(read_raw_ascii(os.path.join(folder, "noise.raw")), read_candidates(log),
                            read_listing(log), folder, temp)
    return rms / math.sqrt(NOISE_BAND[1] - NOISE_BAND[0])


# TRANSISTOR POINTS
# The load is a parameter, because every operating point of the die begins with a reset, which returns
# altered sources to the deck's values.
def transistor_points(folder, header, netlist, nets, vin, temp, points):
    def deck(hints):
        return DECK.format(header=header, netlist=netlist, trim_vin=vin, trim_sources=trim_sources(),
                           injections="", load="{row_load}", hints=f".param row_load={ROW_LOAD:g}\n{hints}")

    session = open_session(folder, "codes_first", deck(""))
    try:
        apply_code(session, 16, vin)
        session.command(f"option temp={temp}")
        session.command("op")
        first = {net: value for net, value in node_voltages(session).items() if net not in FIXED_NETS}
    finally:
        session.close()

    session = open_session(folder, "codes", deck(hint_lines(sorted(first))))
    results = {}
    try:
        die = Die(session, nets, first)
        die.vin, die.temp = vin, temp
        present = ROW_LOAD
        for supply, load, code in points:
            if load != present:
                present = walk_load(die, session, present, load)
            if supply != die.vin:
                die.set_supply(supply, temp)
            point = die.measure(code)
            if point["iba"] < 0.4:
                raise BenchError(f"bias not running at code {code}, {supply} V, {load * 1e3:g} mA")
            if load == ROW_LOAD and supply == vin:
                if not (0.2 <= point["pg"] <= supply - 0.3 and point["balance"] < BALANCE):
                    raise BenchError(f"out of regulation at code {code}: PG {point['pg']:.3f} V, "
                                     f"FB less REF {point['balance'] * 1e3:.2f} mV")
            results[(supply, load, code)] = point["vout"]
    finally:
        session.close()
    return results


def walk_load(die, session, present, load, depth=0):
    """Solve at this load, first halfway wherever Newton fails from the last solution; the load reached."""
    session.command(f"alterparam row_load={load:.9g}")
    if die.solve():
        return load
    if depth == LOAD_HALVINGS:
        raise BenchError(f"no DC solution at {load * 1e3:g} mA from {present * 1e3:g} mA")
    session.command(f"alterparam row_load={present:.9g}")
    middle = walk_load(die, session, present, (present + load) / 2.0, depth + 1)
    return walk_load(die, session, middle, load, depth + 1)


# MODEL
def model_parameters(divider, offsets, ron_pass, loop, noise, vin):
    frequency, margin, _ = loop
    offset = offsets[(vin, ROW_LOAD)]
    transres = (offsets[(vin, LOADS[2])] - offset) / (LOADS[2] - ROW_LOAD)
    light = (offset - offsets[(vin, LOADS[0])]) / (ROW_LOAD - LOADS[0])
    line = (offsets[(SUPPLIES[1], ROW_LOAD)] - offsets[(SUPPLIES[0], ROW_LOAD)]) / (SUPPLIES[1] - SUPPLIES[0])
    return {
        "OFFSET_V": offset,
        "LOAD_REF_A": ROW_LOAD,
        "VIN_REF_V": vin,
        "TRANSRES_OHM": transres,
        "LIGHT_TRANSRES_OHM": light,
        "LINE_V_PER_V": line,
        "R1_OHM": divider["r1"],
        "R2_FIXED_OHM": divider["r2_fixed"],
        "UNIT_OHM": divider["unit"],
        **{f"RON{bit}_OHM": divider[f"ron{bit}"] for bit in range(5)},
        "RON_PASS_OHM": ron_pass,
        "LOOP_POLE_HZ": frequency,
        "SECOND_POLE_HZ": second_pole(frequency, margin),
        "NOISE_V_RTHZ": noise,
    }


def limit_parameters(fold, ramp):
    start, slope, delay = ramp
    return {
        "LIMITED": 1,
        "ILIM_A": fold["full"],
        "ILIM_SHORT_A": fold["short"],
        "FOLD_LOW_V": fold["low"],
        "FOLD_HIGH_V": fold["high"],
        "RAMP_START_A": start,
        "RAMP_SLOPE_A_PER_S": slope,
        "RAMP_DELAY_S": delay,
    }


def guard_parameters(guard):
    return {
        "UVLO_RISE_RATIO": guard["rise_ratio"],
        "UVLO_FALL_RATIO": guard["fall_ratio"],
        "VREF_PRESENT_V": guard["vref_present"],
        "EN_RISE_DELAY_S": guard["rise_delay"],
        "EN_FALL_DELAY_S": guard["fall_delay"],
    }


def macro(name, parameters):
    body = ", \\\n  ".join(f".{key}({value:.9g})" for key, value in parameters.items())
    return f"`define {name} \\\n  {body}\n"


def write_parameters(path, parameters, limit, guard, corner):
    with open(path, "w") as handle:
        handle.write(f"// Generated by scripts/model_bench.py at corner {corner} (make model-params); do not edit.\n")
        handle.write(macro("AR_MODEL_PARAMS", parameters))
        handle.write(macro("AR_MODEL_LIMIT_PARAMS", limit))
        handle.write(macro("AR_MODEL_GUARD_PARAMS", guard))


def run_model(folder, points, enable_vin, enable_good):
    """({(vin, load, code): settled VOUT}, time from EN to VOUT above enable_good in seconds) of the model."""
    with open(os.path.join(folder, "points.txt"), "w") as handle:
        for supply, load, code in points:
            handle.write(f"{supply:.4f} {load:.6e} {code}\n")
    root = os.getcwd()
    compiled = os.path.join(folder, "agreement.vvp")
    steps = [["iverilog", "-g2012", "-I", folder, "-o", compiled] + [os.path.join(root, s) for s in MODEL_SOURCES],
             ["vvp", "-n", compiled, f"+points={os.path.join(folder, 'points.txt')}",
              f"+results={os.path.join(folder, 'results.txt')}", f"+enable={os.path.join(folder, 'enable.txt')}",
              f"+enable_vin={enable_vin:.4f}", f"+enable_load={ROW_LOAD:.6e}", f"+enable_good={enable_good:.6f}"]]
    with open(os.path.join(folder, "model.log"), "w") as log:
        for step in steps:
            done = subprocess.run(step, cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=600)
            if done.returncode != 0:
                raise BenchError(f"{step[0]} failed (exit {done.returncode}), see model.log")
    return read_results(os.path.join(folder, "results.txt"), points), read_enable(os.path.join(folder, "enable.txt"))


def read_enable(path):
    """The model's enable time: one positive number on one line."""
    rows = read_columns(path)
    if len(rows) != 1 or len(rows[0]) != 1 or not (math.isfinite(rows[0][0]) and rows[0][0] > 0.0):
        raise DataError(f"{path}: not one positive enable time")
    return rows[0][0]


def read_results(path, points):
    """{(vin, load, code): model VOUT}; every point must come back exactly once."""
    values = {}
    for row in read_columns(path, ncols=4):
        key = (round(row[0], 4), round(row[1], 9), int(row[2]))
        if key in values:
            raise DataError(f"{path}: point {key} twice")
        values[key] = row[3]
    wanted = {(round(s, 4), round(l, 9), c) for s, l, c in points}
    if set(values) != wanted:
        raise DataError(f"{path}: {len(values)} points back for {len(wanted)} asked")
    return values


def largest_error(model, transistors, keys):
    """(largest |model - transistors| in mV, the key where it falls)."""
    worst = None
    for key in keys:
        error = abs(model[key] - transistors[key]) * 1e3
        if worst is None or error > worst[0]:
            worst = (error, key)
    if worst is None:
        raise BenchError("no point to compare")
    return worst


def enable_error(model, transistors):
    """|model - transistors| as a percentage of the transistors' enable time."""
    if not (math.isfinite(model) and math.isfinite(transistors) and transistors > 0.0):
        raise BenchError(f"enable times {model!r} and {transistors!r} s")
    return 100.0 * abs(model - transistors) / transistors


def point_key(supply, load, code):
    return (round(supply, 4), round(load, 9), code)


def run(folder, header, netlist, vin, temp, corner):
    nets = switch_nets(read_spice(netlist))
    divider = measure_divider(folder, header, netlist, nets, vin)
    offsets, ron_pass, fold = measure_chain(folder, header, netlist, vin)
    loop = measure_loop(folder, header, netlist, vin)
    noise = measure_noise(folder, header, netlist, nets, vin, temp)
    guard = measure_guard(folder, header, netlist, vin)
    times, en, vout, held, started = measure_start(folder, header, netlist, vin)
    enabled, good, enable_level = enable_time(times, en, vout, vin)
    ramp = ramp_fit(times, held, started, fold["full"])
    parameters = model_parameters(divider, offsets, ron_pass, loop, noise, vin)
    limit = limit_parameters(fold, ramp)
    write_parameters(os.path.join(folder, "model_params.svh"), parameters, limit, guard_parameters(guard), corner)

    row_points = [(vin, ROW_LOAD, code) for code in range(32)]
    extra_points = [(vin, load, code) for code in EXTRA_CODES for load in (LOADS[0], LOADS[2])]
    extra_points += [(supply, ROW_LOAD, code) for code in EXTRA_CODES for supply in SUPPLIES if supply != vin]
    points = row_points + extra_points
    transistors = {point_key(*p): v for p, v in transistor_points(folder, header, netlist, nets, vin, temp,
                                                                   points).items()}
    model, model_enable = run_model(folder, points, vin, enable_level)

    worst, (_, _, worst_code) = largest_error(model, transistors, [point_key(*p) for p in row_points])
    print(f"max_err_mv = {worst:.4f}")
    print(f"worst_code = {worst_code}")
    for supply, load, code in extra_points + [(s, ROW_LOAD, c) for c in EXTRA_CODES for s in SUPPLIES if s == vin]:
        key = point_key(supply, load, code)
        tag = f"{load * 1e3:g}ma".replace(".", "p") if load != ROW_LOAD else f"{supply:g}v".replace(".", "p")
        print(f"err_code{code}_{tag}_mv = {(model[key] - transistors[key]) * 1e3:.4f}")
    print(f"offset_mv = {parameters['OFFSET_V'] * 1e3:.4f}")
    gain16 = 1.0 + divider["r1"] / (divider["r2_fixed"] + 15.0 * divider["unit"] + divider["ron4"])
    print(f"zout16_mohm = {-parameters['TRANSRES_OHM'] * gain16 * 1e3:.4f}")
    print(f"zout16_light_mohm = {-parameters['LIGHT_TRANSRES_OHM'] * gain16 * 1e3:.4f}")
    print(f"line_uv_per_v = {parameters['LINE_V_PER_V'] * 1e6:.4f}")
    print(f"r1_kohm = {divider['r1'] / 1e3:.4f}")
    print(f"r2_fixed_kohm = {divider['r2_fixed'] / 1e3:.4f}")
    print(f"unit_ohm = {divider['unit']:.4f}")
    for bit in range(5):
        print(f"ron_sw{bit}_ohm = {divider[f'ron{bit}']:.4f}")
    print(f"ron_pass_ohm = {ron_pass:.4f}")
    print(f"loop_pole_khz = {loop[0] / 1e3:.3f}")
    print(f"pm_deg = {loop[1]:.3f}")
    print(f"second_pole_khz = {parameters['SECOND_POLE_HZ'] / 1e3:.3f}")
    print(f"noise_nv_rthz = {noise * 1e9:.3f}")

    print(f"enable_err_pct = {enable_error(model_enable, good - enabled):.4f}")
    print(f"enable_us = {(good - enabled) * 1e6:.3f}")
    print(f"model_enable_us = {model_enable * 1e6:.3f}")
    print(f"ilim_ma = {fold['full'] * 1e3:.3f}")
    print(f"ilim_short_ma = {fold['short'] * 1e3:.3f}")
    print(f"fold_low_v = {fold['low']:.4f}")
    print(f"fold_high_v = {fold['high']:.4f}")
    print(f"ramp_start_ma = {ramp[0] * 1e3:.3f}")
    print(f"ramp_slope_ma_per_us = {ramp[1] * 1e-3:.4f}")
    print(f"ramp_delay_us = {ramp[2] * 1e6:.3f}")
    print(f"uvlo_rise_ratio = {guard['rise_ratio']:.5f}")
    print(f"uvlo_fall_ratio = {guard['fall_ratio']:.5f}")
    print(f"uvlo_rising_v = {guard['rise_ratio'] * BENCH_VREF:.4f}")
    print(f"uvlo_falling_v = {guard['fall_ratio'] * BENCH_VREF:.4f}")
    print(f"vref_present_v = {guard['vref_present']:.4f}")
    print(f"en_rise_delay_us = {guard['rise_delay'] * 1e6:.3f}")
    print(f"en_fall_delay_us = {guard['fall_delay'] * 1e6:.3f}")
    print(f"sse_extra_crossings = {guard['extra_crossings']}")


def main():
    try:
        folder, header, netlist, vin, temp, corner = command_setting()
    except SpiceError as err:
        print(f"model: {err}")
        return 2
    try:
        run(folder, header, netlist, vin, temp, corner)
    except (SpiceError, TrimError, BenchError, DataError, OSError, UnicodeDecodeError,
            subprocess.TimeoutExpired) as err:
        print(f"model: {err}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
