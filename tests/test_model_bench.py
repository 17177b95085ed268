import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import model_bench  # noqa: E402
from spicedata import DataError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def loop_rows(gain, poles, sign=-1.0):
    """wrdata rows of v(fb), v(fba) for T = gain / prod(1 + jf/p), with v(fba) = 1."""
    rows = []
    for k in range(121):
        f = 10.0 * 10 ** (k / 20.0)
        t = complex(gain)
        for pole in poles:
            t /= 1 + 1j * f / pole
        fb = sign * t
        rows.append([f, fb.real, fb.imag, f, 1.0, 0.0])
    return rows


# LOOP GAIN READING
def test_crossover_one_pole_known_answer():
    # 1000 / (1 + jf/100): unity near 100 kHz, 90 deg of margin
    frequency, margin, low = model_bench.crossover(loop_rows(1000.0, [100.0]))
    assert frequency == pytest.approx(1.0e5, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.5)
    assert low == pytest.approx(1000.0, rel=0.01)


def test_crossover_two_poles_known_answer():
    # x^4 + x^2 = (1e5 / p2)^2 with x = f / p2 gives x = 0.931, so 47.05 deg at 73.2 kHz
    frequency, margin, _ = model_bench.crossover(loop_rows(1000.0, [100.0, 78.6e3]))
    assert margin == pytest.approx(47.05 + 0.08, abs=0.3)
    assert frequency == pytest.approx(73.2e3, rel=0.01)


def test_crossover_sign_matters():
    _, margin, _ = model_bench.crossover(loop_rows(1000.0, [100.0], sign=1.0))
    assert abs(margin - 90.0) > 90.0


def test_crossover_without_unity_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.crossover(loop_rows(0.5, [100.0]))


def test_crossover_without_drive_fails():
    rows = loop_rows(1000.0, [100.0])
    rows[3][4] = rows[3][5] = 0.0
    with pytest.raises(model_bench.BenchError):
        model_bench.crossover(rows)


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
def run_model(tmp_path, parameters, points):
    model_bench.write_parameters(str(tmp_path / "model_params.svh"), parameters, "nokit-test")
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        return model_bench.run_model(str(tmp_path), points)
    finally:
        os.chdir(cwd)


IDEAL = {"VREF_V": 0.8, "OFFSET_V": 0.0, "LOAD_REF_A": 1e-3, "VIN_REF_V": 3.3, "TRANSRES_OHM": 0.0,
         "LIGHT_TRANSRES_OHM": 0.0, "LINE_V_PER_V": 0.0, "R1_OHM": 442.0, "R2_FIXED_OHM": 193.0,
         "UNIT_OHM": 1.0, "RON0_OHM": 0.0, "RON1_OHM": 0.0, "RON2_OHM": 0.0, "RON3_OHM": 0.0,
         "RON4_OHM": 0.0, "RON_PASS_OHM": 4.0, "LOOP_POLE_HZ": 1e5, "SECOND_POLE_HZ": 3e5,
         "NOISE_V_RTHZ": 0.0}


def test_model_divider_equation_known_answers(tmp_path):
    points = [(3.3, 1e-3, 16), (3.3, 1e-3, 0), (3.3, 1e-3, 31), (3.3, 1e-3, 8), (2.5, 50e-3, 16)]
    values = run_model(tmp_path, IDEAL, points)
    vout = {code: values[model_bench.point_key(3.3, 1e-3, code)] for code in (16, 0, 31, 8)}
    assert vout[16] == pytest.approx(0.8 * (1 + 442 / 208), abs=1e-6)
    assert vout[0] == pytest.approx(0.8 * (1 + 442 / 224), abs=1e-6)
    assert vout[31] == pytest.approx(0.8 * (1 + 442 / 193), abs=1e-6)
    assert vout[8] == pytest.approx(0.8 * (1 + 442 / 216), abs=1e-6)
    assert values[model_bench.point_key(2.5, 50e-3, 16)] == pytest.approx(2.5 - 4.0 * 0.05, abs=1e-6)


def test_model_switch_resistance_and_load_signs(tmp_path):
    parameters = dict(IDEAL, RON4_OHM=2.0, TRANSRES_OHM=-0.01, LIGHT_TRANSRES_OHM=-0.1, LINE_V_PER_V=0.001)
    points = [(3.3, 1e-3, 16), (3.3, 41e-3, 0), (3.3, 0.1e-3, 0), (3.6, 1e-3, 0)]
    values = run_model(tmp_path, parameters, points)
    assert values[model_bench.point_key(3.3, 1e-3, 16)] == pytest.approx(0.8 * (1 + 442 / 210), abs=1e-6)
    gain0 = 1 + 442 / 224
    assert values[model_bench.point_key(3.3, 41e-3, 0)] == pytest.approx((0.8 - 0.01 * 0.04) * gain0, abs=1e-6)
    assert values[model_bench.point_key(3.3, 0.1e-3, 0)] == pytest.approx((0.8 + 0.1 * 0.9e-3) * gain0, abs=1e-6)
    assert values[model_bench.point_key(3.6, 1e-3, 0)] == pytest.approx((0.8 + 0.001 * 0.3) * gain0, abs=1e-6)
