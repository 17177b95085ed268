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


class Die:
    def __init__(self, session, nets):
        self.spice = session
        self.nets = nets
        self.vin = TRIM_VIN

    def set_supply(self, vin, temp):
        self.vin = vin
        self.spice.command(f"alter vin dc={vin}")
        self.spice.command(f"option temp={temp}")

    def apply(self, code):
        for bit in range(5):
            level = self.vin if (code >> bit) & 1 else 0.0
            self.spice.command(f"alter vt{bit} dc={level}")

    def measure(self, code):
        self.apply(code)
        self.spice.command("op")
        return {
            "vout": self.spice.value("v(vout)"),
            "pg": self.spice.value("v(pg)"),
            "iba": self.spice.value("v(xcore.iba)"),
            "balance": abs(self.spice.value("v(fb) - v(vref)")),
        }

    def local_impedance(self, bit):
        """Real part of the voltage across switch bit's nets per unit current injected, at 10 Hz."""
        upper, lower = self.nets[bit]
        across = f"v({lower}) - v({upper})" if lower != "0" else f"-v({upper})"
        self.spice.command(f"alter isw{bit} acmag=1")
        self.spice.command("ac lin 1 10 10")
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
            self.apply(code)
            closed = self.local_impedance(bit)
            self.apply(code & ~(1 << bit))
            opened = self.local_impedance(bit)
            if not 0.0 < closed < opened:
                raise TrimError(f"switch {bit}: {closed:.4g} ohm closed against {opened:.4g} ohm open")
            ohms[bit] = 1.0 / (1.0 / closed - 1.0 / opened)
        self.apply(code)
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


def run(folder, header, netlist, row_vin, row_temp):
    nets = switch_nets(read_spice(netlist))
    deck = os.path.join(folder, "trim.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(header=header, netlist=netlist, trim_vin=TRIM_VIN,
                                 trim_sources=trim_sources(), injections=injections(nets), load=LOAD))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    # One interactive run a sample, so that every step sees the same mismatch draw.
    session = Session(deck, folder)
    try:
        die = Die(session, nets)
        die.set_supply(TRIM_VIN, TRIM_TEMP)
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
