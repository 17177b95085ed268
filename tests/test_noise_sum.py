import math

import pytest

from conftest import CASES
from noise_sum import (BOLTZMANN, DataError, estimate, integrate, main, match_devices, read_candidates,
                       read_injection, read_listing, total_noise)
from spicedata import read_raw_ascii

SCHEMATIC_SWITCHES = {
    "m.x1.xcore.xdiv.xs4.msky130_fd_pr__nfet_g5v0d10v5": "iseg16",
    "m.x1.xcore.xdiv.xs3.msky130_fd_pr__nfet_g5v0d10v5": "iseg8",
    "m.x1.xcore.xdiv.xs2.msky130_fd_pr__nfet_g5v0d10v5": "iseg4",
    "m.x1.xcore.xdiv.xs1.msky130_fd_pr__nfet_g5v0d10v5": "iseg2",
    "m.x1.xcore.xdiv.xs0.msky130_fd_pr__nfet_g5v0d10v5": "iseg1",
    "m.x1.xcore.xbias.xm14.msky130_fd_pr__nfet_g5v0d10v5": "ikick",
}
EXTRACTED_SWITCHES = {
    "m.x1.xcore.x37.msky130_fd_pr__nfet_g5v0d10v5": "iseg16",
    "m.x1.xcore.x89.msky130_fd_pr__nfet_g5v0d10v5": "iseg8",
    "m.x1.xcore.x52.msky130_fd_pr__nfet_g5v0d10v5": "iseg4",
    "m.x1.xcore.x11.msky130_fd_pr__nfet_g5v0d10v5": "iseg2",
    "m.x1.xcore.x104.msky130_fd_pr__nfet_g5v0d10v5": "iseg1",
    "m.x1.xcore.x115.msky130_fd_pr__nfet_g5v0d10v5": "iseg1",
    "m.x1.xcore.x111.msky130_fd_pr__nfet_g5v0d10v5": "ikick",
}


def log_sweep(low=10.0, high=1e5, per_decade=40):
    count = int(round(per_decade * math.log10(high / low)))
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def case_log(name):
    return (CASES / name).read_text().splitlines()


# INTEGRATION

def test_white_noise_known_answer():
    freq = log_sweep()
    density = 10e-9
    total = integrate(freq, [density ** 2] * len(freq))
    assert math.sqrt(total) == pytest.approx(density * math.sqrt(1e5 - 10), rel=1e-3, abs=0)


def test_flicker_known_answer():
    freq = log_sweep()
    total = integrate(freq, [1e-12 / f for f in freq])
    assert total == pytest.approx(1e-12 * math.log(1e4), rel=1e-3, abs=0)


def test_band_must_be_covered():
    with pytest.raises(DataError):
        integrate(log_sweep(100.0, 1e5), [1e-18] * 121)


def test_estimate_known_answer():
    ohms = 100.0
    values = estimate([ohms], 1 / ohms, 27.0)
    assert values[0] == pytest.approx(4 * BOLTZMANN * 300.15 * ohms, rel=1e-9, abs=0)


# MATCHING DEVICES TO INJECTIONS

@pytest.mark.parametrize("case, switches", [("listing_schematic.log", SCHEMATIC_SWITCHES),
                                            ("listing_extracted.log", EXTRACTED_SWITCHES)])
def test_devices_match_their_injection(case, switches):
    log = case_log(case)
    groups = match_devices(sorted(switches), read_candidates(log), read_listing(log))
    found = {device: source for source, devices in groups.items() for device in devices}
    assert found == switches


def test_match_is_independent_of_order():
    log = case_log("listing_extracted.log")
    listing = read_listing(log)
    candidates = read_candidates(log)
    forward = match_devices(sorted(EXTRACTED_SWITCHES), candidates, listing)
    backward = match_devices(sorted(EXTRACTED_SWITCHES, reverse=True), candidates[::-1], listing)
    assert {k: sorted(v) for k, v in forward.items()} == {k: sorted(v) for k, v in backward.items()}
    assert sorted(forward["iseg1"]) == ["m.x1.xcore.x104.msky130_fd_pr__nfet_g5v0d10v5",
                                        "m.x1.xcore.x115.msky130_fd_pr__nfet_g5v0d10v5"]


def test_device_with_no_injection_fails():
    log = case_log("listing_extracted.log")
    with pytest.raises(DataError, match="no injection is across"):
        match_devices(["m.x1.xcore.x30.msky130_fd_pr__nfet_g5v0d10v5"], read_candidates(log),
                      read_listing(log))


def test_device_missing_from_listing_fails():
    log = case_log("listing_schematic.log")
    with pytest.raises(DataError, match="not a MOS device"):
        match_devices(["m.x1.xcore.x37.msky130_fd_pr__nfet_g5v0d10v5"], read_candidates(log),
                      read_listing(log))


def test_injection_on_unused_net_fails():
    # Schematic net names against an extracted listing: the injection would float.
    log = case_log("listing_extracted.log")
    listing = read_listing(log)
    listing["iseg16"] = ["x1.xcore.xdiv.seg16", "x1.xcore.xdiv.seg8", "dc", "0", "ac", "0"]
    with pytest.raises(DataError, match="no element of the circuit uses"):
        match_devices([], read_candidates(log), listing)


def test_garbled_candidate_fails():
    with pytest.raises(DataError, match="garbled"):
        read_candidates(["noise_candidate iseg16"])
    with pytest.raises(DataError, match="garbled"):
        read_candidates(["noise_candidate iseg16 inject_seg16.dat 0.0136"])


def test_listing_with_conflicting_lines_fails():
    lines = ["  8000 : iseg16 a b dc 0 ac 0", "  8000 : iseg16 a c dc 0 ac 0"]
    with pytest.raises(DataError, match="twice"):
        read_listing(lines)


# SUM WITH ESTIMATES

def write_injection(path, freq, transfer, local_ohms):
    rows = [f"{f:.10e} {transfer:.10e} 0 {f:.10e} {local_ohms:.10e} 0\n" for f in freq]
    path.write_text("".join(rows))


def listing_lines(fingers):
    lines = ["  1 : r.x1.xr1.rbody top x1.sw x1.xr1:rbody_model w=1.4 l=50"]
    for k in range(fingers):
        lines.append(f"  2 : m.x1.x{k}.msky130_fd_pr__nfet_g5v0d10v5 x1.sw g 0 0 x1.x{k}:nhv_model l=0.5 w=20")
    lines += ["  3 : iinj 0 x1.sw dc 0 ac 0", "noise_candidate iinj inject.dat"]
    return lines


def switch_vectors(freq, resistor, drain_resistance, fingers):
    vectors = {"frequency": freq, "onoise_spectrum": [resistor] * len(freq),
               "onoise_r.x1.xr1.rbody": [resistor] * len(freq),
               "onoise_r.x1.xr1.rbody_thermal": [resistor] * len(freq)}
    for k in range(fingers):
        name = f"onoise.m.x1.x{k}.msky130_fd_pr__nfet_g5v0d10v5"
        vectors[name] = [math.nan] * len(freq)
        vectors[name + ".id"] = [math.nan] * len(freq)
        vectors[name + ".rd"] = [drain_resistance] * len(freq)
    return vectors


@pytest.mark.parametrize("fingers", [1, 2])
def test_switch_estimate_known_answer(tmp_path, fingers):
    freq = log_sweep()
    band = 1e5 - 10
    write_injection(tmp_path / "inject.dat", freq, transfer=200.0, local_ohms=50.0)
    lines = listing_lines(fingers)
    vectors = switch_vectors(freq, resistor=3e-9, drain_resistance=1e-9, fingers=fingers)
    rms, parts, estimated = total_noise(vectors, read_candidates(lines), read_listing(lines), tmp_path, 27.0)
    channel = 4 * BOLTZMANN * 300.15 / 50.0 * 200.0 ** 2
    expected = (3e-9 ** 2 + channel + fingers * 1e-9 ** 2) * band
    assert rms == pytest.approx(math.sqrt(expected), rel=1e-3, abs=0)
    assert sorted(source for source, _ in estimated.values()) == ["iinj"] * fingers
    assert sum(part for _, part in estimated.values()) == pytest.approx(channel * band, rel=1e-3, abs=0)


def test_sum_of_devices_both_orders():
    band = math.sqrt(1e5 - 10)
    freq = log_sweep()
    for a, b in ((4e-9, 3e-9), (3e-9, 4e-9)):
        vectors = {"frequency": freq, "onoise_spectrum": [math.hypot(a, b)] * len(freq),
                   "onoise_r.x1.ra": [a] * len(freq), "onoise_r.x1.ra_thermal": [a] * len(freq),
                   "onoise.m.x1.m2": [b] * len(freq), "onoise.m.x1.m2.id": [b] * len(freq)}
        rms, parts, estimated = total_noise(vectors, [], {}, ".", 27.0)
        assert rms == pytest.approx(5e-9 * band, rel=1e-3, abs=0)
        assert max(parts, key=parts.get) == ("r.x1.ra" if a > b else "m.x1.m2")
        assert estimated == {}


def test_nan_without_injection_fails(tmp_path):
    freq = log_sweep()
    lines = listing_lines(1)[:2]
    vectors = switch_vectors(freq, resistor=3e-9, drain_resistance=1e-9, fingers=1)
    with pytest.raises(DataError, match="no injection is across"):
        total_noise(vectors, read_candidates(lines), read_listing(lines), tmp_path, 27.0)


def test_nan_in_another_term_fails(tmp_path):
    freq = log_sweep()
    write_injection(tmp_path / "inject.dat", freq, transfer=200.0, local_ohms=50.0)
    lines = listing_lines(1)
    vectors = switch_vectors(freq, resistor=3e-9, drain_resistance=math.nan, fingers=1)
    with pytest.raises(DataError, match=r"\.rd is not finite"):
        total_noise(vectors, read_candidates(lines), read_listing(lines), tmp_path, 27.0)


def test_garbled_injection_file_fails(tmp_path):
    freq = log_sweep()
    path = tmp_path / "inject.dat"
    write_injection(path, freq[:-1], transfer=200.0, local_ohms=50.0)
    with pytest.raises(DataError, match="frequencies differ"):
        read_injection(path, freq)
    path.write_text("1.0e1 2.0e2 0 1.0e1 5.0e1\n")
    with pytest.raises(DataError):
        read_injection(path, [10.0])
    with pytest.raises(DataError):
        read_injection(tmp_path / "missing.dat", freq)


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tfrequency\tf\n"
                    "\t1\tonoise_r.r1\tv\nValues:\n 0\t10\n\t1e-9\n 1\t20\n")
    with pytest.raises(DataError):
        read_raw_ascii(path)
    with pytest.raises(DataError):
        read_raw_ascii(tmp_path / "missing.raw")


# GUARD

@pytest.mark.parametrize("log, code", [
    ("op point: VOUT 0.0012 V\nguard: operating point out of range, no figure\n", 0),
    ("op point: VOUT 2.5 V\n", 1),
])
def test_no_figure_without_raw(tmp_path, monkeypatch, capsys, log, code):
    """A guard's refusal withholds the figure quietly; a missing raw file without one fails."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    (tmp_path / "run.log").write_text(log)
    assert main(["noise_sum.py"]) == code
    assert "vout_uvrms" not in capsys.readouterr().out


# SWITCH DECKS THROUGH SIGNOFF

def run_estimate(spice, bench):
    folder, _ = spice(bench)
    log = (folder / "run.log").read_text().splitlines()
    vectors = read_raw_ascii(folder / "noise.raw")
    rms, parts, estimated = total_noise(vectors, read_candidates(log), read_listing(log), folder, 27.0)
    return folder, vectors, rms, parts, estimated


def test_switch_is_estimated(spice):
    folder, vectors, _, parts, estimated = run_estimate(spice, "noise_switch")
    device = "m.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5"
    assert list(estimated) == [device]
    source, channel = estimated[device]
    assert source == "iinj"
    transfer, conductance = read_injection(folder / "inject_sw.dat", vectors["frequency"])
    expected = integrate(vectors["frequency"], estimate(transfer, conductance, 27.0))
    assert channel == pytest.approx(expected, rel=1e-9, abs=0)
    assert parts[device] >= channel > 0.0


def test_switch_estimate_matches_equal_resistor(spice):
    folder, vectors, _, _, estimated = run_estimate(spice, "noise_switch")
    channel = math.sqrt(estimated["m.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5"][1])
    _, conductance = read_injection(folder / "inject_sw.dat", vectors["frequency"])
    folder, _ = spice("noise_switch_ref", params={"ron": f"{1 / conductance:.6g}"})
    reference = read_raw_ascii(folder / "noise.raw")
    resistor = math.sqrt(integrate(reference["frequency"], [v * v for v in reference["onoise_r.x1.rsw"]]))
    assert channel == pytest.approx(resistor, rel=0.1, abs=0)


def test_extracted_names_give_the_same_estimate(spice):
    _, _, schematic, _, whole = run_estimate(spice, "noise_switch")
    _, _, extracted, _, fingers = run_estimate(spice, "noise_switch_flat")
    assert sorted(fingers) == ["m.x1.x2.msky130_fd_pr__nfet_g5v0d10v5", "m.x1.x3.msky130_fd_pr__nfet_g5v0d10v5"]
    assert {source for source, _ in fingers.values()} == {"iinj"}
    switch = whole["m.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5"][1]
    assert sum(part for _, part in fingers.values()) == pytest.approx(switch, rel=0.05, abs=0)
    assert extracted == pytest.approx(schematic, rel=0.01, abs=0)
