import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from loopgain import margins, read_probe, unwrapped_phase
from noise_sum import integrate, is_good, read_listing, split_devices
from spicedata import DataError, read_columns, read_raw_ascii

CONFIG = "signoff/armor_rail.toml"
CONFIG_NAME = "armor_rail"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
LIMITS = "signoff/armor_rail.limits.toml"
TITLE = re.compile(r"^\* run at (\w+), ([-+\d.eE]+) V, ([-+\d.eE]+) C(?:, (.*))?$")
CELL_LINE = re.compile(r"^\* (ar_\w+)(?:, extracted by (\w+))?\s*$")
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
VOUT_GOOD = 2.45
FIGURE_SIZE = (6.4, 4.2)
DPI = 90


# SIGNOFF RUN FOLDERS

def spice_number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise DataError(f"not a SPICE number: {text!r}")
    scale = SUFFIXES[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def read_corners(path=LIMITS):
    """{corner name: process} of the [[corner]] tables of a limits file."""
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise DataError(f"cannot read {path}: {err}") from err
    if not corners or any("name" not in corner or "process" not in corner for corner in corners):
        raise DataError(f"{path}: no [[corner]] with a name and a process")
    return {corner["name"]: corner["process"] for corner in corners}


def corner_of_folder(folder, corners):
    """The corner whose name begins a run folder's name (signoff names folders CORNER_PARAM_VALUE...)."""
    name = Path(folder).name
    found = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not found:
        raise DataError(f"run folder {name} begins with no corner of {', '.join(corners)}")
    return max(found, key=len)


def read_deck(folder):
    """Process, supply, temperature and the last value of every .param in a run folder's run.sp."""
    path = Path(folder) / "run.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise DataError(f"cannot read {path}: {err}") from err
    title = TITLE.match(lines[0]) if lines else None
    if not title:
        raise DataError(f"{path}: first line is not signoff's '* run at PROCESS, V, C' title")
    params = {}
    for line in lines:
        if not line.lower().startswith(".param "):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[7:]):
            params[name.lower()] = value
    return {"process": title.group(1), "vdd": float(title.group(2)), "temp": float(title.group(3)),
            "params": params, "lines": lines}


def read_netlists(folder):
    """{cell: 'extracted by TOOL' or 'schematic'} from the header comments of a run's cells.spice."""
    path = Path(folder) / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise DataError(f"cannot read {path}: {err}") from err
    cells = {}
    for line in lines:
        found = CELL_LINE.match(line)
        if found:
            cells[found.group(1)] = f"extracted by {found.group(2)}" if found.group(2) else "schematic"
    if not cells:
        raise DataError(f"{path} names no cell of the macro")
    return cells


def joined(words, conjunction="and"):
    """Words of a list as a sentence says them: 'a', 'a and b', 'a, b and c'."""
    words = list(words)
    return f"{', '.join(words[:-1])} {conjunction} {words[-1]}" if len(words) > 1 else "".join(words)


def netlist_words(cells):
    """Short wording of a run's netlists, for example 'extracted ar_core and ar_limit, schematic ar_pass'."""
    groups = {}
    for cell, kind in sorted(cells.items()):
        groups.setdefault("extracted" if kind.startswith("extracted") else "schematic", []).append(cell)
    return ", ".join(f"{kind} {joined(names)}" for kind, names in groups.items())


def require_extracted_core(folder):
    cells = read_netlists(folder)
    if not cells.get("ar_core", "").startswith("extracted"):
        raise DataError(f"{folder}: ar_core was simulated from its schematic; rerun without --schematic "
                        "after make layout")
    return cells


def read_figures(folder, log="run.log"):
    """{name: [values]} of every 'name = number' line a run printed."""
    path = Path(folder) / log
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise DataError(f"cannot read {path}: {err}") from err
    figures = {}
    for line in lines:
        found = FIGURE_LINE.match(line.strip())
        if not found:
            continue
        try:
            value = float(found.group(2))
        except ValueError as err:
            raise DataError(f"{path}: garbled figure line: {line.strip()}") from err
        figures.setdefault(found.group(1), []).append(value)
    return figures


def one_figure(folder, name, log="run.log"):
    values = read_figures(folder, log).get(name, [])
    if len(values) != 1:
        raise DataError(f"{Path(folder) / log}: expected one '{name} = ...' line, found {len(values)}")
    if not math.isfinite(values[0]):
        raise DataError(f"{Path(folder) / log}: {name} is {values[0]}")
    return values[0]


def deck_matches(run, temp=None, **params):
    """Whether a run's deck was at this temperature, if given, and at these .param values."""
    if temp is not None and not math.isclose(run["temp"], temp, abs_tol=1e-9):
        return False
    return all(name in run["params"] and math.isclose(spice_number(run["params"][name]), value, rel_tol=1e-9)
               for name, value in params.items())


def find_run(runs, corners, bench, corner, temp=None, **params):
    """The one run folder of `signoff sim CONFIG BENCH` at this corner, temperature and parameters."""
    if corner not in corners:
        raise DataError(f"no corner {corner} among {', '.join(corners)}")
    base = Path(runs) / f"{CONFIG_NAME}.sim.{bench}" / "spec" / bench
    decks = sorted(base.glob("*/run.sp"))
    if not decks:
        raise DataError(f"no run of bench {bench} under {base}: run "
                        f"signoff sim {CONFIG} {bench} --corner {corner}")
    found = []
    for deck in decks:
        run = read_deck(deck.parent)
        if corner_of_folder(deck.parent, corners) != corner:
            continue
        if run["process"] != corners[corner]:
            raise DataError(f"{deck}: corner {corner} is process {corners[corner]}, the run used {run['process']}")
        if deck_matches(run, temp, **params):
            found.append(deck.parent)
    wanted = ", ".join([corner] + ([f"{temp:g} C"] if temp is not None else [])
                       + [f"{name}={value:g}" for name, value in params.items()])
    if len(found) != 1:
        raise DataError(f"{len(found)} runs of bench {bench} at {wanted} under {base}")
    return found[0]


def stamp(bench, folder, corner, extra=""):
    run = read_deck(folder)
    cells = require_extracted_core(folder)
    at = "".join(f" --at {name}" for name in extra.split()) if extra else ""
    return (f"signoff sim {CONFIG} {bench} --corner {corner}{at}\n"
            f"{corner}: {run['process']}, {run['vdd']:g} V, {run['temp']:g} C; {netlist_words(cells)}; "
            "generated by scripts/plots.py")


# CURVES

def psrr_curve(folder):
    """(frequency, PSRR in dB) from psrr.dat: VOUT's response to 1 V of AC on VIN."""
    rows = read_columns(Path(folder) / "psrr.dat", ncols=3)
    freq, psrr = [], []
    for row in rows:
        magnitude = math.hypot(row[1], row[2])
        if not (magnitude > 0.0 and math.isfinite(magnitude)):
            raise DataError(f"psrr.dat: response {magnitude!r} at {row[0]:g} Hz")
        freq.append(row[0])
        psrr.append(-20.0 * math.log10(magnitude))
    return freq, psrr


def loop_curve(folder):
    """(frequency, gain in dB, phase in degrees, phase margin, crossover) from loop.dat."""
    freq, gain = read_probe(str(Path(folder) / "loop.dat"))
    pm, ugf, _ = margins(freq, gain)
    return freq, [20.0 * math.log10(abs(g)) for g in gain], unwrapped_phase(gain), pm, ugf


def pwl_load(lines):
    """[(time, amps)] of the deck's Iload pwl source."""
    for line in lines:
        if line.lower().startswith("iload "):
            found = re.search(r"pwl\s*\(([^)]*)\)", line, re.IGNORECASE)
            if not found:
                raise DataError(f"Iload is not a pwl source: {line}")
            values = [spice_number(token) for token in found.group(1).split()]
            if len(values) < 4 or len(values) % 2:
                raise DataError(f"Iload pwl has an odd or short list: {line}")
            points = list(zip(values[0::2], values[1::2]))
            if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
                raise DataError(f"Iload pwl times do not rise: {line}")
            return points
    raise DataError("run.sp has no Iload line")


def step_curve(folder):
    """(time, VOUT, load) from step.dat and the run's Iload."""
    rows = read_columns(Path(folder) / "step.dat", ncols=2)
    points = pwl_load(read_deck(folder)["lines"])
    time = [row[0] for row in rows]
    load = []
    for t in time:
        k = 0
        while k < len(points) - 2 and t > points[k + 1][0]:
            k += 1
        (t0, i0), (t1, i1) = points[k], points[k + 1]
        share = min(max((t - t0) / (t1 - t0), 0.0), 1.0)
        load.append(i0 + share * (i1 - i0))
    return time, [row[1] for row in rows], load


def crossing(time, values, level):
    """First time at which values rise through level, interpolated between samples, or None."""
    for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]):
        if v0 < level <= v1:
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    return None


def foldback_curve(folder):
    """(load current, VOUT, printed figures) from foldback.dat (t vout t iout) and the run's log."""
    rows = read_columns(Path(folder) / "foldback.dat", ncols=4)
    current, vout = [row[3] for row in rows], [row[1] for row in rows]
    printed = {name: one_figure(folder, name) for name in ("ipeak_ma", "ishort_ma", "vout_end_v")}
    peak = max(current) * 1e3
    if not math.isclose(peak, printed["ipeak_ma"], rel_tol=1e-3):
        raise DataError(f"{folder}: foldback.dat peaks at {peak:.4g} mA, the run printed "
                        f"{printed['ipeak_ma']:.4g} mA")
    return current, vout, printed


def enable_curve(folder):
    """(time after EN rises, VOUT, VIN current drawn, printed figures) from enable.dat (t vout t i(vin) t en).

    EN rises where it crosses half the supply. ngspice gives i(vin) negative for current drawn from
    the supply, so the curve turns it round, and the printed inrush (the peak less the load) and enable
    time must then agree with the waveform.
    """
    rows = read_columns(Path(folder) / "enable.dat", ncols=6)
    run = read_deck(folder)
    if "iload" not in run["params"]:
        raise DataError(f"{Path(folder) / 'run.sp'} sets no iload")
    load = spice_number(run["params"]["iload"])
    time, vout, drawn = [row[0] for row in rows], [row[1] for row in rows], [-row[3] for row in rows]
    printed = {name: one_figure(folder, name) for name in ("inrush_ma", "enable_us")}

    start = crossing(time, [row[5] for row in rows], run["vdd"] / 2)
    good = crossing(time, vout, VOUT_GOOD)
    if start is None or good is None:
        raise DataError(f"{folder}: EN never rises or VOUT never reaches {VOUT_GOOD:g} V in enable.dat")
    if abs((good - start) * 1e6 - printed["enable_us"]) > 1.0:
        raise DataError(f"{folder}: enable.dat gives {(good - start) * 1e6:.4g} us from EN to VOUT "
                        f"{VOUT_GOOD:g} V, the run printed {printed['enable_us']:.4g} us")

    peak = max(drawn) * 1e3
    slack = 0.01 + 1e-3 * abs(printed["inrush_ma"])
    if not printed["inrush_ma"] - slack <= peak <= printed["inrush_ma"] + load * 1e3 + slack:
        raise DataError(f"{folder}: enable.dat peaks at {peak:.4g} mA drawn from VIN, the run printed an "
                        f"inrush of {printed['inrush_ma']:.4g} mA less a {load * 1e3:g} mA load")
    return [t - start for t in time], vout, drawn, printed


def vin_loss_curve(folder):
    """(time, VOUT, VIN, current out of the VIN pin, well, start of the fall, printed figures) from vin_loss.dat.

    The file holds t vout t vin t i(vin) t well t pg. ngspice gives i(vin) positive for current into the
    source's plus terminal, which is current out of the macro's VIN pin, so the macro must draw (a
    negative value) before the fall, and the printed peak must be the waveform's.
    """
    path = Path(folder) / "vin_loss.dat"
    rows = read_columns(path, ncols=10)
    if any(row[k] != row[0] for row in rows for k in (2, 4, 6, 8)):
        raise DataError(f"{path}: the time columns disagree")
    time, vout, vin = [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]
    out, well = [row[5] for row in rows], [row[7] for row in rows]
    printed = {"irev_ma": one_figure(folder, "irev_ma")}
    start = next((t for t, v in zip(time, vin) if v < 0.999 * vin[0]), None)
    if start is None or not vin[0] > 0.0:
        raise DataError(f"{path}: VIN never falls")

    if not out[0] < 0.0:
        raise DataError(f"{path}: i(vin) is {out[0]:.4g} A before the fall, so the macro does not draw from VIN "
                        "there; the sign is wrong")
    peak = max(out) * 1e3
    if abs(peak - printed["irev_ma"]) > 1e-3 * abs(printed["irev_ma"]) + 1e-3:
        raise DataError(f"{folder}: vin_loss.dat peaks at {peak:.4g} mA out of the VIN pin, the run printed "
                        f"{printed['irev_ma']:.4g} mA")
    return time, vout, vin, out, well, start, printed


def noise_curve(folder):
    """Frequency, ngspice's onoise_spectrum, and what that spectrum does with non-finite devices."""
    vectors = read_raw_ascii(str(Path(folder) / "noise.raw"))
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise DataError(f"noise.raw has no {name} vector")
    freq, spectrum = vectors["frequency"], vectors["onoise_spectrum"]
    if not is_good(spectrum):
        raise DataError("onoise_spectrum is not finite")
    devices = split_devices(vectors)
    if not devices:
        raise DataError("noise.raw lists no device")
    bad = sorted(device for device, (total, _) in devices.items() if not is_good(vectors[total]))
    return freq, spectrum, bad, spectrum_treatment(vectors, devices, bad)


def spectrum_treatment(vectors, devices, bad):
    """How onoise_spectrum treats the non-finite devices: 'none', 'dropped', 'parts' or 'negative'.

    The spectrum is compared, in power, with the sum of every finite device. A remainder near zero
    means those devices were left out, one near their finite parts means only the non-finite term was
    left out, and one below their finite parts means that term entered the total as a negative power.
    """
    if not bad:
        return "none"
    spectrum = vectors["onoise_spectrum"]
    finite = [0.0] * len(spectrum)
    for device, (total, _) in devices.items():
        if device not in bad:
            finite = [a + b * b for a, b in zip(finite, vectors[total])]
    parts = [0.0] * len(spectrum)
    for device in bad:
        for part in devices[device][1]:
            if is_good(vectors[part]):
                parts = [a + b * b for a, b in zip(parts, vectors[part])]
    remainder = [s * s - f for s, f in zip(spectrum, finite)]
    tolerance = [1e-9 * s * s for s in spectrum]
    if all(abs(r) <= t for r, t in zip(remainder, tolerance)):
        return "dropped"
    if all(abs(r - p) <= t for r, p, t in zip(remainder, parts, tolerance)):
        return "parts"
    if all(r < p - t for r, p, t in zip(remainder, parts, tolerance)):
        return "negative"
    raise DataError("onoise_spectrum matches no reading of the non-finite devices")


TREATMENT = {
    "none": "every device is finite, and the curve is the sign-off sum",
    "negative": "the curve includes the kit's negative channel noise of {devices}; "
                "sign-off replaces it by 4kTg|Z|^2",
    "dropped": "the curve leaves out {devices}; sign-off adds their finite terms and 4kTg|Z|^2",
    "parts": "the curve leaves out the channel noise of {devices}; sign-off adds 4kTg|Z|^2",
}


def switch_names(bad, listing):
    names = []
    for device in bad:
        fields = listing.get(device)
        short = re.sub(r"\.m?sky130_fd_pr__\w+$", "", device)
        names.append(f"{short} (gate on {fields[1]})" if fields and len(fields) > 1 else short)
    return ", ".join(names)


# FIGURES

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.4, "lines.linewidth": 1.2})
    return plt


def save(plt, figure, path, text, source):
    figure.text(0.01, 0.01, text, fontsize=6.5, va="bottom", ha="left", color="0.3")
    figure.savefig(path, dpi=DPI, metadata={"Software": "scripts/plots.py",
                                            "Description": f"Generated by scripts/plots.py from {source}"})
    plt.close(figure)


def plot_noise(folder, corner, path):
    freq, spectrum, bad, treatment = noise_curve(folder)
    listing = read_listing((Path(folder) / "run.log").read_text().splitlines()) if bad else {}
    plotted = math.sqrt(integrate(freq, [s * s for s in spectrum])) * 1e6
    signed = one_figure(folder, "vout_uvrms", "post.log")
    load = spice_number(read_deck(folder)["params"].get("iload", "nan"))
    note = TREATMENT[treatment].format(devices=switch_names(bad, listing))
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.91, bottom=0.27)
    axis.loglog(freq, [s * 1e9 for s in spectrum], color="C0", label="ngspice onoise_spectrum")
    axis.set_xlim(10, 1e5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise density (nV/rtHz)")
    axis.set_title(f"Output noise density at {load * 1e3:g} mA, code 16")
    axis.legend(loc="upper right")
    axis.text(0.02, 0.04, f"10 Hz to 100 kHz: curve {plotted:.2f} uV rms, sign-off figure {signed:.2f} uV rms",
              transform=axis.transAxes, fontsize=7)
    text = stamp("noise", folder, corner) + "\n" + note
    save(plt, figure, path, text, Path(folder) / "noise.raw")


def plot_psrr(folder, corner, path):
    freq, psrr = psrr_curve(folder)
    at_1k = one_figure(folder, "psrr_1k_db")
    load = spice_number(read_deck(folder)["params"].get("iload", "nan"))
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.91, bottom=0.22)
    axis.semilogx(freq, psrr, color="C0")
    axis.plot([1e3], [at_1k], "o", color="C3", markersize=4)
    axis.annotate(f"{at_1k:.1f} dB at 1 kHz", (1e3, at_1k), textcoords="offset points", xytext=(6, 6))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title(f"Power-supply rejection at {load * 1e3:g} mA, code 16")
    save(plt, figure, path, stamp("psrr", folder, corner), Path(folder) / "psrr.dat")


def plot_loop(folders, corner, path):
    plt = pyplot()
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    figure.subplots_adjust(left=0.11, right=0.97, top=0.93, bottom=0.18, hspace=0.08)
    esr = None
    for colour, (load, folder) in zip(("C0", "C3"), sorted(folders.items())):
        freq, gain, phase, pm, ugf = loop_curve(folder)
        printed = one_figure(folder, "pm_deg", "post.log")
        if abs(printed - pm) > 0.01:
            raise DataError(f"{folder}: loop.dat gives {pm:.3f} degrees, the run printed {printed:.3f}")
        esr = spice_number(read_deck(folder)["params"]["esr"])
        label = f"{load * 1e3:g} mA: {pm:.1f} deg at {ugf / 1e3:.3g} kHz"
        gain_axis.semilogx(freq, gain, color=colour, label=label)
        phase_axis.semilogx(freq, phase, color=colour)
        gain_axis.plot([ugf], [0.0], "o", color=colour, markersize=3)
    gain_axis.axhline(0.0, color="0.5", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.legend(loc="lower left", title="load: phase margin at crossover")
    gain_axis.set_title(f"Loop gain at both load ends, ESR {esr * 1e3:g} mohm")
    phase_axis.axhline(-180.0, color="0.5", linewidth=0.6)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    first = folders[min(folders)]
    loads = ",".join(f"{load:g}" for load in sorted(folders))
    text = stamp("stability", first, corner, f"iload={loads} esr={esr:g}")
    save(plt, figure, path, text, "loop.dat of each run")


def plot_step(folder, corner, path):
    time, vout, load = step_curve(folder)
    under = one_figure(folder, "undershoot_mv")
    over = one_figure(folder, "overshoot_mv")
    esr = spice_number(read_deck(folder)["params"]["esr"])
    plt = pyplot()
    figure, (vout_axis, load_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8),
                                                  gridspec_kw={"height_ratios": [3, 1]})
    figure.subplots_adjust(left=0.12, right=0.97, top=0.92, bottom=0.2, hspace=0.08)
    vout_axis.plot([t * 1e6 for t in time], vout, color="C0")
    vout_axis.set_ylabel("VOUT (V)")
    vout_axis.set_title(f"Load step 1 to 50 mA and back, 1 us edges, ESR {esr * 1e3:g} mohm")
    vout_axis.text(0.98, 0.05, f"undershoot {under:.1f} mV, overshoot {over:.1f} mV",
                   transform=vout_axis.transAxes, ha="right", fontsize=7)
    load_axis.plot([t * 1e6 for t in time], [i * 1e3 for i in load], color="C3")
    load_axis.set_ylabel("load (mA)")
    load_axis.set_xlabel("time (us)")
    save(plt, figure, path, stamp("load_step", folder, corner, f"esr={esr:g}"), Path(folder) / "step.dat")


def plot_foldback(folder, corner, path):
    current, vout, printed = foldback_curve(folder)
    at_peak = vout[current.index(max(current))]
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.91, bottom=0.22)
    axis.plot([i * 1e3 for i in current], vout, color="C0")
    axis.plot([printed["ipeak_ma"]], [at_peak], "o", color="C3", markersize=4)
    axis.annotate(f"limit {printed['ipeak_ma']:.1f} mA at {at_peak:.2f} V", (printed["ipeak_ma"], at_peak),
                  textcoords="offset points", xytext=(-8, -14), ha="right")
    axis.plot([printed["ishort_ma"]], [printed["vout_end_v"]], "o", color="C3", markersize=4)
    axis.annotate(f"short circuit {printed['ishort_ma']:.1f} mA", (printed["ishort_ma"], printed["vout_end_v"]),
                  textcoords="offset points", xytext=(-8, 6), ha="right")
    axis.set_xlim(left=0)
    axis.set_ylim(bottom=-0.05)
    axis.set_xlabel("load current (mA)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("VOUT against load current through the limit and fold-back")
    save(plt, figure, path, stamp("foldback", folder, corner), Path(folder) / "foldback.dat")


def plot_enable(folder, corner, path):
    time, vout, drawn, printed = enable_curve(folder)
    run = read_deck(folder)
    load = spice_number(run["params"]["iload"])
    span = 3 * max(printed["enable_us"], 20.0)
    plt = pyplot()
    figure, (vout_axis, current_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    figure.subplots_adjust(left=0.12, right=0.97, top=0.92, bottom=0.2, hspace=0.08)
    vout_axis.plot([t * 1e6 for t in time], vout, color="C0")
    vout_axis.plot([printed["enable_us"]], [VOUT_GOOD], "o", color="C3", markersize=4)
    vout_axis.annotate(f"above {VOUT_GOOD:g} V after {printed['enable_us']:.1f} us",
                       (printed["enable_us"], VOUT_GOOD), textcoords="offset points", xytext=(8, -12))
    vout_axis.set_ylabel("VOUT (V)")
    vout_axis.set_title(f"Enable at {run['temp']:g} C into 1 uF and {load * 1e3:g} mA, EN rising at 0 us")
    current_axis.plot([t * 1e6 for t in time], [i * 1e3 for i in drawn], color="C3")
    current_axis.text(0.98, 0.85, f"inrush {printed['inrush_ma']:.1f} mA (peak less the load)",
                      transform=current_axis.transAxes, ha="right", fontsize=7)
    current_axis.set_ylabel("VIN current drawn (mA)")
    current_axis.set_xlabel("time after EN rises (us)")
    current_axis.set_xlim(-0.1 * span, span)
    extra = f"temp={run['temp']:g} iload={load:g}"
    save(plt, figure, path, stamp("enable_start", folder, corner, extra), Path(folder) / "enable.dat")


def plot_vin_loss(folder, corner, path):
    time, vout, vin, out, well, start, printed = vin_loss_curve(folder)
    run = read_deck(folder)
    if "tfall" not in run["params"]:
        raise DataError(f"{Path(folder) / 'run.sp'} sets no tfall")
    tfall = spice_number(run["params"]["tfall"])
    micro = [t * 1e6 for t in time]
    at_peak = micro[out.index(max(out))]
    plt = pyplot()
    figure, (volt_axis, current_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8),
                                                     gridspec_kw={"height_ratios": [3, 2]})
    figure.subplots_adjust(left=0.12, right=0.97, top=0.92, bottom=0.2, hspace=0.08)
    volt_axis.plot(micro, vin, color="0.5", label="VIN")
    volt_axis.plot(micro, vout, color="C0", label="VOUT")
    volt_axis.plot(micro, well, color="C2", linestyle="--", label="pass well")
    volt_axis.set_ylabel("voltage (V)")
    volt_axis.legend(loc="center right")
    volt_axis.set_title(f"VIN falls from {vin[0]:g} to 0 V in {tfall * 1e6:g} us at {run['temp']:g} C, "
                        "1 uF and 1 mA, EN tied to VIN")
    current_axis.plot(micro, [i * 1e3 for i in out], color="C3")
    current_axis.plot([at_peak], [printed["irev_ma"]], "o", color="C3", markersize=4)
    current_axis.annotate(f"peak {printed['irev_ma']:.2f} mA out of the VIN pin", (at_peak, printed["irev_ma"]),
                          textcoords="offset points", xytext=(8, -4), va="top")
    current_axis.set_ylabel("VIN pin current out (mA)")
    current_axis.set_xlabel("time (us)")
    current_axis.set_xlim((start - 2e-6) * 1e6, min(time[-1], start + tfall + 18e-6) * 1e6)
    extra = f"temp={run['temp']:g} tfall={tfall:g}"
    save(plt, figure, path, stamp("vin_loss", folder, corner, extra), Path(folder) / "vin_loss.dat")


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("--runs", default="build/signoff", help="where signoff sim leaves its folders")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--limits", default=LIMITS)
    args = parser.parse_args(argv[1:])
    out = Path(args.out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        corners = read_corners(args.limits)
        figures = [
            ("noise_density", plot_noise, find_run(args.runs, corners, "noise", args.corner)),
            ("psrr", plot_psrr, find_run(args.runs, corners, "psrr", args.corner)),
            ("loop_gain", plot_loop, {load: find_run(args.runs, corners, "stability", args.corner, iload=load,
                                                     esr=0.01) for load in (1e-4, 0.05)}),
            ("load_step", plot_step, find_run(args.runs, corners, "load_step", args.corner, esr=0.01)),
            ("foldback", plot_foldback, find_run(args.runs, corners, "foldback", args.corner)),
            ("enable", plot_enable, find_run(args.runs, corners, "enable_start", args.corner, temp=125,
                                             iload=1e-3)),
            ("vin_loss", plot_vin_loss, find_run(args.runs, corners, "vin_loss", args.corner, temp=125,
                                                 tfall=1e-6)),
        ]
        for name, plot, runs in figures:
            plot(runs, args.corner, out / f"{name}.png")
    except (DataError, OSError) as err:
        print(f"plots: {err}", file=sys.stderr)
        return 1
    for name, _, _ in figures:
        print(f"wrote {out / name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
