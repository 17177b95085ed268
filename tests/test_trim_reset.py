from pathlib import Path

import pytest

from trim_reset import ResetTestError, main, parse_log, simulate

CASES = Path(__file__).resolve().parent / "cases"


def test_clean_log_counts_nothing():
    assert parse_log((CASES / "trim_reset_clean.log").read_text()) == 0


def test_unknowns_sum_over_phases():
    assert parse_log((CASES / "trim_reset_unknowns.log").read_text()) == 42


@pytest.mark.parametrize("name", [
    "trim_reset_no_end.log",
    "trim_reset_missing_phase.log",
    "trim_reset_short_phase.log",
    "trim_reset_no_solve.log",
    "trim_reset_twice.log",
    "trim_reset_garbled.log",
])
def test_incomplete_or_garbled_log_fails(name):
    with pytest.raises(ResetTestError):
        parse_log((CASES / name).read_text())


def test_solver_resets_every_output(tmp_path):
    assert parse_log(simulate(folder=tmp_path)) == 0


def test_output_without_reset_is_counted(tmp_path):
    # 5 code bits unknown from power-up until the first solve ends, 10 cycles into the solve phase
    assert parse_log(simulate(rtl=CASES / "trim_reset_code_unreset.sv", folder=tmp_path)) == 5 * (16 + 200 + 16 + 10)


def test_missing_rtl_fails(tmp_path, capsys):
    assert main(["--rtl", str(CASES / "trim_reset_absent.sv"), "--folder", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
