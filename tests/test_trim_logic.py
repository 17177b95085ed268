from pathlib import Path

import pytest

from trim_logic import PLAN, RTL, LogicBenchError, main, parse_log

CASES = Path(__file__).resolve().parent / "cases"


def test_plan_has_every_die_once():
    assert len(PLAN) == 20 == len(set(PLAN))


def test_passing_log():
    assert parse_log((CASES / "trim_logic_pass.log").read_text()) == 0


def test_failed_checks_are_counted():
    assert parse_log((CASES / "trim_logic_fail.log").read_text()) == 2


@pytest.mark.parametrize("name", [
    "trim_logic_missing.log",
    "trim_logic_no_end.log",
    "trim_logic_garbled.log",
    "trim_logic_miscount.log",
    "trim_logic_twice.log",
])
def test_incomplete_or_garbled_log_fails(name):
    with pytest.raises(LogicBenchError):
        parse_log((CASES / name).read_text())


def test_bench_passes_on_the_solver(tmp_path, capsys):
    assert main(["--folder", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert output.splitlines()[-1] == "failures = 0"
    assert output.count("trim_logic: check") == len(PLAN)


def test_bench_catches_a_reversed_offset(tmp_path, capsys):
    # target - v_mid turned round mirrors every solve about code 16
    text = RTL.read_text()
    wrong = text.replace("assign offset        = {1'b0, target_q} - {1'b0, mid_q};",
                         "assign offset        = {1'b0, mid_q} - {1'b0, target_q};")
    assert wrong != text
    rtl = tmp_path / "trim_solver.sv"
    rtl.write_text(wrong)
    assert main(["--folder", str(tmp_path / "run"), "--rtl", str(rtl)]) == 0
    failures = int(capsys.readouterr().out.splitlines()[-1].split("=")[1])
    assert failures >= 8


def test_missing_rtl_fails(tmp_path, capsys):
    assert main(["--folder", str(tmp_path), "--rtl", str(CASES / "trim_logic_absent.sv")]) == 1
    assert "missing" in capsys.readouterr().err
