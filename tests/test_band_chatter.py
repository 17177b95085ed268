import shutil

import pytest

from band_chatter import DataError, band_chatter, largest_rise, main, read_window
from conftest import CASES


def measure(data, log="band_run.log"):
    lines = (CASES / log).read_text().splitlines()
    rise, _, _ = band_chatter(lines, CASES / data)
    return rise * 1e3


def run_main(tmp_path, monkeypatch, capsys, log, data=None):
    shutil.copy(CASES / log, tmp_path / "run.log")
    if data is not None:
        shutil.copy(CASES / data, tmp_path / "uvlo.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = main(["band_chatter.py"])
    return code, capsys.readouterr().out


# KNOWN ANSWERS

def test_window_from_the_deck_log():
    lines = (CASES / "band_run.log").read_text().splitlines()
    assert read_window(lines) == (0.00485, 0.00525107)


def test_step_inside_window():
    assert measure("band_step.dat") == pytest.approx(12.0, abs=1e-6)


@pytest.mark.parametrize("data", ["band_step_before.dat", "band_step_after.dat"])
def test_step_outside_window(data):
    assert measure(data) == 0.0


def test_tracking_output_reads_zero():
    assert measure("band_tracking.dat") == 0.0


@pytest.mark.parametrize("data", ["band_fall_then_rise.dat", "band_rise_then_fall.dat"])
def test_rise_either_side_of_a_fall(data):
    assert measure(data) == pytest.approx(12.0, abs=1e-6)


def test_rise_larger_than_later_fall():
    assert measure("band_rise_then_small_fall.dat") == pytest.approx(20.0, abs=1e-6)


@pytest.mark.parametrize("data", ["band_rises_small_first.dat", "band_rises_large_first.dat"])
def test_larger_rise_wins_in_either_order(data):
    assert measure(data) == pytest.approx(15.0, abs=1e-6)


def test_stair_adds_its_steps():
    assert measure("band_stair.dat") == pytest.approx(15.0, abs=1e-6)


def test_rise_ends_are_in_time_order():
    rise, first, second = largest_rise([(0.0, 1.0), (1.0, 0.5), (2.0, 0.8), (3.0, 0.2)])
    assert rise == pytest.approx(0.3)
    assert (first, second) == (1.0, 2.0)


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    code, out = run_main(tmp_path, monkeypatch, capsys, "band_run.log", "band_step.dat")
    assert code == 0
    assert "band_chatter_mv = 12.0000" in out.splitlines()


# REFUSED RUN

def test_guard_prints_nothing(tmp_path, monkeypatch, capsys):
    code, out = run_main(tmp_path, monkeypatch, capsys, "band_guard.log")
    assert code == 0
    assert "band_chatter_mv" not in out


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("log", ["band_no_end.log", "band_garbled.log", "band_reversed.log",
                                 "band_outside.log", "band_short.log"])
def test_bad_window_fails(log):
    with pytest.raises(DataError):
        measure("band_step.dat", log)


@pytest.mark.parametrize("data", ["band_garbled.dat", "band_ragged.dat", "band_columns_swapped.dat",
                                  "band_missing.dat"])
def test_bad_waveform_fails(data):
    with pytest.raises(DataError):
        measure(data)


@pytest.mark.parametrize("log, data", [("band_run.log", None), ("band_garbled.log", "band_step.dat")])
def test_main_fails_on_bad_input(tmp_path, monkeypatch, capsys, log, data):
    code, out = run_main(tmp_path, monkeypatch, capsys, log, data)
    assert code != 0
    assert "band_chatter_mv" not in out


def test_main_fails_without_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["band_chatter.py"]) != 0
    assert "band_chatter_mv" not in capsys.readouterr().out
