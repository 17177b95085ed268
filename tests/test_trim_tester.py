import csv
import re
import subprocess
import tomllib

import pytest

from conftest import CASES, FAULTS, ROOT, patched_copy
from trim_spread import SpreadError, die_problems, parse_log, residual_mv, simulate

WORK = ROOT / "build" / "tester"
TESTER = ROOT / "tester" / "trim_tester.sv"
CONFIG = ROOT / "signoff" / "armor_rail.toml"
DIES = CASES / "trim_tester_dies.csv"
FAR_CODE = 2


def read_dies(path):
    """(offset_uv, code, residual_mv, verdict) rows of a dies file; lines starting with # are notes."""
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    assert rows and rows[0] == ["offset_uv", "code", "residual_mv", "verdict"], f"{path} has no header"
    return [(int(offset), int(code), float(residual), verdict) for offset, code, residual, verdict in rows[1:]]


KNOWN = read_dies(DIES)
OFFSETS = [offset for offset, _, _, _ in KNOWN]
PASSING = [die for die in KNOWN if die[3] == "pass"]


def caught(die, code):
    return die.result[2] == 0 or die.result[0] != code


@pytest.fixture(scope="module")
def known_run():
    folder = WORK / "known"
    return folder, parse_log(simulate("tt", OFFSETS, folder))


# KNOWN ANSWERS
@pytest.mark.parametrize("index", range(len(KNOWN)))
def test_known_code(known_run, index):
    _, dies = known_run
    offset, code, residual, verdict = KNOWN[index]
    die = dies[index]
    assert die.offset_uv == offset
    assert die.result[0] == code
    assert residual_mv(die) == pytest.approx(residual, abs=0.2)
    if verdict == "pass":
        assert die.result[2] == 1
        assert die.reject is None
        assert die_problems(die) == []
    else:
        assert die.result[2] == 0
        assert die.reject == (code, verdict)
        assert "beyond the trim range" in die_problems(die)[0]


def test_dies_cover_both_ends_and_a_far_code():
    assert {(code, verdict) for _, code, _, verdict in KNOWN} >= {(0, "beyond_range"), (31, "beyond_range"),
                                                                   (FAR_CODE, "pass")}


def test_far_code_read_settled(known_run):
    _, dies = known_run
    [die] = [die for die, known in zip(dies, KNOWN) if known[1] == FAR_CODE]
    assert die.readings["high"][0] == 24
    assert die.readings["solved"] == (FAR_CODE, die.result[1])
    assert die.readings["verify"] == (FAR_CODE, die.result[1])


# PLANTED FAULTS
def test_crossed_pins_caught(tmp_path):
    harness = patched_copy(FAULTS / "model_die_crossed_pins.patch", tmp_path, "tester/model_die.sv")
    dies = parse_log(simulate("tt", [offset for offset, _, _, _ in PASSING], WORK / "crossed", harness=harness))
    assert len(dies) == len(PASSING)
    for die, (_, code, _, _) in zip(dies, PASSING):
        assert caught(die, code), f"die at {die.offset_uv} uV trimmed to code {die.result[0]} and passed"


def test_solver_sign_error_caught(tmp_path):
    rtl = patched_copy(FAULTS / "solver_sign.patch", tmp_path, "rtl/trim_solver.sv")
    dies = parse_log(simulate("tt", [offset for offset, _, _, _ in PASSING], WORK / "solver_sign", rtl=rtl))
    assert len(dies) == len(PASSING)
    for die, (_, code, _, _) in zip(dies, PASSING):
        if code != 16:
            assert caught(die, code), f"die at {die.offset_uv} uV trimmed to code {die.result[0]} and passed"


def test_fault_that_does_not_apply_fails(tmp_path):
    with pytest.raises(AssertionError):
        patched_copy(FAULTS / "model_die_crossed_pins.patch", tmp_path, "tester/trim_tester.sv")


# BAD INPUT
def run_image(known_run, offsets_path):
    folder, _ = known_run
    return subprocess.run(["vvp", "-n", str(folder / "model_die.vvp"), f"+offsets={offsets_path}"],
                          capture_output=True, text=True)


@pytest.mark.parametrize("name, fault", [
    ("trim_tester_offsets_garbled.txt", "garbled_offset"),
    ("trim_tester_offsets_empty.txt", "no_offsets"),
    ("trim_tester_offsets_missing.txt", "no_offsets_file"),
])
def test_bad_offsets_fail(known_run, name, fault):
    done = run_image(known_run, CASES / name)
    assert done.returncode != 0
    assert f"fault={fault}" in done.stdout + done.stderr


def test_missing_corner_fails():
    with pytest.raises(SpreadError, match="missing"):
        simulate("nocorner", OFFSETS, WORK / "nocorner")


def test_truncated_log_fails(known_run):
    folder, _ = known_run
    text = (folder / "run.log").read_text()
    with pytest.raises(SpreadError, match="no result"):
        parse_log(text[:text.rindex("trim result")] + f"harness dies={len(KNOWN)}\n")


# DRIFT BOUNDS AGAINST THE TRIM_DRIFT ROW
def window_drift(path):
    """(DRIFT_DOWN, DRIFT_UP) of the tester's verify window, in counts of 100 uV."""
    text = path.read_text()
    counts = []
    for name in ("DRIFT_DOWN", "DRIFT_UP"):
        found = re.findall(rf"^\s*localparam\s+int\s+{name}\s*=\s*([^;]*);", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{path} sets {name} {len(found)} times")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise ValueError(f"{path} sets {name} to {found[0].strip()!r}, not a count")
        counts.append(int(found[0]))
    return tuple(counts)


def drift_row(path):
    """(min, max) in mV of the trim_drift row."""
    with open(path, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == "trim_drift"]
    if len(rows) != 1:
        raise ValueError(f"{path} holds {len(rows)} trim_drift rows")
    row = rows[0]
    if row.get("figure") != "trim.drift_mv" or row.get("unit") != "mV":
        raise ValueError(f"trim_drift reads {row.get('figure')} in {row.get('unit')}, not trim.drift_mv in mV")
    if not all(isinstance(row.get(key), (int, float)) for key in ("min", "max")):
        raise ValueError("trim_drift needs a number for both min and max")
    return row["min"], row["max"]


def drift_problems(counts, bounds):
    """Where the tester's drift bounds and the row's limits differ; empty when they agree."""
    down, up = counts
    low, high = bounds
    problems = []
    if round(-low * 10, 6) != down:
        problems.append(f"DRIFT_DOWN is {down / 10} mV, the row's min {low} mV")
    if round(high * 10, 6) != up:
        problems.append(f"DRIFT_UP is {up / 10} mV, the row's max {high} mV")
    return problems


def test_drift_bounds_are_the_trim_drift_row():
    assert drift_problems(window_drift(TESTER), drift_row(CONFIG)) == []


def test_drift_mismatch_caught():
    assert drift_problems((31, 67), (-3.1, 6.7)) == []
    assert len(drift_problems((31, 67), (-3.1, 6.8))) == 1
    assert len(drift_problems((31, 68), (-3.1, 6.7))) == 1
    assert len(drift_problems((31, 67), (3.1, 6.7))) == 1
    assert len(drift_problems((67, 31), (-3.1, 6.7))) == 2


@pytest.mark.parametrize("name, message", [
    ("trim_tester_no_drift_up.sv", "DRIFT_UP 0 times"),
    ("trim_tester_drift_twice.sv", "DRIFT_DOWN 2 times"),
    ("trim_tester_drift_garbled.sv", "not a count"),
])
def test_garbled_tester_fails(name, message):
    with pytest.raises(ValueError, match=message):
        window_drift(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("trim_drift_missing.toml", "0 trim_drift rows"),
    ("trim_drift_no_max.toml", "both min and max"),
    ("trim_drift_figure.toml", "not trim.drift_mv"),
])
def test_garbled_row_fails(name, message):
    with pytest.raises(ValueError, match=message):
        drift_row(CASES / name)


def test_missing_tester_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        window_drift(tmp_path / "trim_tester.sv")
