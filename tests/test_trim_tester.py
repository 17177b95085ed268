import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from trim_spread import SpreadError, die_problems, parse_log, residual_mv, simulate

WORK = ROOT / "build" / "tester"
SWAPPED = CASES / "trim_tester_swapped_die.sv"
SIGN_PATCH = ROOT / "tests" / "faults" / "solver_sign.patch"

# Nearest code and its residual from the divider equation with the tt parameters, at 3.3 V and 1 mA.
# Every code here is at least 1.8 mV nearer the target than the next best, well clear of the meter's noise.
KNOWN = [
    # offset_uv, code, residual_mv
    (-30000, 27, -3.24),
    (0, 16, 0.15),
    (15000, 10, -1.02),
    (33000, 3, 0.20),
    (-36000, 30, 3.50),
]
OFFSETS = [offset for offset, _, _ in KNOWN]


def caught(die, code):
    return die.result[2] == 0 or die.result[0] != code


@pytest.fixture(scope="module")
def known_run():
    folder = WORK / "known"
    return folder, parse_log(simulate("tt", OFFSETS, folder))


@pytest.mark.parametrize("index", range(len(KNOWN)))
def test_known_code(known_run, index):
    _, dies = known_run
    offset, code, residual = KNOWN[index]
    die = dies[index]
    assert die.offset_uv == offset
    assert die.result[0] == code
    assert die.result[2] == 1
    assert residual_mv(die) == pytest.approx(residual, abs=0.2)
    assert die_problems(die) == []


def test_swapped_segments_caught():
    dies = parse_log(simulate("tt", OFFSETS, WORK / "swapped", top="model_die_swapped", extra_sources=[SWAPPED]))
    assert len(dies) == len(KNOWN)
    for die, (_, code, _) in zip(dies, KNOWN):
        assert caught(die, code), f"die at {die.offset_uv} uV trimmed to code {die.result[0]} and passed"


def test_solver_sign_error_caught(tmp_path):
    assert SIGN_PATCH.is_file(), f"{SIGN_PATCH} is missing, so the sign-error fault cannot be tried"
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    applied = subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(SIGN_PATCH)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert (tmp_path / "rtl" / "trim_solver.sv").read_text() != (ROOT / "rtl" / "trim_solver.sv").read_text()

    dies = parse_log(simulate("tt", OFFSETS, WORK / "solver_sign", rtl=tmp_path / "rtl" / "trim_solver.sv"))
    assert len(dies) == len(KNOWN)
    for die, (_, code, _) in zip(dies, KNOWN):
        if code != 16:
            assert caught(die, code), f"die at {die.offset_uv} uV trimmed to code {die.result[0]} and passed"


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
        parse_log(text[:text.rindex("trim result")] + "harness dies=5\n")
