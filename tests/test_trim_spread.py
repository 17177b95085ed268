import csv

import pytest

import trim_spread
from conftest import CASES
from trim_spread import SpreadError, die_problems, draw_offsets, parse_log, residual_mv, summarise


def read(name):
    return (CASES / name).read_text()


# PARSING
def test_run_log_known_answer():
    dies = parse_log(read("trim_spread_run.log"))
    assert [die.offset_uv for die in dies] == [0, -20000, 15000]
    assert [die.solve[0] for die in dies] == [16, 24, 10]
    assert [die.readings["low"] for die in dies] == [(8, 24379), (8, 23770), (8, 24835)]
    assert [residual_mv(die) for die in dies] == pytest.approx([0.2, 3.2, -1.0])
    assert all(die_problems(die) == [] for die in dies)


@pytest.mark.parametrize("name, message", [
    ("trim_spread_garbled.log", "not understood"),
    ("trim_spread_no_trailer.log", "no 'harness dies=N'"),
    ("trim_spread_no_result.log", "die 2 has no result"),
    ("trim_spread_count.log", "counted 4 dies"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(SpreadError, match=message):
        parse_log(read(name))


def test_bad_dies_flagged():
    dies = parse_log(read("trim_spread_bad_dies.log"))
    first, second, third = (die_problems(die) for die in dies)
    assert first == ["die 1: the RTL solved code 15, trim_solve.py gives 16"]
    assert second == []
    assert len(third) == 1 and "die 3 (offset 15000 uV) failed its trim" in third[0]


def test_rejects_flagged_with_their_reason():
    dies = parse_log(read("trim_spread_rejects.log"))
    assert [die.reject for die in dies] == [(0, "beyond_range"), (15, "window"), (16, "window")]
    first, second, third = (die_problems(die) for die in dies)
    assert first == ["die 1 (offset 45075 uV) failed its trim (beyond the trim range): code 0, VOUT 2.5140 V"]
    assert second == ["die 2 (offset 2000 uV) failed its trim (outside the verify window): code 15, VOUT 2.5140 V"]
    assert third == ["die 3 passed although the task rejected code 16"]


def test_missing_reading_flagged():
    text = read("trim_spread_run.log").replace("trim high code=24 vout=25674",
                                               "trim high code=24 fault=no_reading cycles=100000")
    problems = die_problems(parse_log(text)[0])
    assert problems == ["die 1: no reading at the high code"]


# STATISTICS
def test_summary_known_answer():
    mean, sigma, worst = summarise([0.2, 3.2, -1.0])
    assert mean == pytest.approx(0.8)
    assert sigma == pytest.approx(2.1633, abs=1e-4)
    assert worst == pytest.approx(3.2)


@pytest.mark.parametrize("values, worst", [
    ([1.0, -3.0, 2.0], -3.0),
    ([2.0, -3.0, 1.0], -3.0),
    ([3.0, -2.0], 3.0),
    ([-2.0, 3.0], 3.0),
])
def test_worst_keeps_sign_in_either_order(values, worst):
    assert summarise(values)[2] == worst


def test_one_residual_fails():
    with pytest.raises(SpreadError):
        summarise([1.0])


def test_offset_draws():
    offsets = draw_offsets()
    assert offsets == draw_offsets()
    assert len(offsets) == 500
    sigma_mv = summarise(offsets)[1] * 1e-3
    assert sigma_mv == pytest.approx(0.110 / 3 / 3.125 * 1e3, rel=0.1)
    assert max(abs(offset) for offset in offsets) < 40000


# WHOLE RUN
def test_missing_params_writes_no_summary(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trim_spread, "PARAMS", tmp_path / "params")
    out = tmp_path / "spread"
    assert trim_spread.main(["--out", str(out), "--draws", "3", "--jobs", "1"]) == 1
    assert not (out / "summary.csv").exists()
    errors = capsys.readouterr().err.splitlines()
    assert [line.split(":")[1].strip() for line in errors if ": missing " in line] == ["tt", "slow", "fast"]


def test_short_run_writes_summary(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_spread, "CORNERS", ("tt",))
    out = tmp_path / "spread"
    assert trim_spread.main(["--out", str(out), "--draws", "3", "--jobs", "1"]) == 0
    rows = list(csv.reader(open(out / "summary.csv")))
    assert rows[0] == ["corner", "draws", "mean_mv", "sigma_mv", "worst_mv"]
    assert rows[1][:2] == ["tt", "3"]
    assert abs(float(rows[1][4])) < 5.0
