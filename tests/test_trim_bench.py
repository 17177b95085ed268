import pytest

from conftest import CASES
from trim_bench import Die, TrimError, injections, read_spice, switch_nets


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

    def command(self, line):
        words = line.split()
        if words[0] == "alter" and words[1].startswith("vt"):
            self.levels[int(words[1][2:])] = float(words[2].split("=")[1])
        elif words[0] == "alter" and words[1].startswith("isw"):
            self.injected = int(words[1][3:]) if words[2] == "acmag=1" else None
        return []

    def value(self, expression):
        bit = self.injected
        upper = f"xcore.xdiv.seg{1 << bit}"
        lower = f"xcore.xdiv.seg{1 << (bit - 1)}" if bit else "0"
        expected = f"real(v({lower}) - v({upper}))" if bit else f"real(-v({upper}))"
        assert expression == expected
        conductance = 1.0 / self.segment[bit]
        if self.levels[bit] > 0.0:
            conductance += 1.0 / self.closed[bit]
        return 1.0 / conductance


def test_switch_resistance_known_answer():
    closed = {0: 3.8, 1: 7.7, 2: 15.3, 3: 30.6, 4: 61.3}
    segment = {bit: 380.0 * (1 << bit) for bit in range(5)}
    nets = switch_nets(read_spice(CASES / "core_schematic.spice"))
    ohms = Die(FakeSpice(closed, segment), nets).switch_resistance(31)
    assert ohms == pytest.approx(closed, rel=1e-9, abs=0)
    ohms = Die(FakeSpice(closed, segment), nets).switch_resistance(0b10010)
    assert sorted(ohms) == [1, 4]


def test_switch_that_changes_nothing_fails():
    nets = switch_nets(read_spice(CASES / "core_schematic.spice"))
    spice = FakeSpice({bit: float("inf") for bit in range(5)}, {bit: 380.0 for bit in range(5)})
    with pytest.raises(TrimError, match="closed against"):
        Die(spice, nets).switch_resistance(31)


def test_guard_needs_balance():
    die = Die(FakeSpice({}, {}), {})
    point = {"vout": 2.5, "pg": 2.0, "iba": 1.0, "balance": 0.004}
    die.guard(point, "here")
    with pytest.raises(TrimError, match="out of balance"):
        die.guard(dict(point, balance=0.012), "here")
    with pytest.raises(TrimError, match="VOUT"):
        die.guard(dict(point, vout=2.3), "here")
