import math

import pytest

from noise_sum import DataError, estimate, integrate, read_transfer, total_noise
from spicedata import read_raw_ascii


def log_sweep(low=10.0, high=1e5, per_decade=40):
    count = int(round(per_decade * math.log10(high / low)))
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def test_white_noise_known_answer():
    freq = log_sweep()
    density = 10e-9
    total = integrate(freq, [density ** 2] * len(freq))
    assert math.sqrt(total) == pytest.approx(density * math.sqrt(1e5 - 10), rel=1e-3)


def test_flicker_known_answer():
    freq = log_sweep()
    total = integrate(freq, [1e-12 / f for f in freq])
    assert total == pytest.approx(1e-12 * math.log(1e4), rel=1e-3)


def test_band_must_be_covered():
    with pytest.raises(DataError):
        integrate(log_sweep(100.0, 1e5), [1e-18] * 121)


def test_estimate_known_answer():
    ohms = 100.0
    values = estimate([ohms], 1 / ohms, 27.0)
    assert values[0] == pytest.approx(4 * 1.380649e-23 * 300.15 * ohms, rel=1e-9)


def synthetic(a, b, c_bad=False):
    freq = log_sweep()
    vectors = {"frequency": freq, "onoise_spectrum": [math.hypot(a, b)] * len(freq),
               "onoise_r.x1.ra": [a] * len(freq), "onoise_r.x1.ra_thermal": [a] * len(freq),
               "onoise.m.x1.m2": [b] * len(freq), "onoise.m.x1.m2.id": [b] * len(freq)}
    if c_bad:
        vectors["onoise.m.x1.m2"][3] = math.nan
        vectors["onoise.m.x1.m2.id"][3] = math.nan
    return vectors


def test_sum_of_devices_both_orders():
    band = math.sqrt(1e5 - 10)
    for a, b in ((4e-9, 3e-9), (3e-9, 4e-9)):
        rms, parts, estimated = total_noise(synthetic(a, b), {}, ".", 27.0)
        assert rms == pytest.approx(5e-9 * band, rel=1e-3)
        assert max(parts, key=parts.get) == ("r.x1.ra" if a > b else "m.x1.m2")
        assert estimated == []


def test_nan_without_estimate_fails():
    with pytest.raises(DataError, match="no channel estimate"):
        total_noise(synthetic(4e-9, 3e-9, c_bad=True), {}, ".", 27.0)


def test_switch_is_estimated(spice):
    folder, log = spice("noise_switch.sp", kit=True)
    line = next(l for l in log.splitlines() if l.startswith("noise_candidate"))
    gds = float(line.split()[-1])
    vectors = read_raw_ascii(folder / "noise.raw")
    freq = vectors["frequency"]
    transfer = read_transfer(folder / "inject_x1.dat", freq)
    channel = math.sqrt(integrate(freq, estimate(transfer, gds, 27.0)))
    candidates = {"m.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5": ("inject_x1.dat", gds)}
    _, parts, estimated = total_noise(vectors, candidates, folder, 27.0)
    assert estimated == ["m.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5"]
    assert math.sqrt(parts["m.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5"]) >= channel
    assert channel > 0.0


def test_switch_estimate_matches_equal_resistor(spice, tmp_path):
    folder, log = spice("noise_switch.sp", kit=True)
    gds = float(next(l for l in log.splitlines() if l.startswith("noise_candidate")).split()[-1])
    vectors = read_raw_ascii(folder / "noise.raw")
    freq = vectors["frequency"]
    channel = math.sqrt(integrate(freq, estimate(read_transfer(folder / "inject_x1.dat", freq), gds, 27.0)))
    (folder / "noise.raw").rename(folder / "switch.raw")
    folder, _ = spice("noise_switch_ref.sp", kit=True, params={"ron": 1 / gds})
    reference = read_raw_ascii(folder / "noise.raw")
    resistor = math.sqrt(integrate(reference["frequency"], [v * v for v in reference["onoise_r.x1.rsw"]]))
    assert channel == pytest.approx(resistor, rel=0.1)


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tfrequency\tf\n"
                    "\t1\tonoise_r.r1\tv\nValues:\n 0\t10\n\t1e-9\n 1\t20\n")
    with pytest.raises(DataError):
        read_raw_ascii(path)
    with pytest.raises(DataError):
        read_raw_ascii(tmp_path / "missing.raw")
