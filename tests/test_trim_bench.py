import pytest

from conftest import CASES
from trim_bench import Die, TrimError, drift_mv, hint_lines, injections, node_voltages, read_spice, switch_nets


def test_schematic_nets():
    nets = switch_nets(read_spice(CASES / "core_schematic.spice"))
    assert nets[4] == ("xcore.xdiv.seg16", "xcore.xdiv.seg8")
    assert nets[1] == ("xcore.xdiv.seg2", "xcore.xdiv.seg1")
    assert nets[0] == ("xcore.xdiv.seg1", "0")


def test_extracted_nets_through_include():
    nets = switch_nets(read_spice(CASES / "cells_extracted.spice"))
    assert nets[4] == ("xcore.xdiv_seg16", "xcore.xdiv_seg8")
    assert nets[0] == ("xcore.xdiv_seg1", "0")
    assert "Isw3 xcore.xdiv_seg8 xcore.xdiv_seg4 dc 0 ac 0" in injections(nets).splitlines()


def test_missing_divider_or_core_fails(tmp_path):
    with pytest.raises(TrimError, match="neither"):
        switch_nets(read_spice(CASES / "core_divider_missing.spice"))
    with pytest.raises(TrimError, match="no ar_core"):
        switch_nets(read_spice(CASES / "noise_switch.sp"))
    with pytest.raises(TrimError, match="cannot read"):
        read_spice(tmp_path / "missing.spice")


class FakeSpice:
    """Answers the die's probes from fixed switch and segment resistances at the code last applied."""

    def __init__(self, closed, segment):
        self.closed = closed
        self.segment = segment
        self.levels = [0.0] * 5
        self.injected = None
        self.commands = []

    def command(self, line):
        self.commands.append(line)
        words = line.split()
        if words[0] == "alter" and words[1].startswith("vt"):
            self.levels[int(words[1][2:])] = float(words[2].split("=")[1])
        elif words[0] == "alter" and words[1].startswith("isw"):
            self.injected = int(words[1][3:]) if words[2] == "acmag=1" else None
        elif words[0] == "print" and words[1] == "all":
            return ["vout = 2.500000e+00", "pg = 2.190000e+00", "xcore.xdiv.seg1 = 1.0e-02",
                    "vin#branch = -1.2e-03", "m.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5#body = 1e-09"]
        return []

    def value(self, expression):
        if not expression.startswith("real("):
            return {"v(vout)": 2.5, "v(pg)": 2.19, "v(xcore.iba)": 1.0, "v(fb) - v(vref)": 0.0}[expression]
        bit = self.injected
        upper = f"xcore.xdiv.seg{1 << bit}"
        lower = f"xcore.xdiv.seg{1 << (bit - 1)}" if bit else "0"
        expected = f"real(v({lower}) - v({upper}))" if bit else f"real(-v({upper}))"
        assert expression == expected
        conductance = 1.0 / self.segment[bit]
        if self.levels[bit] > 0.0:
            conductance += 1.0 / self.closed[bit]
        return 1.0 / conductance


HINTS = {"vout": 2.5, "pg": 2.19, "xcore.xdiv.seg1": 0.01}


def test_switch_resistance_known_answer():
    closed = {0: 3.8, 1: 7.7, 2: 15.3, 3: 30.6, 4: 61.3}
    segment = {bit: 380.0 * (1 << bit) for bit in range(5)}
    nets = switch_nets(read_spice(CASES / "core_schematic.spice"))
    ohms = Die(FakeSpice(closed, segment), nets, HINTS).switch_resistance(31)
    assert ohms == pytest.approx(closed, rel=1e-9, abs=0)
    ohms = Die(FakeSpice(closed, segment), nets, HINTS).switch_resistance(0b10010)
    assert sorted(ohms) == [1, 4]


def test_switch_that_changes_nothing_fails():
    nets = switch_nets(read_spice(CASES / "core_schematic.spice"))
    spice = FakeSpice({bit: float("inf") for bit in range(5)}, {bit: 380.0 for bit in range(5)})
    with pytest.raises(TrimError, match="closed against"):
        Die(spice, nets, HINTS).switch_resistance(31)


def test_guard_needs_balance():
    die = Die(FakeSpice({}, {}), {}, HINTS)
    point = {"vout": 2.5, "pg": 2.0, "iba": 1.0, "balance": 0.004}
    die.guard(point, "here")
    with pytest.raises(TrimError, match="out of balance"):
        die.guard(dict(point, balance=0.012), "here")
    with pytest.raises(TrimError, match="VOUT"):
        die.guard(dict(point, vout=2.3), "here")


def test_drift_known_answer():
    assert drift_mv(2.5055, 2.5) == pytest.approx(5.5, abs=1e-9)
    assert drift_mv(2.5, 2.5055) == pytest.approx(-5.5, abs=1e-9)
    assert drift_mv(2.49, 2.4911) == pytest.approx(-1.1, abs=1e-9)


def test_hints_exclude_branches_and_device_nodes():
    values = node_voltages(FakeSpice({}, {}))
    assert values == {"vout": 2.5, "pg": 2.19, "xcore.xdiv.seg1": 0.01}
    assert hint_lines(sorted(values)).splitlines() == [
        ".param hint0=0", ".param hint1=0", ".param hint2=0",
        ".nodeset v(pg)={hint0}", ".nodeset v(vout)={hint1}", ".nodeset v(xcore.xdiv.seg1)={hint2}"]


def test_missing_node_voltages_fail():
    spice = FakeSpice({}, {})
    spice.command = lambda line: ["pg = 2.19"]
    with pytest.raises(TrimError, match="no node voltages"):
        node_voltages(spice)


class FallbackSpice(FakeSpice):
    """Falls back to ngspice's transient op whenever the temperature moves more than limit from the last solution."""

    def __init__(self, limit):
        super().__init__({}, {})
        self.limit = limit
        self.temp = 27.0
        self.solved = [27.0]

    def command(self, line):
        if line.startswith("option temp="):
            self.temp = float(line.split("=")[1])
        if line == "op":
            self.commands.append(line)
            if abs(self.temp - self.solved[-1]) > self.limit:
                return ["Note: Transient op started", "Note: Transient op finished successfully"]
            self.solved.append(self.temp)
            return []
        return super().command(line)


def test_transient_fallback_is_no_solution():
    die = Die(FallbackSpice(limit=100.0), {}, HINTS)
    die.temp = 140.0
    with pytest.raises(TrimError, match="no DC solution at code 16"):
        die.measure(16)


def test_supply_walks_and_halves_its_steps():
    spice = FallbackSpice(limit=12.0)
    die = Die(spice, {}, HINTS)
    die.set_supply(2.75, -40.0)
    assert spice.solved[-1] == pytest.approx(-40.0)
    assert max(abs(b - a) for a, b in zip(spice.solved, spice.solved[1:])) <= 12.0
    assert die.vin == pytest.approx(2.75) and die.temp == pytest.approx(-40.0)
    assert "alter vin dc=2.750000" in spice.commands
    with pytest.raises(TrimError, match="no DC solution at"):
        Die(FallbackSpice(limit=0.5), {}, HINTS).set_supply(3.3, 125.0)
