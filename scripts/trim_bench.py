"""Trim bench: the production trim of one die, then VOUT at the row's supply and temperature.

One interactive ngspice run a sample, so the mismatch draw is the same for every step.
"""

import os
import sys

from ngspice_pipe import Session, SpiceError
from trim_solve import CODES, HIGH, LOW, MID, TrimError, first_code, nearer, neighbour

TRIM_TEMP = 27.0
TRIM_VIN = 3.3
TARGET = 2.5
LOAD = 1e-3
MIRROR = "m.xcore.xamp.xm4.msky130_fd_pr__pfet_g5v0d10v5"

DECK = """trim bench
.include {header}
.include {netlist}

* SUPPLY AND PINS
Vin vin 0 dc {trim_vin}
Ren vin en 1k
Vref vrefsrc 0 dc 0.8
Rref vrefsrc vref 10k
{trim_sources}

* MACRO
xcore vin 0 en vref fb fb pg vout t0 t1 t2 t3 t4 ar_core
xpass vin pg vout ar_pass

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


class Die:
    def __init__(self, session):
        self.spice = session
        self.vin = TRIM_VIN

    def set_supply(self, vin, temp):
        self.vin = vin
        self.spice.command(f"alter vin dc={vin}")
        self.spice.command(f"option temp={temp}")

    def measure(self, code):
        for bit in range(5):
            level = self.vin if (code >> bit) & 1 else 0.0
            self.spice.command(f"alter vt{bit} dc={level}")
        self.spice.command("op")
        return {
            "vout": self.spice.value("v(vout)"),
            "pg": self.spice.value("v(pg)"),
            "iba": self.spice.value("v(xcore.iba)"),
            "mirror_vsd": self.spice.value(f"@{MIRROR}[vds]"),
            "mirror_vdsat": self.spice.value(f"@{MIRROR}[vdsat]"),
        }

    def switch_resistance(self, code):
        """On-resistance of each trim switch that the code turns on, at the present point."""
        ohms = {}
        for bit in range(5):
            if (code >> bit) & 1:
                gds = self.spice.value(f"@m.xcore.xdiv.xs{bit}.msky130_fd_pr__nfet_g5v0d10v5[gds]")
                if not gds > 0.0:
                    raise TrimError(f"switch {bit} has no conductance: {gds}")
                ohms[bit] = 1.0 / gds
        return ohms

    def guard(self, point, where):
        problems = []
        if abs(point["vout"] - TARGET) > 0.05 * TARGET:
            problems.append(f"VOUT {point['vout']:.4f} V")
        if not 0.2 <= point["pg"] <= self.vin - 0.3:
            problems.append(f"PG {point['pg']:.3f} V at VIN {self.vin} V")
        if point["iba"] < 0.4:
            problems.append(f"bias node {point['iba']:.3f} V: bias not running")
        if point["mirror_vsd"] <= point["mirror_vdsat"]:
            problems.append(f"amplifier mirror in triode (VSD {point['mirror_vsd']:.3f} V, "
                            f"VDSAT {point['mirror_vdsat']:.3f} V)")
        if problems:
            raise TrimError(f"operating point out of range {where}: " + ", ".join(problems))


def run(folder, header, netlist, row_vin, row_temp):
    deck = os.path.join(folder, "trim.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(header=header, netlist=netlist, trim_vin=TRIM_VIN,
                                 trim_sources=trim_sources(), load=LOAD))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    session = Session(deck, folder)
    try:
        die = Die(session)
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
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        row_vin = float(os.environ["SIGNOFF_VDD"])
        row_temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as err:
        print(f"trim: sign-off environment incomplete: {err}")
        return 2
    try:
        run(folder, header, netlist, row_vin, row_temp)
    except (SpiceError, TrimError, OSError) as err:
        print(f"trim: {err}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
