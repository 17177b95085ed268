"""Model bench: the real-number model, parameterised from block benches, against the transistors.

Every block bench and the 32 codes run here on the netlists that signoff hands over, at the corner's
supply and temperature. The divider is measured with EN low and the pass left out, so the current
into VOUTS is the string's own. The amplifier chain is measured with the loop broken at FBA and VOUT
held, so its offset never comes from a closed-loop VOUT. The model never sees a per-code ratio.
"""

import cmath
import math
import os
import subprocess
import sys

from ngspice_pipe import Session, SpiceError, command_setting
from noise_sum import read_candidates, read_listing, total_noise
from spicedata import DataError, read_columns, read_raw_ascii
from trim_bench import DECK, Die, TrimError, read_spice, switch_nets, trim_sources

ROW_LOAD = 1e-3
LOADS = (0.1e-3, 1e-3, 50e-3)
SUPPLIES = (2.75, 3.6)
EXTRA_CODES = (0, 16, 31)
NOISE_LOAD = 10e-3
NOISE_BAND = (10.0, 1.0e5)
BALANCE = 0.01
MODEL_SOURCES = ("model/ar_model.sv", "model/agreement_tb.sv")

HEAD = """{title}
.include {header}
.include {netlist}

* SUPPLY AND PINS
Vin vin 0 dc {vin}
Ven ensrc 0 dc {en}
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
xcore vin 0 en vref fba fb pg vouts t0 t1 t2 t3 t4 ar_core
.end
"""

CHAIN = """
* AMPLIFIER CHAIN, LOOP BROKEN AT FBA
Voff fba vrefsrc dc 0
xcore vin 0 en vref fba fbd pg vout t0 t1 t2 t3 t4 ar_core
xpass vin pg vout ar_pass
Vout vout 0 dc 2.5
.end
"""

LOOP = """
* LOOP BROKEN FOR AC ONLY
xcore vin 0 en vref fba fb pg vout t0 t1 t2 t3 t4 ar_core
xpass vin pg vout ar_pass
Lbreak fb fba 1e9
Cinject fba inject 1
Vinject inject 0 dc 0 ac 1
Cout vout vesr 1u
Resr vesr 0 10m
Iload vout 0 dc {load}
.end
"""

NOISE = """
* CLOSED LOOP FOR NOISE
xcore vin 0 en vref fb fb pg vout t0 t1 t2 t3 t4 ar_core
xpass vin pg vout ar_pass
Cout vout vesr 1u
Resr vesr 0 10m
Iload vout 0 dc {load}
{injections}
.end
"""


class BenchError(Exception):
    pass


def deck_head(title, header, netlist, vin, enable):
    return HEAD.format(title=title, header=header, netlist=netlist, vin=vin, en=vin if enable else 0.0,
                       trim_sources=trim_sources())


def open_session(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return Session(path, folder, log_name=f"{name}.log")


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
    session.command("dc voff -0.03 0.03 500u")
    session.command(f"meas dc coarse when i(vout)={load:g} cross=1")
    middle = session.value("coarse")
    session.command(f"dc voff {middle - 600e-6:.7f} {middle + 600e-6:.7f} 5u")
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
    finally:
        session.close()
    if not ron_pass > 0.0:
        raise BenchError(f"pass on-resistance {ron_pass:.4g} ohm")
    return offsets, ron_pass


# LOOP GAIN BENCH
def crossover(rows):
    """(crossover Hz, phase margin deg, low-frequency gain) of T = -v(fb)/v(fba) from wrdata rows."""
    points = []
    for row in rows:
        fed = complex(row[4], row[5])
        if fed == 0:
            raise BenchError("no signal at FBA")
        points.append((row[0], -complex(row[1], row[2]) / fed))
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
    session = open_session(folder, "loop", deck_head("model loop gain bench", header, netlist, vin, True)
                           + LOOP.format(load=ROW_LOAD))
    try:
        apply_code(session, 16, vin)
        session.command("op")
        session.command("ac dec 20 10 100meg")
        session.command("wrdata loop.dat v(fb) v(fba)")
    finally:
        session.close()
    return crossover(read_columns(os.path.join(folder, "loop.dat"), ncols=6))


def second_pole(frequency, margin):
    """The pole that leaves the measured margin on a one-pole loop, far out once the margin nears 90 deg."""
    if margin >= 89.0:
        return 100.0 * frequency
    if margin <= 0.0:
        raise BenchError(f"phase margin {margin:.1f} deg")
    return frequency / math.tan(math.radians(90.0 - margin))


# NOISE BENCH
def measure_noise(folder, header, netlist, nets, vin, temp):
    sources = [(f"iseg{1 << bit}", upper, lower) for bit, (upper, lower) in sorted(nets.items(), reverse=True)]
    sources.append(("ikick", kick_net(nets), "0"))
    injections = "\n".join(f"{name} {upper} {lower} dc 0 ac 0" for name, upper, lower in sources)
    text = deck_head("model noise bench", header, netlist, vin, True) + NOISE.format(load=NOISE_LOAD,
                                                                                  injections=injections)
    text = text.replace("Vref vrefsrc 0 dc 0.8", "Vref vrefsrc 0 dc 0.8 ac 1")
    session = open_session(folder, "noise", text)
    try:
        apply_code(session, 16, vin)
        session.command("op")
        vout = session.value("v(vout)")
        if abs(vout - 2.5) > 0.125 or abs(session.value("v(fb) - v(vref)")) > BALANCE:
            raise BenchError(f"noise bench out of regulation: VOUT {vout:.4f} V")
        session.command("set filetype=ascii")
        session.command("listing expand")
        session.command("noise v(vout) vref dec 20 10 100k 1")
        session.command("setplot noise1")
        session.command("write noise.raw")
        session.command("alter vref acmag=0")
        for name, upper, lower in sources:
            session.command(f"alter {name} acmag=1")
            session.command("ac dec 20 10 100k")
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
def transistor_points(folder, header, netlist, nets, vin, points):
    text = DECK.format(header=header, netlist=netlist, trim_vin=vin, trim_sources=trim_sources(),
                       injections="", load=ROW_LOAD)
    session = open_session(folder, "codes", text)
    results = {}
    try:
        die = Die(session, nets)
        die.vin = vin
        for supply, load, code in points:
            session.command(f"alter vin dc={supply}")
            session.command(f"alter iload dc={load}")
            die.vin = supply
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


# MODEL
def model_parameters(divider, offsets, ron_pass, loop, noise, vin):
    frequency, margin, _ = loop
    offset = offsets[(vin, ROW_LOAD)]
    transres = (offsets[(vin, LOADS[2])] - offset) / (LOADS[2] - ROW_LOAD)
    light = (offset - offsets[(vin, LOADS[0])]) / (ROW_LOAD - LOADS[0])
    line = (offsets[(SUPPLIES[1], ROW_LOAD)] - offsets[(SUPPLIES[0], ROW_LOAD)]) / (SUPPLIES[1] - SUPPLIES[0])
    return {
        "VREF_V": 0.8,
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


def write_parameters(path, parameters, corner):
    body = ", \\\n  ".join(f".{name}({value:.9g})" for name, value in parameters.items())
    with open(path, "w") as handle:
        handle.write(f"// Generated by scripts/model_bench.py at corner {corner} (make model-params); do not edit.\n")
        handle.write(f"`define AR_MODEL_PARAMS \\\n  {body}\n")


def run_model(folder, points):
    with open(os.path.join(folder, "points.txt"), "w") as handle:
        for supply, load, code in points:
            handle.write(f"{supply:.4f} {load:.6e} {code}\n")
    root = os.getcwd()
    compiled = os.path.join(folder, "agreement.vvp")
    steps = [["iverilog", "-g2012", "-I", folder, "-o", compiled] + [os.path.join(root, s) for s in MODEL_SOURCES],
             ["vvp", "-n", compiled, f"+points={os.path.join(folder, 'points.txt')}",
              f"+results={os.path.join(folder, 'results.txt')}"]]
    with open(os.path.join(folder, "model.log"), "w") as log:
        for step in steps:
            done = subprocess.run(step, cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=600)
            if done.returncode != 0:
                raise BenchError(f"{step[0]} failed (exit {done.returncode}), see model.log")
    return read_results(os.path.join(folder, "results.txt"), points)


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


def point_key(supply, load, code):
    return (round(supply, 4), round(load, 9), code)


def run(folder, header, netlist, vin, temp, corner):
    nets = switch_nets(read_spice(netlist))
    divider = measure_divider(folder, header, netlist, nets, vin)
    offsets, ron_pass = measure_chain(folder, header, netlist, vin)
    loop = measure_loop(folder, header, netlist, vin)
    noise = measure_noise(folder, header, netlist, nets, vin, temp)
    parameters = model_parameters(divider, offsets, ron_pass, loop, noise, vin)
    write_parameters(os.path.join(folder, "model_params.svh"), parameters, corner)

    row_points = [(vin, ROW_LOAD, code) for code in range(32)]
    extra_points = [(vin, load, code) for code in EXTRA_CODES for load in (LOADS[0], LOADS[2])]
    extra_points += [(supply, ROW_LOAD, code) for code in EXTRA_CODES for supply in SUPPLIES if supply != vin]
    points = row_points + extra_points
    transistors = {point_key(*p): v for p, v in transistor_points(folder, header, netlist, nets, vin,
                                                                   points).items()}
    model = run_model(folder, points)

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
