import math
import shutil

import pytest

from conftest import CASES
from plots import (DataError, corner_of_folder, enable_curve, find_run, foldback_curve, netlist_words, one_figure,
                   plot_enable, plot_foldback, plot_vin_loss, psrr_curve, pwl_load, read_corners, read_deck,
                   read_netlists, require_extracted_core, spectrum_treatment, spice_number, stamp, step_curve,
                   vin_loss_curve)
from noise_sum import split_devices

SIM = CASES / "datasheet_sim"
CORNERS = {"tt": "tt", "slow": "ss", "fast": "ff"}
FOLDBACK = SIM / "armor_rail.sim.foldback/spec/foldback/tt"
ENABLE = SIM / "armor_rail.sim.enable_start/spec/enable_start/tt_temp_125"
VIN_LOSS = SIM / "armor_rail.sim.vin_loss/spec/vin_loss/tt_temp_125_tfall_1e-06"


# SPICE NUMBERS AND DECKS

@pytest.mark.parametrize("text, value", [("10m", 0.01), ("1M", 1e-3), ("2meg", 2e6), ("0.05", 0.05),
                                         ("1e-4", 1e-4), ("47p", 47e-12), ("20u", 20e-6), ("3.3V", 3.3)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


def test_spice_number_garbled():
    with pytest.raises(DataError):
        spice_number("ten")


def test_deck_takes_last_param():
    deck = read_deck(SIM / "armor_rail.sim.stability/spec/stability/tt_esr_0.01_iload_0.05")
    assert deck["process"] == "tt" and deck["vdd"] == 3.3 and deck["temp"] == 27
    assert spice_number(deck["params"]["iload"]) == 0.05
    assert spice_number(deck["params"]["esr"]) == 0.01


def test_deck_without_title_fails(tmp_path):
    (tmp_path / "run.sp").write_text("ARMOR-RAIL psrr\n.param iload=10m\n")
    with pytest.raises(DataError, match="title"):
        read_deck(tmp_path)


def test_corners_of_limits():
    assert read_corners(CASES / "datasheet_limits.toml") == CORNERS


def test_corner_of_folder_prefers_longest():
    corners = {"slow": "ss", "slow_hot": "ss"}
    assert corner_of_folder("slow_hot_temp_125", corners) == "slow_hot"
    assert corner_of_folder("slow_temp_125", corners) == "slow"
    with pytest.raises(DataError):
        corner_of_folder("fast_temp_125", corners)


# NETLISTS

def test_netlists_extracted_and_schematic():
    extracted = read_netlists(SIM / "armor_rail.sim.psrr/spec/psrr/tt")
    assert extracted == {"ar_core": "extracted by Magic", "ar_limit": "extracted by Magic", "ar_pass": "schematic"}
    schematic = SIM / "armor_rail.sim.noise/spec/noise/tt"
    assert read_netlists(schematic)["ar_core"] == "schematic"
    with pytest.raises(DataError, match="schematic"):
        require_extracted_core(schematic)


def test_netlist_words():
    extracted, schematic = "extracted by Magic", "schematic"
    assert netlist_words({"ar_pass": schematic, "ar_core": extracted, "ar_limit": extracted}) == \
        "extracted ar_core and ar_limit, schematic ar_pass"
    assert netlist_words({"ar_core": extracted, "ar_pass": schematic}) == "extracted ar_core, schematic ar_pass"
    assert netlist_words({"ar_core": extracted, "ar_limit": extracted, "ar_pass": extracted}) == \
        "extracted ar_core, ar_limit and ar_pass"
    assert netlist_words({"ar_core": schematic, "ar_limit": schematic, "ar_pass": schematic}) == \
        "schematic ar_core, ar_limit and ar_pass"


# RUN SELECTION

def test_find_run_by_parameters():
    heavy = find_run(SIM, CORNERS, "stability", "tt", iload=0.05, esr=0.01)
    light = find_run(SIM, CORNERS, "stability", "tt", iload=1e-4, esr=0.01)
    assert heavy.name == "tt_esr_0.01_iload_0.05"
    assert light.name == "tt_esr_0.01_iload_0.0001"
    assert find_run(SIM, CORNERS, "stability", "tt", esr=0.3, iload=0.05).name == "tt_esr_0.3_iload_0.05"


def test_find_run_by_corner():
    assert find_run(SIM, CORNERS, "psrr", "tt").name == "tt"
    assert find_run(SIM, CORNERS, "psrr", "fast").name == "fast"


def test_find_run_by_temperature():
    assert find_run(SIM, CORNERS, "enable_start", "tt", temp=125, iload=1e-3).name == "tt_temp_125"
    assert find_run(SIM, CORNERS, "enable_start", "tt", temp=-40, iload=1e-3).name == "tt_temp_-40"
    assert find_run(SIM, CORNERS, "enable_start", "tt", temp=125, iload=0.05).name == "tt_iload_0.05_temp_125"
    with pytest.raises(DataError, match="2 runs of bench enable_start at tt, iload=0.001"):
        find_run(SIM, CORNERS, "enable_start", "tt", iload=1e-3)
    with pytest.raises(DataError, match="0 runs of bench enable_start at tt, 27 C"):
        find_run(SIM, CORNERS, "enable_start", "tt", temp=27)


def test_find_run_ambiguous_or_missing_fails():
    with pytest.raises(DataError, match="2 runs"):
        find_run(SIM, CORNERS, "stability", "tt", iload=0.05)
    with pytest.raises(DataError, match="0 runs"):
        find_run(SIM, CORNERS, "stability", "tt", iload=0.01)
    with pytest.raises(DataError, match="no run of bench"):
        find_run(SIM, CORNERS, "iq", "tt")
    with pytest.raises(DataError, match="no corner"):
        find_run(SIM, CORNERS, "psrr", "hot")


def test_find_run_wrong_process_fails():
    with pytest.raises(DataError, match="process ss"):
        find_run(SIM, CORNERS, "dropout", "slow")


# CURVES

def test_psrr_known_answer():
    freq, psrr = psrr_curve(SIM / "armor_rail.sim.psrr/spec/psrr/tt")
    assert freq == [10.0, 1e3, 1e5]
    assert psrr == pytest.approx([60.0, 40.0, 20.0], abs=1e-9)


def test_psrr_missing_or_zero_fails(tmp_path):
    with pytest.raises(DataError):
        psrr_curve(tmp_path)
    (tmp_path / "psrr.dat").write_text(" 1.0e+01  0.0  0.0\n")
    with pytest.raises(DataError, match="response"):
        psrr_curve(tmp_path)


def test_load_step_known_answer():
    time, vout, load = step_curve(SIM / "armor_rail.sim.load_step/spec/load_step/tt_esr_0.01")
    assert len(time) == len(vout) == len(load) == 7
    by_time = dict(zip(time, load))
    assert by_time[1e-5] == pytest.approx(1e-3)
    assert by_time[2.05e-5] == pytest.approx(25.5e-3)
    assert by_time[2.1e-5] == pytest.approx(50e-3)
    assert by_time[1.2e-4] == pytest.approx(50e-3)
    assert by_time[1.205e-4] == pytest.approx(25.5e-3)
    assert by_time[3e-4] == pytest.approx(1e-3)
    assert min(vout) == pytest.approx(2.484)


def test_pwl_garbled_fails():
    with pytest.raises(DataError, match="odd"):
        pwl_load(["Iload vout 0 pwl(0 1m 20u)"])
    with pytest.raises(DataError, match="do not rise"):
        pwl_load(["Iload vout 0 pwl(0 1m 20u 1m 10u 50m)"])
    with pytest.raises(DataError, match="no Iload"):
        pwl_load(["Vin vin 0 dc 3.3"])


def test_step_missing_data_fails():
    with pytest.raises(DataError):
        step_curve(SIM / "armor_rail.sim.psrr/spec/psrr/tt")


def test_foldback_known_answer():
    current, vout, printed = foldback_curve(FOLDBACK)
    assert len(current) == len(vout) == 8
    assert max(current) == pytest.approx(0.131)
    assert vout[current.index(max(current))] == pytest.approx(2.3)
    assert current[-1] == pytest.approx(0.0985) and vout[-1] == pytest.approx(0.001)
    assert printed == {"ipeak_ma": 131.0, "ishort_ma": 98.5, "vout_end_v": 0.001}


def copy_run(folder, tmp_path):
    copy = tmp_path / folder.name
    shutil.copytree(folder, copy)
    return copy


def test_foldback_disagreeing_or_missing_fails(tmp_path):
    run = copy_run(FOLDBACK, tmp_path)
    text = (run / "run.log").read_text()
    (run / "run.log").write_text(text.replace("ipeak_ma = 131", "ipeak_ma = 65.5"))
    with pytest.raises(DataError, match="peaks at 131 mA"):
        foldback_curve(run)
    (run / "run.log").write_text(text.replace("ishort_ma = 98.5\n", ""))
    with pytest.raises(DataError, match="ishort_ma"):
        foldback_curve(run)
    (run / "foldback.dat").unlink()
    with pytest.raises(DataError, match="cannot read"):
        foldback_curve(run)


def test_enable_known_answer():
    time, vout, drawn, printed = enable_curve(ENABLE)
    assert time[0] == pytest.approx(-20.5e-6) and time[4] == pytest.approx(39.5e-6)
    assert max(drawn) == pytest.approx(0.051)
    assert time[drawn.index(max(drawn))] == pytest.approx(39.5e-6)
    assert vout[5] == 2.5
    assert printed == {"inrush_ma": 50.2, "enable_us": 75.5}


def rewrite_columns(path, change):
    rows = [[float(field) for field in line.split()] for line in path.read_text().splitlines()]
    path.write_text("".join(" ".join(f"{value:.10e}" for value in change(row)) + "\n" for row in rows))


def test_enable_current_of_the_wrong_sign_fails(tmp_path):
    run = copy_run(ENABLE, tmp_path)
    rewrite_columns(run / "enable.dat", lambda row: row[:3] + [-row[3]] + row[4:])
    with pytest.raises(DataError, match="drawn from VIN"):
        enable_curve(run)


@pytest.mark.parametrize("old, new, message", [
    ("enable_us = 75.5", "enable_us = 151", "gives 75.5 us"),
    ("inrush_ma = 50.2", "inrush_ma = 100.4", "peaks at 51 mA"),
    ("enable_us = 75.5\n", "", "enable_us"),
    ("inrush_ma = 50.2", "inrush_ma = 50..2", "garbled"),
])
def test_enable_disagreeing_or_garbled_fails(tmp_path, old, new, message):
    run = copy_run(ENABLE, tmp_path)
    text = (run / "run.log").read_text()
    assert old in text
    (run / "run.log").write_text(text.replace(old, new))
    with pytest.raises(DataError, match=message):
        enable_curve(run)


def test_enable_without_edge_or_load_fails(tmp_path):
    run = copy_run(ENABLE, tmp_path)
    rewrite_columns(run / "enable.dat", lambda row: row[:5] + [0.0])
    with pytest.raises(DataError, match="EN never rises"):
        enable_curve(run)
    run = copy_run(ENABLE, tmp_path / "load")
    (run / "run.sp").write_text("* run at tt, 3.3 V, 125 C\n.param vdd=3.3\n")
    with pytest.raises(DataError, match="sets no iload"):
        enable_curve(run)


def test_new_curves_are_drawn(tmp_path):
    plot_foldback(FOLDBACK, "tt", tmp_path / "foldback.png")
    plot_enable(ENABLE, "tt", tmp_path / "enable.png")
    assert (tmp_path / "foldback.png").stat().st_size > 1000
    assert (tmp_path / "enable.png").stat().st_size > 1000
    assert stamp("enable_start", ENABLE, "tt", "temp=125 iload=0.001").startswith(
        "signoff sim signoff/armor_rail.toml enable_start --corner tt --at temp=125 --at iload=0.001\n"
        "tt: tt, 3.3 V, 125 C; extracted ar_core and ar_limit, schematic ar_pass;")


def test_vin_loss_run_by_temperature_and_fall():
    assert find_run(SIM, CORNERS, "vin_loss", "tt", temp=125, tfall=1e-6) == VIN_LOSS
    assert find_run(SIM, CORNERS, "vin_loss", "tt", temp=-40, tfall=1e-6).name == "tt_temp_-40_tfall_1e-06"
    assert find_run(SIM, CORNERS, "vin_loss", "tt", temp=125, tfall=1e-5).name == "tt_temp_125_tfall_1e-05"
    with pytest.raises(DataError, match="2 runs of bench vin_loss at tt, tfall=1e-06"):
        find_run(SIM, CORNERS, "vin_loss", "tt", tfall=1e-6)


def test_vin_loss_known_answer():
    time, vout, vin, out, well, start, printed = vin_loss_curve(VIN_LOSS)
    assert len(time) == len(vout) == len(vin) == len(out) == len(well) == 8
    assert start == pytest.approx(50.2e-6)
    assert out[0] == pytest.approx(-1.2e-3)
    assert max(out) == pytest.approx(3.2e-3) and time[out.index(max(out))] == pytest.approx(50.28e-6)
    assert min(well) == pytest.approx(2.15) and well[0] == pytest.approx(3.298)
    assert vout[-1] == pytest.approx(2.45) and vin[-1] == 0.0
    assert printed == {"irev_ma": 3.2}


def test_vin_loss_current_of_the_wrong_sign_fails(tmp_path):
    run = copy_run(VIN_LOSS, tmp_path)
    rewrite_columns(run / "vin_loss.dat", lambda row: row[:5] + [-row[5]] + row[6:])
    with pytest.raises(DataError, match="sign is wrong"):
        vin_loss_curve(run)


@pytest.mark.parametrize("old, new, message", [
    ("irev_ma = 3.2", "irev_ma = 6.4", "peaks at 3.2 mA"),
    ("irev_ma = 3.2", "irev_ma = 1.6", "peaks at 3.2 mA"),
    ("irev_ma = 3.2\n", "", "irev_ma"),
    ("irev_ma = 3.2", "irev_ma = 3..2", "garbled"),
])
def test_vin_loss_disagreeing_or_garbled_fails(tmp_path, old, new, message):
    run = copy_run(VIN_LOSS, tmp_path)
    text = (run / "run.log").read_text()
    assert old in text
    (run / "run.log").write_text(text.replace(old, new))
    with pytest.raises(DataError, match=message):
        vin_loss_curve(run)


@pytest.mark.parametrize("change, message", [
    (lambda row: row[:9], "9 columns, expected 10"),
    (lambda row: row[:6] + [row[6] + 1e-6] + row[7:], "time columns disagree"),
    (lambda row: row[:3] + [3.3] + row[4:], "VIN never falls"),
])
def test_vin_loss_garbled_data_fails(tmp_path, change, message):
    run = copy_run(VIN_LOSS, tmp_path)
    rewrite_columns(run / "vin_loss.dat", change)
    with pytest.raises(DataError, match=message):
        vin_loss_curve(run)
    (run / "vin_loss.dat").unlink()
    with pytest.raises(DataError, match="cannot read"):
        vin_loss_curve(run)


def test_vin_loss_curve_is_drawn(tmp_path):
    plot_vin_loss(VIN_LOSS, "tt", tmp_path / "vin_loss.png")
    assert (tmp_path / "vin_loss.png").stat().st_size > 1000
    assert stamp("vin_loss", VIN_LOSS, "tt", "temp=125 tfall=1e-06").startswith(
        "signoff sim signoff/armor_rail.toml vin_loss --corner tt --at temp=125 --at tfall=1e-06\n"
        "tt: tt, 3.3 V, 125 C; extracted ar_core and ar_limit, schematic ar_guard and ar_pass;")
    run = copy_run(VIN_LOSS, tmp_path / "no_fall")
    (run / "run.sp").write_text("* run at tt, 3.3 V, 125 C\n.param vdd=3.3\n")
    with pytest.raises(DataError, match="sets no tfall"):
        plot_vin_loss(run, "tt", tmp_path / "no_fall.png")


# PRINTED FIGURES

def test_one_figure():
    assert one_figure(SIM / "armor_rail.sim.psrr/spec/psrr/tt", "psrr_1k_db") == 40.0
    with pytest.raises(DataError, match="found 0"):
        one_figure(SIM / "armor_rail.sim.psrr/spec/psrr/tt", "psrr_100k_db")
    with pytest.raises(DataError):
        one_figure(SIM / "armor_rail.sim.psrr/spec/psrr/fast", "psrr_1k_db")


def test_garbled_figure_line_fails(tmp_path):
    (tmp_path / "run.log").write_text("psrr_1k_db = 40\nvout_v = high\n")
    with pytest.raises(DataError, match="garbled"):
        one_figure(tmp_path, "psrr_1k_db")


# NOISE SPECTRUM

def noise_vectors(switch_channel, keep_parts=True, total_device=True):
    """Two resistors of 3 and 4 units and one switch with a finite 1/f part of 1 unit, in V/rtHz."""
    resistors = [3.0, 4.0]
    channel = math.sqrt(switch_channel) if switch_channel >= 0 else math.nan
    spectrum_sq = 9.0 + 16.0 + (1.0 if keep_parts else 0.0) + (switch_channel if total_device else 0.0)
    vectors = {
        "frequency": [10.0, 100.0],
        "onoise_spectrum": [math.sqrt(spectrum_sq)] * 2,
        "onoise.r1": [resistors[0]] * 2,
        "onoise.r2": [resistors[1]] * 2,
        "onoise.m.s1": [math.nan] * 2,
        "onoise.m.s1.1overf": [1.0] * 2,
        "onoise.m.s1.id": [channel] * 2,
    }
    return vectors


@pytest.mark.parametrize("vectors, treatment", [
    (noise_vectors(-0.5), "negative"),
    (noise_vectors(0.0, keep_parts=False, total_device=False), "dropped"),
    (noise_vectors(0.0, keep_parts=True, total_device=False), "parts"),
])
def test_spectrum_treatment(vectors, treatment):
    devices = split_devices(vectors)
    assert spectrum_treatment(vectors, devices, ["m.s1"]) == treatment


def test_spectrum_all_finite():
    vectors = noise_vectors(0.0)
    vectors["onoise.m.s1"] = [1.0, 1.0]
    vectors["onoise.m.s1.id"] = [0.0, 0.0]
    assert spectrum_treatment(vectors, split_devices(vectors), []) == "none"


def test_spectrum_unexplained_fails():
    vectors = noise_vectors(0.0)
    vectors["onoise_spectrum"] = [10.0, 10.0]
    with pytest.raises(DataError, match="matches no reading"):
        spectrum_treatment(vectors, split_devices(vectors), ["m.s1"])
