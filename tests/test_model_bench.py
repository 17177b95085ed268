import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import model_bench  # noqa: E402
from spicedata import DataError, read_columns  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(ROOT, "tests", "cases")


def probe_rows(gain, poles, sign=1.0, share=0.05):
    """tv and ti wrdata rows of the probe for T = sign * gain / prod(1 + jf/p), with the FB side's
    impedance share times the FBA side's, so that neither run alone reads T."""
    voltage, current = [], []
    for k in range(121):
        f = 10.0 * 10 ** (k / 20.0)
        t = complex(sign * gain)
        for pole in poles:
            t /= 1 + 1j * f / pole
        tv = t * (1 + share) + share
        ti = t * (1 + 1 / share) + 1 / share
        voltage.append([f, tv.real, tv.imag])
        current.append([f, ti.real, ti.imag])
    return voltage, current


def loop_points(gain, poles, sign=1.0):
    return model_bench.probe_points(*probe_rows(gain, poles, sign))


# LOOP GAIN READING
def test_crossover_one_pole_known_answer():
    # 1000 / (1 + jf/100): unity near 100 kHz, 90 deg of margin
    frequency, margin, low = model_bench.crossover(loop_points(1000.0, [100.0]))
    assert frequency == pytest.approx(1.0e5, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.5)
    assert low == pytest.approx(1000.0, rel=0.01)


def test_crossover_two_poles_known_answer():
    # x^4 + x^2 = (1e5 / p2)^2 with x = f / p2 gives x = 0.931, so 47.05 deg at 73.2 kHz
    frequency, margin, _ = model_bench.crossover(loop_points(1000.0, [100.0, 78.6e3]))
    assert margin == pytest.approx(47.05 + 0.08, abs=0.3)
    assert frequency == pytest.approx(73.2e3, rel=0.01)


def test_crossover_sign_matters():
    _, margin, _ = model_bench.crossover(loop_points(1000.0, [100.0], sign=-1.0))
    assert abs(margin - 90.0) > 90.0


def test_crossover_without_unity_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.crossover(loop_points(0.5, [100.0]))


def test_probe_voltage_run_alone_reads_high():
    # the voltage run alone puts the crossover 5 % high here; the combination must not
    voltage, _ = probe_rows(1000.0, [100.0])
    alone = [(row[0], complex(row[1], row[2])) for row in voltage]
    assert model_bench.crossover(alone)[0] == pytest.approx(1.05e5, rel=0.01)


@pytest.mark.parametrize("change", ["frequency", "nan", "short", "empty"])
def test_probe_garbled_fails(change):
    voltage, current = probe_rows(1000.0, [100.0])
    if change == "frequency":
        current[3][0] *= 1.01
    elif change == "nan":
        voltage[7][2] = math.nan
    elif change == "short":
        current = current[:-1]
    elif change == "empty":
        voltage, current = [], []
    with pytest.raises(model_bench.BenchError):
        model_bench.probe_points(voltage, current)


def test_second_pole_known_answers():
    assert model_bench.second_pole(1.0e5, 45.0) == pytest.approx(1.0e5, rel=1e-6)
    assert model_bench.second_pole(1.0e5, 60.0) == pytest.approx(1.0e5 * math.sqrt(3.0), rel=1e-6)
    with pytest.raises(model_bench.BenchError):
        model_bench.second_pole(1.0e5, -5.0)


# WORST ERROR
def test_largest_error_both_orders():
    keys = [(3.3, 1e-3, 0), (3.3, 1e-3, 1)]
    model = {keys[0]: 2.5000, keys[1]: 2.5100}
    transistors = {keys[0]: 2.5020, keys[1]: 2.5095}
    assert model_bench.largest_error(model, transistors, keys) == (pytest.approx(2.0), keys[0])
    assert model_bench.largest_error(model, transistors, keys[::-1]) == (pytest.approx(2.0), keys[0])
    transistors = {keys[0]: 2.5005, keys[1]: 2.5130}
    assert model_bench.largest_error(model, transistors, keys) == (pytest.approx(3.0), keys[1])


def test_largest_error_of_nothing_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.largest_error({}, {}, [])


# MODEL RESULTS FILE
def test_results_round_trip(tmp_path):
    path = tmp_path / "results.txt"
    path.write_text("3.3000 1.000000e-03 0 2.379000000\n3.3000 1.000000e-03 31 2.630000000\n")
    values = model_bench.read_results(str(path), [(3.3, 1e-3, 0), (3.3, 1e-3, 31)])
    assert values[model_bench.point_key(3.3, 1e-3, 31)] == pytest.approx(2.63)


@pytest.mark.parametrize("text", ["", "3.3000 1.000000e-03 0\n", "3.3000 1.000000e-03 0 nan?\n",
                                  "3.3000 1.000000e-03 0 2.38\n3.3000 1.000000e-03 0 2.38\n"])
def test_results_missing_or_garbled_fail(tmp_path, text):
    path = tmp_path / "results.txt"
    path.write_text(text)
    with pytest.raises(DataError):
        model_bench.read_results(str(path), [(3.3, 1e-3, 0), (3.3, 1e-3, 31)])


def test_results_file_absent_fails(tmp_path):
    with pytest.raises(DataError):
        model_bench.read_results(str(tmp_path / "none.txt"), [(3.3, 1e-3, 0)])


# MODEL EQUATIONS
def run_model(tmp_path, parameters, points, limit=None, vin=3.3, enable_good=2.45, guard=None):
    """(settled VOUT at each point, enable time) of the model with these parameters."""
    model_bench.write_parameters(str(tmp_path / "model_params.svh"), parameters, limit or {"LIMITED": 0},
                                 guard or NO_FILTER, "nokit-test")
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        return model_bench.run_model(str(tmp_path), points, vin, enable_good)
    finally:
        os.chdir(cwd)


IDEAL = {"OFFSET_V": 0.0, "LOAD_REF_A": 1e-3, "VIN_REF_V": 3.3, "TRANSRES_OHM": 0.0,
         "LIGHT_TRANSRES_OHM": 0.0, "LINE_V_PER_V": 0.0, "R1_OHM": 442.0, "R2_FIXED_OHM": 193.0,
         "UNIT_OHM": 1.0, "RON0_OHM": 0.0, "RON1_OHM": 0.0, "RON2_OHM": 0.0, "RON3_OHM": 0.0,
         "RON4_OHM": 0.0, "RON_PASS_OHM": 4.0, "LOOP_POLE_HZ": 1e5, "SECOND_POLE_HZ": 3e5,
         "NOISE_V_RTHZ": 0.0}
# The filter's delays at zero leave the enable tests below to the limit and the loop alone.
NO_FILTER = {"UVLO_RISE_RATIO": 3.125, "UVLO_FALL_RATIO": 2.9375, "VREF_PRESENT_V": 0.6, "EN_RISE_DELAY_S": 0.0,
             "EN_FALL_DELAY_S": 0.0}


def test_model_divider_equation_known_answers(tmp_path):
    points = [(3.3, 1e-3, 16), (3.3, 1e-3, 0), (3.3, 1e-3, 31), (3.3, 1e-3, 8), (2.5, 50e-3, 16)]
    values, _ = run_model(tmp_path, IDEAL, points)
    vout = {code: values[model_bench.point_key(3.3, 1e-3, code)] for code in (16, 0, 31, 8)}
    assert vout[16] == pytest.approx(0.8 * (1 + 442 / 208), abs=1e-6)
    assert vout[0] == pytest.approx(0.8 * (1 + 442 / 224), abs=1e-6)
    assert vout[31] == pytest.approx(0.8 * (1 + 442 / 193), abs=1e-6)
    assert vout[8] == pytest.approx(0.8 * (1 + 442 / 216), abs=1e-6)
    assert values[model_bench.point_key(2.5, 50e-3, 16)] == pytest.approx(2.5 - 4.0 * 0.05, abs=1e-6)


def test_model_switch_resistance_and_load_signs(tmp_path):
    parameters = dict(IDEAL, RON4_OHM=2.0, TRANSRES_OHM=-0.01, LIGHT_TRANSRES_OHM=-0.1, LINE_V_PER_V=0.001)
    points = [(3.3, 1e-3, 16), (3.3, 41e-3, 0), (3.3, 0.1e-3, 0), (3.6, 1e-3, 0)]
    values, _ = run_model(tmp_path, parameters, points)
    assert values[model_bench.point_key(3.3, 1e-3, 16)] == pytest.approx(0.8 * (1 + 442 / 210), abs=1e-6)
    gain0 = 1 + 442 / 224
    assert values[model_bench.point_key(3.3, 41e-3, 0)] == pytest.approx((0.8 - 0.01 * 0.04) * gain0, abs=1e-6)
    assert values[model_bench.point_key(3.3, 0.1e-3, 0)] == pytest.approx((0.8 + 0.1 * 0.9e-3) * gain0, abs=1e-6)
    assert values[model_bench.point_key(3.6, 1e-3, 0)] == pytest.approx((0.8 + 0.001 * 0.3) * gain0, abs=1e-6)


# MODEL CURRENT LIMIT AND SOFT START
# HIGH regulates at 3.0 V, so the loop is still railed at 2.45 V and the limit alone sets the enable
# time. The 1 mA load eases off below 0.1 V, which shortens these times by under 0.1 %.
HIGH = dict(IDEAL, R1_OHM=572.0)
FLAT = {"LIMITED": 1, "ILIM_A": 0.05, "ILIM_SHORT_A": 0.05, "FOLD_LOW_V": 0.3, "FOLD_HIGH_V": 1.1,
        "RAMP_START_A": 0.05, "RAMP_SLOPE_A_PER_S": 0.0, "RAMP_DELAY_S": 0.0}
ONE_POINT = [(3.3, 1e-3, 16)]


def test_model_enable_at_a_flat_limit(tmp_path):
    # 1 uF to 2.45 V at 49 mA
    _, enable = run_model(tmp_path, HIGH, ONE_POINT, FLAT)
    assert enable == pytest.approx(2.45e-6 / 0.049, rel=0.005)


def test_model_enable_on_the_ramp(tmp_path):
    # 10 mA for 20 us, then 0.5 tau^2 + 9 tau = 2270 nC in mA and us: tau = 58.98 us
    limit = dict(FLAT, ILIM_A=0.2, ILIM_SHORT_A=0.2, RAMP_START_A=0.01, RAMP_SLOPE_A_PER_S=1000.0,
                 RAMP_DELAY_S=20e-6)
    _, enable = run_model(tmp_path, HIGH, ONE_POINT, limit)
    assert enable == pytest.approx(78.98e-6, rel=0.005)


def test_model_enable_through_the_fold(tmp_path):
    # 20 + 80 V mA up to 1 V: 12.5 us x ln(99 / 19), then 1.45 V at 99 mA
    limit = dict(FLAT, ILIM_A=0.1, ILIM_SHORT_A=0.02, FOLD_LOW_V=0.0, FOLD_HIGH_V=1.0, RAMP_START_A=0.2)
    _, enable = run_model(tmp_path, HIGH, ONE_POINT, limit)
    assert enable == pytest.approx(12.5e-6 * math.log(99 / 19) + 1.45e-6 / 0.099, rel=0.005)


def test_model_enable_within_headroom(tmp_path):
    # 10 ohm from 3.3 V less the load's 10 mV: 10 us x ln(3.29 / 0.84)
    limit = dict(FLAT, ILIM_A=10.0, ILIM_SHORT_A=10.0, RAMP_START_A=10.0)
    _, enable = run_model(tmp_path, dict(HIGH, RON_PASS_OHM=10.0), ONE_POINT, limit)
    assert enable == pytest.approx(10e-6 * math.log(3.29 / 0.84), rel=0.005)


def test_model_enable_waits_out_the_filter(tmp_path):
    # the flat limit's 50 us after the rise delay alone; the fall delay plays no part
    guard = dict(NO_FILTER, EN_RISE_DELAY_S=7e-6, EN_FALL_DELAY_S=3e-6)
    _, enable = run_model(tmp_path, HIGH, ONE_POINT, FLAT, guard=guard)
    assert enable == pytest.approx(7e-6 + 2.45e-6 / 0.049, rel=0.005)


def test_model_dropout_above_the_falling_threshold(tmp_path):
    # 2.4 V lies between the thresholds (2.5 and 2.35 V at 0.8 V): a released lock-out stays released
    values, _ = run_model(tmp_path, IDEAL, [(3.3, 1e-3, 16), (2.4, 1e-3, 16)])
    assert values[model_bench.point_key(2.4, 1e-3, 16)] == pytest.approx(2.4 - 4.0 * 1e-3, abs=1e-6)


def test_unlimited_model_enables_at_its_loop_poles(tmp_path):
    _, enable = run_model(tmp_path, IDEAL, ONE_POINT)
    assert enable < 10e-6


def test_limited_model_keeps_its_regulation(tmp_path):
    limit = dict(FLAT, ILIM_A=0.126, ILIM_SHORT_A=0.098)
    values, _ = run_model(tmp_path, IDEAL, [(3.3, 1e-3, 16), (2.5, 50e-3, 16)], limit)
    assert values[model_bench.point_key(3.3, 1e-3, 16)] == pytest.approx(0.8 * (1 + 442 / 208), abs=1e-6)
    assert values[model_bench.point_key(2.5, 50e-3, 16)] == pytest.approx(2.5 - 4.0 * 0.05, abs=1e-6)


# FOLD-BACK
def straight_fold(short, full, low, high):
    return [[0.1 * k, short + (full - short) * min(1.0, max(0.0, (0.1 * k - low) / (high - low)))]
            for k in range(21)]


def test_fold_known_answer_in_either_order():
    rows = straight_fold(0.09, 0.13, 0.3, 1.1)
    for order in (rows, rows[::-1]):
        fold = model_bench.fold_fit(order)
        assert fold["short"] == pytest.approx(0.09)
        assert fold["full"] == pytest.approx(0.13)
        assert fold["low"] == pytest.approx(0.3, abs=1e-9)
        assert fold["high"] == pytest.approx(1.1, abs=1e-9)


def test_fold_of_the_transistors():
    # 25 % at 0.2962 V and 75 % at 0.7251 V in the typical schematic's sweep
    fold = model_bench.fold_fit(read_columns(os.path.join(CASES, "model_fold.dat"), ncols=2))
    assert fold["short"] == pytest.approx(98.551e-3, rel=1e-4)
    assert fold["full"] == pytest.approx(126.442e-3, rel=1e-4)
    assert fold["low"] == pytest.approx(0.0817, abs=2e-4)
    assert fold["high"] == pytest.approx(0.9395, abs=2e-4)


@pytest.mark.parametrize("rows", [
    straight_fold(0.13, 0.09, 0.3, 1.1),                   # rising with VOUT short: no fold-back
    [[v, -i] for v, i in straight_fold(0.09, 0.13, 0.3, 1.1)],
    straight_fold(0.09, 0.13, 0.3, 1.1)[:11],             # stops at 1.0 V
    straight_fold(0.09, 0.13, 0.3, 1.1)[:2],
    [[v, math.nan if k == 5 else i] for k, (v, i) in enumerate(straight_fold(0.09, 0.13, 0.3, 1.1))],
])
def test_fold_garbled_fails(rows):
    with pytest.raises(model_bench.BenchError):
        model_bench.fold_fit(rows)


# ENABLE TIME
def enable_waveforms(vin=3.3, good_at=95e-6):
    times = [k * 0.5e-6 for k in range(401)]
    en = [min(vin, max(0.0, vin * (t - 5e-6) / 1e-6)) for t in times]
    vout = [min(2.5, max(0.0, 2.45 * (t - 5e-6) / (good_at - 5e-6))) for t in times]
    return times, en, vout


def test_enable_time_known_answer():
    times, en, vout = enable_waveforms()
    enabled, good, level = model_bench.enable_time(times, en, vout, 3.3)
    assert enabled == pytest.approx(5.5e-6)
    assert good == pytest.approx(95e-6)
    assert level == pytest.approx(2.45, abs=1e-9)


def test_enable_time_follows_a_die_settled_low():
    # a die that settles at 2.435 V (a trim fault) ends its enable at 98 % of that, not at 2.45 V
    times, en, _ = enable_waveforms()
    vout = [min(2.435, max(0.0, 2.435 * (t - 5e-6) / 100e-6)) for t in times]
    _, good, level = model_bench.enable_time(times, en, vout, 3.3)
    assert level == pytest.approx(0.98 * 2.435, abs=1e-9)
    assert good == pytest.approx(103e-6, rel=1e-6)


def test_enable_time_unsettled_fails():
    times, en, _ = enable_waveforms()
    vout = [2.5 * t / times[-1] for t in times]
    with pytest.raises(model_bench.BenchError, match="moves"):
        model_bench.enable_time(times, en, vout, 3.3)


def test_enable_time_ignores_vout_before_en():
    times, en, vout = enable_waveforms()
    vout[2] = 2.6
    _, good, _ = model_bench.enable_time(times, en, vout, 3.3)
    assert good == pytest.approx(95e-6)


def test_enable_time_falling_en_fails():
    times, en, vout = enable_waveforms()
    with pytest.raises(model_bench.BenchError):
        model_bench.enable_time(times, en[::-1], vout, 3.3)


def test_enable_time_without_start_fails():
    times, en, _ = enable_waveforms()
    with pytest.raises(model_bench.BenchError):
        model_bench.enable_time(times, en, [2.4] * len(times), 3.3)


def test_enable_error_either_side():
    assert model_bench.enable_error(90e-6, 100e-6) == pytest.approx(10.0)
    assert model_bench.enable_error(110e-6, 100e-6) == pytest.approx(10.0)
    assert model_bench.enable_error(100e-6, 90e-6) == pytest.approx(100 / 9)
    with pytest.raises(model_bench.BenchError):
        model_bench.enable_error(90e-6, 0.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.enable_error(math.nan, 100e-6)


# SOFT-START RAMP
def ramp_waveform(start=0.02, slope=500.0, delay=30e-6, enabled=5.5e-6, full=0.125):
    """Pass current of the held copy: none before EN, a dip to the start value, then the line."""
    times = [k * 0.5e-6 for k in range(601)]
    current = []
    for t in times:
        since = t - enabled
        if since < 0.3e-6:
            current.append(0.0)
        elif since < 1e-6:
            current.append(start * 1.05)
        else:
            current.append(min(full, start + slope * max(0.0, since - delay)))
    return times, current


def test_ramp_known_answer():
    times, current = ramp_waveform()
    start, slope, delay = model_bench.ramp_fit(times, current, 5.5e-6, 0.125)
    assert start == pytest.approx(0.02)
    assert slope == pytest.approx(500.0, rel=1e-6)
    assert delay == pytest.approx(30e-6, rel=1e-6)


def test_ramp_rising_from_enable():
    # The line already above the start value as EN rises: a negative delay
    times, current = ramp_waveform(delay=-10e-6)
    start, slope, delay = model_bench.ramp_fit(times, current, 5.5e-6, 0.125)
    assert slope == pytest.approx(500.0, rel=1e-6)
    assert start + slope * (20e-6 - delay) == pytest.approx(0.02 + 500.0 * 30e-6, rel=1e-6)


@pytest.mark.parametrize("change", ["negative", "short", "flat", "late"])
def test_ramp_garbled_fails(change):
    times, current = ramp_waveform()
    enabled = 5.5e-6
    if change == "negative":
        current = [-i for i in current]
    elif change == "short":
        times, current = times[:150], current[:150]
    elif change == "flat":
        current = [0.02 if t > enabled + 0.3e-6 else 0.0 for t in times]
    elif change == "late":
        enabled = 400e-6
    with pytest.raises(model_bench.BenchError):
        model_bench.ramp_fit(times, current, enabled, 0.125)


# MODEL ENABLE FILE
def test_enable_file_known_answer():
    assert model_bench.read_enable(os.path.join(CASES, "model_enable.txt")) == pytest.approx(89.1e-6)


@pytest.mark.parametrize("name", ["model_enable_twice.txt", "model_enable_garbled.txt",
                                  "model_enable_negative.txt", "model_enable_absent.txt"])
def test_enable_file_bad_fails(name):
    with pytest.raises(DataError):
        model_bench.read_enable(os.path.join(CASES, name))


# PARAMETER FILE
def test_parameter_file_holds_three_macros(tmp_path):
    path = tmp_path / "model_params.svh"
    model_bench.write_parameters(str(path), {"OFFSET_V": 1e-3, "R1_OHM": 168e3}, {"LIMITED": 1, "ILIM_A": 0.125},
                                 {"UVLO_RISE_RATIO": 3.1164, "EN_RISE_DELAY_S": 5.9e-6}, "tt")
    text = path.read_text()
    assert "`define AR_MODEL_PARAMS \\\n  .OFFSET_V(0.001), \\\n  .R1_OHM(168000)\n" in text
    assert "`define AR_MODEL_LIMIT_PARAMS \\\n  .LIMITED(1), \\\n  .ILIM_A(0.125)\n" in text
    assert "`define AR_MODEL_GUARD_PARAMS \\\n  .UVLO_RISE_RATIO(3.1164), \\\n  .EN_RISE_DELAY_S(5.9e-06)\n" in text


def test_limit_parameters_from_measurements():
    fold = {"short": 0.098, "full": 0.126, "low": 0.08, "high": 0.94}
    limit = model_bench.limit_parameters(fold, (0.017, 530.0, 28e-6))
    assert limit == {"LIMITED": 1, "ILIM_A": 0.126, "ILIM_SHORT_A": 0.098, "FOLD_LOW_V": 0.08,
                     "FOLD_HIGH_V": 0.94, "RAMP_START_A": 0.017, "RAMP_SLOPE_A_PER_S": 530.0,
                     "RAMP_DELAY_S": 28e-6}


def test_guard_parameters_from_measurements():
    guard = {"rise_ratio": 3.1164, "fall_ratio": 2.9348, "vref_present": 0.5945, "rise_delay": 5.9e-6,
             "fall_delay": 6.7e-6}
    assert model_bench.guard_parameters(guard) == {
        "UVLO_RISE_RATIO": 3.1164, "UVLO_FALL_RATIO": 2.9348, "VREF_PRESENT_V": 0.5945,
        "EN_RISE_DELAY_S": 5.9e-6, "EN_FALL_DELAY_S": 6.7e-6}


# SUPERVISOR IN THE MODEL
GUARD_EDGES = [  # SSE level, then the time, VIN or VREF at its edge
    (1, "at_ns", 6000.0), (0, "at_ns", 48000.0), (1, "at_ns", 85000.0),
    (0, "vin", 2.24), (1, "vin", 2.40),
    (0, "vref", 0.55), (1, "vref", 0.65), (0, "vref", 1.10), (1, "vref", 0.99),
]


def test_model_supervisor_known_edges(tmp_path):
    compiled = tmp_path / "guard.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), os.path.join(ROOT, "model", "ar_model.sv"),
                    os.path.join(CASES, "model_guard_tb.sv")], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    lines = [line.split() for line in done.stdout.splitlines() if line.startswith("sse ")]
    assert "end" in done.stdout.splitlines()
    assert len(lines) == len(GUARD_EDGES), done.stdout
    for fields, (level, name, value) in zip(lines, GUARD_EDGES):
        assert int(fields[1]) == level
        tolerance = 25.0 if name == "at_ns" else 1.5e-3
        assert float(fields[fields.index(name) + 1]) == pytest.approx(value, abs=tolerance), " ".join(fields)


# SUPERVISOR READINGS
def lockout_waves(rising=2.49, falling=2.35, up_first=True, reference=0.8):
    """A VIN triangle of 1 V/ms between 2.0 and 2.8 V, with SSE switching at the two thresholds."""
    times, vin, sse = [], [], []
    released = not up_first
    for k in range(1601):
        t = k * 1e-6
        ramp = 2.0 + 0.8 * (1.0 - abs(k - 800) / 800.0)
        level = ramp if up_first else 4.8 - ramp
        released = level > (falling if released else rising)
        times.append(t)
        vin.append(level)
        sse.append(level if released else 0.0)
    return times, vin, [reference] * len(times), sse, list(vin)


@pytest.mark.parametrize("up_first", [True, False])
def test_lockout_known_answer_in_either_order(up_first):
    rise, fall, extra = model_bench.lockout_ratios(*lockout_waves(up_first=up_first))
    assert rise == pytest.approx(2.49 / 0.8, abs=1e-3)
    assert fall == pytest.approx(2.35 / 0.8, abs=1e-3)
    assert extra == 0


def test_lockout_scales_with_vref():
    rise, fall, _ = model_bench.lockout_ratios(*lockout_waves(rising=2.6, falling=2.2, reference=0.75))
    assert rise == pytest.approx(2.6 / 0.75, abs=1e-3)
    assert fall == pytest.approx(2.2 / 0.75, abs=1e-3)


def garble_lockout(change):
    times, vin, vref, sse, well = lockout_waves()
    if change == "never_released":
        sse = [0.0] * len(sse)
    elif change == "chatter":
        sse[100] = well[100]
    elif change == "second_rise":
        sse[1590] = well[1590]
    elif change == "nan":
        vin[900] = math.nan
    elif change == "short":
        sse = sse[:-1]
    elif change == "no_reference":
        vref = [0.0] * len(vref)
    elif change == "inverted":
        return lockout_waves(rising=2.35, falling=2.49)
    return times, vin, vref, sse, well


@pytest.mark.parametrize("change", ["never_released", "chatter", "second_rise", "nan", "short", "no_reference",
                                    "inverted"])
def test_lockout_garbled_fails(change):
    with pytest.raises(model_bench.BenchError):
        model_bench.lockout_ratios(*garble_lockout(change))


def vref_waves(level=0.5945):
    times = [k * 1e-6 for k in range(1601)]
    vref = [0.8 * t / times[-1] for t in times]
    return times, vref, [3.3 if v > level else 0.0 for v in vref], [3.3] * len(times)


def test_vref_present_known_answer():
    level, extra = model_bench.vref_present(*vref_waves())
    assert level == pytest.approx(0.5945, abs=1e-3)
    assert extra == 0


@pytest.mark.parametrize("change", ["never", "falls", "nan"])
def test_vref_present_garbled_fails(change):
    times, vref, sse, well = vref_waves()
    if change == "never":
        sse = [0.0] * len(sse)
    elif change == "falls":
        sse[-1] = 0.0
    elif change == "nan":
        sse[5] = math.nan
    with pytest.raises(model_bench.BenchError):
        model_bench.vref_present(times, vref, sse, well)


def filter_waves(rise=5.9e-6, fall=6.7e-6, low_first=True, vin=3.3):
    """EN leaves its first level at 20 us and returns at 60 us with 100 ns edges; SSE follows each edge."""
    times = [k * 50e-9 for k in range(2001)]
    first = vin if low_first else 0.0

    def en_at(t):
        if t < 20e-6:
            return first
        if t < 20.1e-6:
            return first + (vin - 2.0 * first) * (t - 20e-6) / 0.1e-6
        if t < 60e-6:
            return vin - first
        if t < 60.1e-6:
            return vin - first + (2.0 * first - vin) * (t - 60e-6) / 0.1e-6
        return first

    first_delay, second_delay = (fall, rise) if low_first else (rise, fall)
    middle = 20.05e-6 + first_delay
    back = 60.05e-6 + second_delay
    sse = [first if t < middle or t >= back else vin - first for t in times]
    return times, [en_at(t) for t in times], sse, [vin] * len(times), [vin] * len(times)


@pytest.mark.parametrize("low_first", [True, False])
def test_filter_known_answer_in_either_order(low_first):
    rise, fall, extra = model_bench.filter_delays(*filter_waves(low_first=low_first))
    assert rise == pytest.approx(5.9e-6, abs=60e-9)
    assert fall == pytest.approx(6.7e-6, abs=60e-9)
    assert extra == 0


def test_filter_takes_the_last_crossing_of_a_restart_glitch():
    # SSE rises, drops for 100 ns and rises for good 125 ns after its first rise, as the slow corner's
    # transistors do
    times, en, sse, vin, well = filter_waves()
    sse = [0.0 if 66.0e-6 <= t < 66.1e-6 else value for t, value in zip(times, sse)]
    rise, fall, extra = model_bench.filter_delays(times, en, sse, vin, well)
    assert rise == pytest.approx(5.9e-6 + 0.125e-6, abs=30e-9)
    assert fall == pytest.approx(6.7e-6, abs=60e-9)
    assert extra == 2


@pytest.mark.parametrize("change", ["no_sse_edge", "early", "no_en_edge", "nan", "twice", "pulse"])
def test_filter_garbled_fails(change):
    times, en, sse, vin, well = filter_waves()
    if change == "no_sse_edge":
        sse = [3.3] * len(sse)
    elif change == "early":
        _, en, _, _, _ = filter_waves()
        en = [3.3 if t < 30e-6 else value for t, value in zip(times, en)]
    elif change == "no_en_edge":
        en = [3.3] * len(en)
    elif change == "nan":
        well[10] = math.nan
    elif change == "twice":
        sse[1900] = 0.0
    elif change == "pulse":
        sse = [0.0 if 95e-6 <= t < 97e-6 else value for t, value in zip(times, sse)]
    with pytest.raises(model_bench.BenchError):
        model_bench.filter_delays(times, en, sse, vin, well)


# OPERATING POINTS
class Printing:
    def __init__(self, lines):
        self.lines = lines

    def command(self, line):
        return self.lines


def test_steady_refuses_the_fallback_transient():
    model_bench.steady(Printing(["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]),
                       "op")
    with pytest.raises(model_bench.BenchError):
        model_bench.steady(Printing(["Warning: source stepping failed", "Note: Transient op started",
                                     "Note: Transient op finished successfully"]), "op")


def test_source_nets_known_answer():
    text = "title\nVin vin 0 dc 3.3\nRen vin en 1k\nvref vrefsrc 0 dc 0.8\nIload vout 0 dc 1m\n* Vx comment\n"
    assert model_bench.source_nets(text) == {"0", "vin", "vrefsrc"}


class Stepping:
    """A die whose Newton converges only within reach of its last solved load, read from alterparam."""

    def __init__(self, reach):
        self.reach, self.solved, self.asked, self.log = reach, 1e-3, None, []

    def command(self, line):
        self.asked = float(line.split("=")[1])
        return []

    def solve(self):
        if abs(self.asked - self.solved) > self.reach:
            return False
        self.solved = self.asked
        self.log.append(self.asked)
        return True


def test_walk_load_halves_until_newton_converges():
    die = Stepping(reach=15e-3)
    assert model_bench.walk_load(die, die, 1e-3, 50e-3) == pytest.approx(50e-3)
    assert die.solved == pytest.approx(50e-3)
    assert all(abs(b - a) <= 15e-3 for a, b in zip([1e-3] + die.log, die.log))


def test_walk_load_gives_up():
    die = Stepping(reach=0.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.walk_load(die, die, 1e-3, 50e-3)
