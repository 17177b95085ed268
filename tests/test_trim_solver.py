import math
import random
from fractions import Fraction
from pathlib import Path

import pytest

from conftest import FAULTS, patched_copy
from trim_solver_sim import (Result, SolverSimError, main, mismatches, parse_results, read_rows, reference,
                             simulate)

CASES = Path(__file__).resolve().parent / "cases"


def exact_code(row):
    """The solved code as an exact fraction, from the integer form of the ratio solve; None where it can't solve."""
    low, mid, high, target = row

    def reach(value):
        return 25 * value - 8 * mid

    if min(row) <= 0 or not low < mid < high or reach(low) <= 0 or reach(target) <= 0:
        return None
    numerator = (target - mid) * reach(low) * reach(high)
    denominator = 17 * mid * reach(target) * (high - low)
    return 16 + Fraction(16 * numerator, denominator)


def exact_outcome(row):
    """(code, neighbour or None), or None for an error, from the exact code."""
    exact = exact_code(row)
    if exact is None:
        return None
    code = min(31, max(0, math.floor(exact + Fraction(1, 2))))
    other = code + 1 if exact >= code else code - 1
    return code, other if 0 <= other < 32 else None


def outcome(result):
    if result.error:
        return None
    return result.code, result.neighbour if result.neighbour_valid else None


def realistic_rows(count, seed):
    """VOUT at codes 8, 16 and 24 of dies within 200 mV of the target, steps of 4 to 12 mV a code."""
    generator = random.Random(seed)
    rows = []
    for _ in range(count):
        mid = generator.randint(23000, 27000)
        rows.append((mid - generator.randint(320, 960), mid, mid + generator.randint(320, 960), 25000))
    return rows


# RTL AGAINST THE PYTHON SOLVE
def test_edge_rows_match_reference():
    rows = read_rows(CASES / "trim_solver_edges.csv")
    assert mismatches(rows) == []

    outcomes = {outcome(reference(row)) for row in rows}
    for expected in (None, (0, None), (0, 1), (1, 0), (30, 31), (31, 30), (31, None), (16, 17)):
        assert expected in outcomes


def test_edge_rows_match_exact_code():
    rows = read_rows(CASES / "trim_solver_edges.csv")
    results = simulate(rows)
    assert [outcome(result) for result in results] == [exact_outcome(row) for row in rows]


def nearest(rows, edge, count):
    """Rows whose exact code lies just above, then just below, edge plus a whole number."""
    above, below = [], []
    for row in rows:
        exact = exact_code(row)
        if exact is None or row[1] == row[3]:
            continue
        part = exact - edge - math.floor(exact - edge)
        above.append((part, row))
        below.append((1 - part, row))
    above.sort()
    below.sort()
    return above[:count] + below[:count]


@pytest.mark.parametrize("edge", [Fraction(1, 2), Fraction(0)], ids=["half_code", "whole_code"])
def test_near_ties_match_reference(edge):
    found = nearest(realistic_rows(20000, seed=5), edge, 8)
    assert max(distance for distance, _ in found) < Fraction(1, 1000)
    rows = [row for _, row in found]
    assert mismatches(rows) == []
    assert [outcome(result) for result in simulate(rows)] == [exact_outcome(row) for row in rows]


def test_random_rows_match_reference():
    rows = realistic_rows(300, seed=11)
    generator = random.Random(12)
    rows += [tuple(generator.randrange(65536) for _ in range(4)) for _ in range(100)]
    assert mismatches(rows) == []
    assert [outcome(result) for result in simulate(rows)] == [exact_outcome(row) for row in rows]


@pytest.mark.parametrize("row, expected", [
    ((24377, 25000, 25672, 25000), (16, 17)),   # N = 0: exactly 16, so the neighbour lies upward
    ((25450, 26100, 26802, 25000), (2, 3)),     # 110 mV high: exact 2.10
    ((25060, 25700, 26391, 25000), (7, 8)),     # 70 mV high: exact 7.22, where a linear solve gives 8
    ((23695, 24300, 24953, 25000), (25, 24)),   # 70 mV low: exact 24.55
    ((25915, 26577, 27292, 25000), (0, None)),  # past the bottom end
    ((22889, 23474, 24105, 25000), (31, None)),  # past the top end
    ((25100, 25000, 25640, 25000), None),       # VOUT falls from code 8 to 16
])
def test_known_answers(row, expected):
    [result] = simulate([row])
    assert outcome(result) == expected
    assert exact_outcome(row) == expected


# INPUT AND RESULT FILES
def test_rows_file_with_notes_and_header():
    rows = read_rows(CASES / "trim_solver_edges.csv")
    assert rows[0] == (1, 2, 3, 65535)
    assert rows[-1] == (65535, 65535, 65535, 65535)
    assert len(rows) == 43


@pytest.mark.parametrize("name", ["trim_solver_garbled.csv", "trim_solver_short.csv", "trim_solver_wide.csv",
                                  "trim_solver_header_only.csv", "trim_solver_absent.csv"])
def test_bad_rows_file_fails(name):
    with pytest.raises(SolverSimError):
        read_rows(CASES / name)


def test_results_parse():
    text = (CASES / "trim_solver_results.txt").read_text()
    assert parse_results(text, 3) == [Result(16, 17, 1, 0), Result(31, 0, 0, 0), Result(0, 0, 0, 1)]


@pytest.mark.parametrize("name, count", [
    ("trim_solver_results.txt", 4),
    ("trim_solver_results.txt", 2),
    ("trim_solver_results_truncated.txt", 3),
    ("trim_solver_results_garbled.txt", 3),
    ("trim_solver_results_range.txt", 3),
])
def test_bad_results_fail(name, count):
    with pytest.raises(SolverSimError):
        parse_results((CASES / name).read_text(), count)


def test_simulation_without_rows_or_rtl_fails():
    with pytest.raises(SolverSimError):
        simulate([])
    with pytest.raises(SolverSimError):
        simulate([(24360, 25000, 25640, 25000)], rtl=CASES / "trim_solver_absent.sv")
    with pytest.raises(SolverSimError):
        simulate([(24360, 25000, 25640, 70000)])


def test_solver_that_never_finishes_fails(tmp_path):
    rtl = patched_copy(FAULTS / "solver_stuck.patch", tmp_path, "rtl/trim_solver.sv")
    with pytest.raises(SolverSimError, match="no done"):
        simulate([(24360, 25000, 25640, 25000)], rtl=rtl)


def test_command_line(tmp_path, capsys):
    out = tmp_path / "results.csv"
    assert main([str(CASES / "trim_solver_edges.csv"), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "code,neighbour,neighbour_valid,error"
    assert len(lines) == 44
    assert main([str(CASES / "trim_solver_garbled.csv")]) == 1
    assert "not an integer" in capsys.readouterr().err
