import cmath
import math

import pytest

from loopgain import DataError, loop_gain, margins, read_probe


def two_pole(freq, dc=909.09, p1=1e3, p2=1e6, sign=1.0):
    return [sign * dc / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in freq]


def log_sweep(low, high, per_decade=50):
    count = int(round(per_decade * math.log10(high / low)))
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def exact_crossing(dc, p1, p2):
    low, high = p1, 1e9
    for _ in range(200):
        mid = math.sqrt(low * high)
        if abs(dc / ((1 + 1j * mid / p1) * (1 + 1j * mid / p2))) > 1:
            low = mid
        else:
            high = mid
    value = dc / ((1 + 1j * low / p1) * (1 + 1j * low / p2))
    return low, 180 + math.degrees(cmath.phase(value))


def test_two_pole_known_answer():
    freq = log_sweep(10, 1e8)
    pm, ugf, gm = margins(freq, two_pole(freq))
    ugf_exact, pm_exact = exact_crossing(909.09, 1e3, 1e6)
    assert pm == pytest.approx(pm_exact, abs=0.2)
    assert ugf == pytest.approx(ugf_exact, rel=0.01)
    assert gm is None


def test_three_pole_gain_margin():
    freq = log_sweep(10, 1e9)
    gain = [g / (1 + 1j * f / 2e6) for g, f in zip(two_pole(freq, dc=2000.0), freq)]
    pm, ugf, gm = margins(freq, gain)
    assert pm < 30.0
    assert gm is not None and 0.0 < gm < 20.0


def test_margin_falls_as_second_pole_nears():
    freq = log_sweep(10, 1e8)
    wide, _, _ = margins(freq, two_pole(freq, p2=5e6))
    narrow, _, _ = margins(freq, two_pole(freq, p2=0.5e6))
    assert wide > narrow + 20.0
    reverse, _, _ = margins(freq, two_pole(freq, p2=0.5e6))
    assert reverse == narrow


def test_positive_feedback_fails():
    freq = log_sweep(10, 1e8)
    with pytest.raises(DataError, match="not negative"):
        margins(freq, two_pole(freq, sign=-1.0))


def test_no_crossover_fails():
    freq = log_sweep(10, 1e4)
    with pytest.raises(DataError, match="never falls"):
        margins(freq, two_pole(freq))


def test_nan_fails():
    freq = log_sweep(10, 1e8)
    gain = two_pole(freq)
    gain[40] = complex(math.nan, 0)
    with pytest.raises(DataError):
        margins(freq, gain)


def test_tian_formula_reduces_to_voltage_gain_for_ideal_input():
    assert loop_gain(complex(100, 0), complex(1e12, 0)) == pytest.approx(100, rel=1e-6)


def test_tian_probe_in_ngspice(spice):
    folder, _ = spice("tian_two_pole")
    freq, gain = read_probe(folder / "loop.dat")
    pm, ugf, _ = margins(freq, gain)
    ugf_exact, pm_exact = exact_crossing(1000 * 10 / 11, 1e3, 1e6)
    assert pm == pytest.approx(pm_exact, abs=0.3)
    assert ugf == pytest.approx(ugf_exact, rel=0.01)


def test_garbled_probe_file_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(" 1.0e1 1.0 0.0 1.0e1 2.0\n")
    with pytest.raises(DataError):
        read_probe(path)
    path.write_text(" 1.0e1 1.0 0.0 1.0e1 2.0 x\n")
    with pytest.raises(DataError):
        read_probe(path)
    with pytest.raises(DataError):
        read_probe(tmp_path / "missing.dat")
