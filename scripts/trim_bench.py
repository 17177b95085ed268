import math
import os
import re
import sys

from ngspice_pipe import Session, SpiceError, command_setting
from trim_solve import CODES, HIGH, LOW, MID, TrimError, first_code, nearer, neighbour

TRIM_TEMP = 27.0
TRIM_VIN = 3.3
TARGET = 2.5
LOAD = 1e-3
BALANCE = 0.01
SEGMENTS = ("seg1", "seg2", "seg4", "seg8", "seg16")  # upper net of the switch of each bit

# Walk to a new supply and temperature
TEMP_STEP = 20.0
VIN_STEP = 0.1
HALVINGS = 4

# Nets held by the bench's own sources, never hinted
FIXED_NETS = {"0", "vin", "vrefsrc"} | {f"tsrc{bit}" for bit in range(5)} | {f"t{bit}" for bit in range(5)}

DECK = """trim bench
.include {header}
.include {netlist}

* SUPPLY AND PINS
Vin vin 0 dc {trim_vin}
Ren vin en 1k
Vref vrefsrc 0 dc 0.8
Rref vrefsrc vref 10k
{trim_sources}

* SWITCH INJECTIONS
{injections}

* MACRO
xguard vin vout 0 en vref well eni enb sse ar_guard
xcore vin well 0 eni enb vref fb fb pg vout ibl t0 t1 t2 t3 t4 ar_core
xlimit vin well 0 sse ibl pg vout isns ar_limit
xpass vin well pg vout isns ar_pass

* OPERATING POINT
* From ngspice's zero start Newton diverges in the loop, the supervisor's hysteresis and bootstrapped
* well stop gmin and source stepping, and the fallback, a 10 us transient, ends inside the soft start
* with VOUT below ground. Every operating point therefore starts from the last one's voltages here.
{hints}

* LOAD
Cout vout vesr 1u
Resr vesr 0 10m
Iload vout 0 dc {load}
.end
"""


def trim_sources():
    lines = []
    for bit in range(5):
        lines.append(f"Vt{bit} tsrc{bit} 0 dc 0")
        lines.append(f"Rt{bit} tsrc{bit} t{bit} 1k")
    return "\n".join(lines)


def read_spice(path, seen=None):
    """Lines of a netlist with its .include files in place."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        raise TrimError(f"{path} includes itself")
    seen.add(path)
    try:
        with open(path) as handle:
            text = handle.read().splitlines()
    except OSError as err:
        raise TrimError(f"cannot read netlist {path}: {err}") from err
    lines = []
    for line in text:
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            name = line.split(None, 1)[1].strip().strip("'\"")
            lines += read_spice(os.path.join(os.path.dirname(path), name), seen)
        else:
            lines.append(line)
    return lines


def switch_nets(lines):
    """{bit: (upper, lower)} nets of each trim switch, as seen from the top of the trim deck.

    The schematic ar_core holds the divider as instance xdiv, so its nets are xcore.xdiv.NAME. The
    extracted ar_core is flat and names the same nets xdiv_NAME.
    """
    body, inside = [], False
    for line in lines:
        fields = line.lower().split()
        if fields[:2] == [".subckt", "ar_core"]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            break
        elif inside and fields and not fields[0].startswith("*"):
            body.append(fields)
    if not body:
        raise TrimError("the netlist holds no ar_core")
    if any(fields[0] == "xdiv" and "ar_divider" in fields for fields in body):
        prefix = "xcore.xdiv."
    elif any(re.fullmatch(r"xdiv_seg(1|2|4|8|16)", token) for fields in body for token in fields[1:]):
        prefix = "xcore.xdiv_"
    else:
        raise TrimError("ar_core holds neither the divider instance xdiv nor its nets xdiv_seg*")
    nets = {}
    for bit, segment in enumerate(SEGMENTS):
        lower = prefix + SEGMENTS[bit - 1] if bit else "0"
        nets[bit] = (prefix + segment, lower)
    return nets


# The switches' on-resistance comes from a unit AC current across each switch's two nets, never from a
# device, so the bench runs on a renumbered extracted ar_core as on the schematic.
def injections(nets):
    return "\n".join(f"Isw{bit} {upper} {lower} dc 0 ac 0" for bit, (upper, lower) in sorted(nets.items()))


def hint_lines(nets):
    """Deck lines that start every operating point from a parameter for each net."""
    lines = [f".param hint{index}=0" for index in range(len(nets))]
    lines += [f".nodeset v({net})={{hint{index}}}" for index, net in enumerate(nets)]
    return "\n".join(lines)


def node_voltages(spice):
    """{net: volts} at the present operating point, leaving out branch currents and device-internal nodes."""
    values = {}
    for line in spice.command("print all"):
        name, equals, rest = line.partition(" = ")
        if equals and "#" not in name:
            values[name.strip()] = float(rest.split()[0])
    if "vout" not in values:
        raise TrimError("ngspice printed no node voltages")
    return values


class Die:
    def __init__(self, session, nets, hints):
        self.spice = session
        self.nets = nets
        self.vin = TRIM_VIN
        self.temp = TRIM_TEMP
        self.code = MID
        self.names = sorted(hints)
        self.hints = dict(hints)

    def set_supply(self, vin, temp):
        """Move to this supply and temperature in steps, each solved from the one before."""
        start_vin, start_temp = self.vin, self.temp
        steps = max(1, math.ceil(abs(temp - start_temp) / TEMP_STEP - 1e-9),
                    math.ceil(abs(vin - start_vin) / VIN_STEP - 1e-9))
        for step in range(1, steps + 1):
            self.reach(start_vin + (vin - start_vin) * step / steps, start_temp + (temp - start_temp) * step / steps)

    def reach(self, vin, temp, depth=0):
        """Solve at this supply and temperature, first halfway wherever Newton fails from the last solution."""
        last_vin, last_temp = self.vin, self.temp
        self.vin, self.temp = vin, temp
        if self.solve():
            return
        if depth == HALVINGS:
            raise TrimError(f"no DC solution at {vin:.4f} V, {temp:.2f} C from {last_vin:.4f} V, {last_temp:.2f} C")
        self.vin, self.temp = last_vin, last_temp
        self.reach((last_vin + vin) / 2, (last_temp + temp) / 2, depth + 1)
        self.reach(vin, temp, depth + 1)

    def apply(self, code):
        self.code = code
        for bit in range(5):
            level = self.vin if (code >> bit) & 1 else 0.0
            self.spice.command(f"alter vt{bit} dc={level:.6f}")

    # A reset takes in the altered parameters and keeps the sample's mismatch, but returns every source
    # to the deck's value, so the supply and code are applied again after it.
    def load_hints(self):
        self.spice.command("\n".join(f"alterparam hint{index}={self.hints[net]:.9g}"
                                      for index, net in enumerate(self.names)))
        self.spice.command("reset")
        self.spice.command(f"option temp={self.temp}")
        self.spice.command(f"alter vin dc={self.vin:.6f}")
        self.apply(self.code)

    def analyse(self, command):
        """False when ngspice fell back to its transient, whose end is no DC solution."""
        return not any("transient op" in line.lower() for line in self.spice.command(command))

    def solve(self):
        """Operating point at the present supply, temperature and code, started from the last one."""
        self.load_hints()
        if not self.analyse("op"):
            return False
        self.hints.update({net: value for net, value in node_voltages(self.spice).items() if net in self.hints})
        return True

    def measure(self, code):
        self.code = code
        if not self.solve():
            raise TrimError(f"no DC solution at code {code}, {self.vin:.4f} V, {self.temp:.2f} C")
        return {
            "vout": self.spice.value("v(vout)"),
            "pg": self.spice.value("v(pg)"),
            "iba": self.spice.value("v(xcore.iba)"),
            "balance": abs(self.spice.value("v(fb) - v(vref)")),
        }

    def local_impedance(self, bit, code):
        """Real part of the voltage across switch bit's nets per unit current injected, at 10 Hz and this code."""
        upper, lower = self.nets[bit]
        across = f"v({lower}) - v({upper})" if lower != "0" else f"-v({upper})"
        self.measure(code)
        self.load_hints()
        self.spice.command(f"alter isw{bit} acmag=1")
        if not self.analyse("ac lin 1 10 10"):
            raise TrimError(f"no DC solution for the injection at bit {bit}, code {code}")
        ohms = self.spice.value(f"real({across})")
        self.spice.command(f"alter isw{bit} acmag=0")
        return ohms

    def switch_resistance(self, code):
        """On-resistance of each trim switch that the code turns on, at the present supply and temperature.

        The injection sees the switch in parallel with its segment and the rest of the circuit, so
        the same injection with only that switch off is taken away as a conductance.
        """
        ohms = {}
        for bit in range(5):
            if not (code >> bit) & 1:
                continue
            closed = self.local_impedance(bit, code)
            opened = self.local_impedance(bit, code & ~(1 << bit))
            if not 0.0 < closed < opened:
                raise TrimError(f"switch {bit}: {closed:.4g} ohm closed against {opened:.4g} ohm open")
            ohms[bit] = 1.0 / (1.0 / closed - 1.0 / opened)
        return ohms

    def guard(self, point, where):
        problems = []
        if abs(point["vout"] - TARGET) > 0.05 * TARGET:
            problems.append(f"VOUT {point['vout']:.4f} V")
        if not 0.2 <= point["pg"] <= self.vin - 0.3:
            problems.append(f"PG {point['pg']:.3f} V at VIN {self.vin} V")
        if point["iba"] < 0.4:
            problems.append(f"bias node {point['iba']:.3f} V: bias not running")
        if not point["balance"] < BALANCE:
            problems.append(f"amplifier out of balance (FB less REF {point['balance'] * 1e3:.2f} mV)")
        if problems:
            raise TrimError(f"operating point out of range {where}: " + ", ".join(problems))


def drift_mv(row_vout, trimmed_vout):
    """Trimmed VOUT at the row's supply and temperature less its value at 27 C and 3.3 V, in mV."""
    return (row_vout - trimmed_vout) * 1e3


def run(folder, header, netlist, row_vin, row_temp):
    nets = switch_nets(read_spice(netlist))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    def write_deck(name, hints):
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write(DECK.format(header=header, netlist=netlist, trim_vin=TRIM_VIN, trim_sources=trim_sources(),
                                     injections=injections(nets), load=LOAD, hints=hints))
        return path

    # A first operating point at 27 C and 3.3 V names the nets and gives their first hints. Its fallback
    # transient is made long enough for the soft start to finish, so that the hints lie near the DC solution.
    session = Session(write_deck("trim_first.sp", ""), folder, log_name="ngspice_first.log")
    try:
        Die(session, nets, {}).apply(MID)
        session.command(f"option temp={TRIM_TEMP}")
        session.command("optran 1 1 1 10u 3m 0")
        session.command("op")
        first = {net: value for net, value in node_voltages(session).items() if net not in FIXED_NETS}
    finally:
        session.close()

    # Every measurement of a sample in one interactive run, so that every step sees the same mismatch draw.
    session = Session(write_deck("trim.sp", hint_lines(sorted(first))), folder)
    try:
        die = Die(session, nets, first)
        points = {}
        for code in (MID, LOW, HIGH):
            points[code] = die.measure(code)
            die.guard(points[code], f"at code {code}, 27 C")
        vout = {code: point["vout"] for code, point in points.items()}
        code = first_code(vout[LOW], vout[MID], vout[HIGH], TARGET)
        if code not in vout:
            vout[code] = die.measure(code)["vout"]
        other = neighbour(code, vout[code], TARGET)
        if other is not None:
            if other not in vout:
                vout[other] = die.measure(other)["vout"]
            code, _ = nearer((code, vout[code]), (other, vout[other]), TARGET)
        trimmed = vout[code]

        die.set_supply(row_vin, row_temp)
        final = die.measure(code)
        die.guard(final, f"at code {code}, {row_vin} V, {row_temp} C")
        forced = {fixed: die.measure(fixed)["vout"] for fixed in (MID, CODES - 1)}
        switch_ohms = die.switch_resistance(CODES - 1)
        trimmed_fixed = {MID: vout[MID]}
        die.set_supply(TRIM_VIN, TRIM_TEMP)
        trimmed_fixed[CODES - 1] = die.measure(CODES - 1)["vout"]
    finally:
        session.close()
    print(f"code = {code}")
    print(f"trimmed_27c_v = {trimmed:.6f}")
    print(f"pretrim_err_mv = {(vout[MID] - TARGET) * 1e3:.4f}")
    print(f"step_mv = {(vout[HIGH] - vout[LOW]) / (HIGH - LOW) * 1e3:.4f}")
    print(f"vout_v = {final['vout']:.6f}")
    print(f"drift_mv = {drift_mv(final['vout'], trimmed):.4f}")
    print(f"headroom_v = {row_vin - final['pg']:.4f}")
    for bit, ohms in switch_ohms.items():
        print(f"ron_sw{bit}_ohm = {ohms:.4f}")
    for fixed in (MID, CODES - 1):
        drift = (forced[fixed] - trimmed_fixed[fixed]) * 1e3
        print(f"drift_code{fixed}_mv = {drift:.4f}")


def main():
    try:
        folder, header, netlist, row_vin, row_temp, _ = command_setting()
    except SpiceError as err:
        print(f"trim: {err}")
        return 2
    try:
        run(folder, header, netlist, row_vin, row_temp)
    except (SpiceError, TrimError, OSError) as err:
        print(f"trim: {err}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
