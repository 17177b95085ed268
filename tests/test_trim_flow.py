from pathlib import Path

import pytest

from trim_flow import FlowError, combine, main, parse_drc_report, parse_route_log, parse_timing

CASES = Path(__file__).resolve().parent / "cases"


def timing(name, corner="slow"):
    return parse_timing((CASES / name).read_text(), corner)


def test_timing_report():
    figures = timing("trim_flow_slow.log")
    assert figures["setup_slack_ns"] == pytest.approx(41.6562)
    assert figures["hold_slack_ns"] == pytest.approx(0.4184)
    assert figures["setup_tns_ns"] == 0.0
    assert figures["max_slew"] == figures["max_capacitance"] == figures["max_fanout"] == 0
    assert figures["area_um2"] == pytest.approx(21961.1)


def test_worst_of_the_corners_in_either_order():
    slow, fast = timing("trim_flow_slow.log"), timing("trim_flow_fast.log", "fast")
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        figures = combine(corners, 0, 0)
        assert figures["setup_slack_ns"] == pytest.approx(41.6562)
        assert figures["hold_slack_ns"] == pytest.approx(0.0922)
        assert figures["violations"] == 0
        assert figures["area_um2"] == pytest.approx(21961.1)

    # the worst setup from the fast corner and the worst hold from the slow one
    swapped_slow = dict(slow, setup_slack_ns=77.6007, hold_slack_ns=0.0922)
    swapped_fast = dict(fast, setup_slack_ns=41.6562, hold_slack_ns=0.4184)
    for corners in ({"slow": swapped_slow, "fast": swapped_fast}, {"fast": swapped_fast, "slow": swapped_slow}):
        figures = combine(corners, 0, 0)
        assert figures["setup_slack_ns"] == pytest.approx(41.6562)
        assert figures["hold_slack_ns"] == pytest.approx(0.0922)


def test_violations_add_up():
    # 3 DRC errors, 1 antenna net, slew 3 at fast (worse than 2 at slow) and capacitance 1 at slow
    slow, fast = timing("trim_flow_slow_drv.log"), timing("trim_flow_fast_drv.log", "fast")
    assert combine({"slow": slow, "fast": fast}, 3, 1)["violations"] == 8
    assert combine({"fast": fast, "slow": slow}, 3, 1)["violations"] == 8
    assert combine({"slow": slow, "fast": fast}, 0, 0)["violations"] == 4


@pytest.mark.parametrize("name", ["trim_flow_garbled.log", "trim_flow_missing.log", "trim_flow_twice.log",
                                  "trim_flow_fraction.log", "trim_flow_nan.log"])
def test_bad_timing_report_fails(name):
    with pytest.raises(FlowError):
        timing(name)


def test_corners_must_agree_on_area():
    with pytest.raises(FlowError):
        combine({"slow": timing("trim_flow_slow.log"), "fast": timing("trim_flow_fast_area.log", "fast")}, 0, 0)
    with pytest.raises(FlowError):
        combine({}, 0, 0)


def test_route_log_takes_the_last_counts():
    assert parse_route_log((CASES / "trim_flow_route.log").read_text()) == (0, 0)
    assert parse_route_log((CASES / "trim_flow_route_dirty.log").read_text()) == (3, 1)


@pytest.mark.parametrize("name", ["trim_flow_route_cut.log", "trim_flow_route_nodrc.log"])
def test_route_log_without_counts_fails(name):
    with pytest.raises(FlowError):
        parse_route_log((CASES / name).read_text())


def test_drc_report():
    assert parse_drc_report("") == 0
    assert parse_drc_report((CASES / "trim_flow_drc.rpt").read_text()) == 3


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        parse_drc_report((CASES / "trim_flow_drc_garbled.rpt").read_text())


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert main(["--folder", str(tmp_path / "run")]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err
