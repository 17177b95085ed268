import argparse
import csv
import fnmatch
import hashlib
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from plots import (corner_of_folder, deck_matches, joined, netlist_words, read_corners, read_deck, read_figures,
                   read_netlists)
from spicedata import DataError
from trim_spread import COLUMNS as SPREAD_COLUMNS

TYPICAL = "tt"
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
PIN_FIELDS = ("name", "type", "level", "function")
STATE_FIELDS = [("en", "EN"), ("vin", "VIN"), ("vref", "VREF"), ("reverse", "VIN against VOUT"),
                ("pass", "Pass device"), ("well", "Pass well"), ("ramp", "Soft-start ramp")]
CURVES = [
    ("noise_density.png", "noise", "Output noise density at 10 mA and code 16"),
    ("psrr.png", "psrr", "Power-supply rejection at 10 mA and code 16"),
    ("loop_gain.png", "stability", "Loop gain and phase at 0.1 and 50 mA, ESR 10 mohm"),
    ("load_step.png", "load_step", "Load step from 1 to 50 mA and back with 1 us edges, ESR 10 mohm"),
    ("foldback.png", "foldback", "VOUT against load current through the current limit and fold-back"),
    ("enable.png", "enable_start", "VOUT and VIN current after EN rises at 125 C into 1 uF and a 1 mA load"),
    ("vin_loss.png", "vin_loss", "VOUT, VIN-pin current and pass well as VIN falls to 0 V in 1 us at 125 C, "
     "1 uF and 1 mA"),
]
DRAWN = [("ar_core", "core_run"), ("ar_limit", "limit_run")]
SHORT = {"rshort": 0.05}
PROTECTION = [
    # heading, bench, figure, lines a run prints, parameters, both ends
    ("Current limit at VOUT 2.0 V (mA)", "limit", "ilim_ma", 2, {}, True),
    ("Short circuit (mA)", "short", "ishort_ma", 1, SHORT, False),
    ("Dissipation in a short (W)", "short", "pdiss_w", 1, SHORT, False),
    ("Enable inrush (mA)", "enable_start", "inrush_ma", 1, {"iload": 1e-3}, False),
    ("Enable time at 1 mA (us)", "enable_start", "enable_us", 1, {"iload": 1e-3}, False),
    ("Enable time at 50 mA (us)", "enable_start", "enable_us", 1, {"iload": 0.05}, False),
    ("Restart inrush (mA)", "restart", "restart_ma", 1, {}, False),
    ("Ripple limiting into 1 ohm (mV)", "short", "ripple_mv", 1, {"rshort": 1}, False),
]
OWN = "own"
SUPERVISOR = [
    # figure, conditions, row, parameters (OWN: the corner's own supply and temperature)
    ("Lock-out, VIN rising", "VIN 0 to 3.6 V at 1 V/ms, EN tied to VIN, 1 mA; VIN where SSE rises",
     "uvlo_rising", {}),
    ("Lock-out, VIN falling", "VIN 3.6 to 1.5 V at 1 V/ms; VIN where SSE falls", "uvlo_falling", {}),
    ("Lock-out hysteresis", "rising less falling threshold", "uvlo_hysteresis", {}),
    ("EN filter, falling edge", "EN falling to SSE falling, 50 ohm load", "en_filter_fall", {}),
    ("EN filter, rising edge", "EN rising to SSE rising, 50 ohm load", "en_filter_rise", {}),
    ("Lowest VOUT, EN glitch", "EN low for 1 us with 100 ns edges, 50 ohm load", "en_glitch", {}),
    ("Reverse current, 1 us fall", "peak out of the VIN pin as VIN falls to 0 V in 1 us, 1 uF, 1 mA",
     "reverse_current", {"tfall": 1e-6}),
    ("Reverse current, 10 us fall", "the same with a 10 us fall", "reverse_current", {"tfall": 1e-5}),
    ("Reverse leakage", "VIN held at 0 V, VOUT held at 2.55 V, EN low; out of the VIN pin",
     "reverse_leakage", {"rvin": 1}),
    ("VIN left open", "VIN open through 1 Mohm, VOUT held at 2.55 V, EN low; VIN's level",
     "reverse_open_vin", {"rvin": 1e6}),
    ("Inrush after a brown-out to 1.0 V", "VIN at 1.0 V for 1 ms, back in 10 us; peak less the 1 mA load",
     "brownout_inrush", {"vsag": 1.0}),
    ("Inrush after a brown-out to 2.0 V", "the same at 2.0 V", "brownout_inrush", {"vsag": 2.0}),
    ("Inrush after a late VREF", "VREF steps 0 to 0.8 V 2 ms after VIN and EN; peak less the 1 mA load",
     "vref_late", {"vref_final": 0.8}),
    ("Shutdown current", "EN low, VOUT held at 0 V, each corner's own supply and temperature",
     "shutdown_current", OWN),
]


# READERS

def read_limits(path, key="spec"):
    """[[spec]] rows of a TOML file, in file order."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise DataError(f"cannot read {path}: {err}") from err
    rows = data.get(key, [])
    for row in rows:
        if "name" not in row or "figure" not in row or "." not in row["figure"]:
            raise DataError(f"{path}: a [[{key}]] row lacks its name or BENCH.NAME figure")
    return rows


def read_pins(path):
    """(paragraph, [(name, type, level, function)]) of the pin file, the pins in the macro's port order."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise DataError(f"cannot read {path}: {err}") from err
    paragraph = data.get("description")
    if not isinstance(paragraph, str) or not paragraph.strip():
        raise DataError(f"{path} has no description")
    pins = []
    for number, pin in enumerate(data.get("pin", []), 1):
        if sorted(pin) != sorted(PIN_FIELDS) or not all(isinstance(pin[key], str) and pin[key].strip()
                                                         for key in PIN_FIELDS):
            raise DataError(f"{path}: pin {number} needs {', '.join(PIN_FIELDS)} and nothing else")
        pins.append(tuple(pin[key].strip() for key in PIN_FIELDS))
    names = [pin[0] for pin in pins]
    if not pins or len(set(names)) != len(names):
        raise DataError(f"{path} names no pin, or one pin twice")
    return " ".join(paragraph.split()), pins


def read_states(path):
    """[(cells in STATE_FIELDS order)] of the state table file."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise DataError(f"cannot read {path}: {err}") from err
    keys = [key for key, _ in STATE_FIELDS]
    if sorted(data) != ["state"] or not isinstance(data["state"], list):
        raise DataError(f"{path} must hold [[state]] tables and nothing else")
    states = []
    for number, state in enumerate(data["state"], 1):
        if sorted(state) != sorted(keys) or not all(isinstance(state[key], str) and state[key].strip()
                                                    for key in keys):
            raise DataError(f"{path}: state {number} needs {', '.join(keys)} and nothing else")
        states.append(tuple(" ".join(state[key].split()) for key in keys))
    inputs = [state[:4] for state in states]
    if not states or len(set(inputs)) != len(inputs):
        raise DataError(f"{path} gives no state, or the same inputs twice")
    return states


def read_notes(path, rows):
    """{row name: note} of the note file, in file order; each note names one of the rows given."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise DataError(f"cannot read {path}: {err}") from err
    if sorted(data) != ["note"] or not isinstance(data["note"], list):
        raise DataError(f"{path} must hold [[note]] tables and nothing else")
    notes = {}
    for number, note in enumerate(data["note"], 1):
        if sorted(note) != ["row", "text"] or not all(isinstance(note[key], str) and note[key].strip()
                                                      for key in ("row", "text")):
            raise DataError(f"{path}: note {number} needs row and text and nothing else")
        if note["row"] not in rows:
            raise DataError(f"{path}: note {number} names {note['row']}, which is not a row of the datasheet")
        if note["row"] in notes:
            raise DataError(f"{path} gives row {note['row']} two notes")
        notes[note["row"]] = " ".join(note["text"].split())
    return notes


def number_or_none(text, where):
    text = text.strip()
    if not text:
        return None
    try:
        value = float(text)
    except ValueError as err:
        raise DataError(f"{where}: {text!r} is not a number") from err
    if not math.isfinite(value):
        raise DataError(f"{where}: {text!r} is not finite")
    return value


def read_table(path):
    """{about text: cells} from signoff's spec/table.md."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as err:
        raise DataError(f"cannot read {path}: {err}") from err
    if len(lines) < 2:
        raise DataError(f"{path} holds no table")

    def cells(line, number):
        if not (line.startswith("|") and line.endswith("|")):
            raise DataError(f"{path}:{number}: not a table line: {line}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if cells(lines[0], 1) != TABLE_COLUMNS:
        raise DataError(f"{path}: header is not {' | '.join(TABLE_COLUMNS)}")
    if not all(set(cell) <= set("-:") and cell for cell in cells(lines[1], 2)):
        raise DataError(f"{path}:2: no separator line")
    table = {}
    for number, line in enumerate(lines[2:], 3):
        row = cells(line, number)
        if len(row) != len(TABLE_COLUMNS):
            raise DataError(f"{path}:{number}: {len(row)} cells, expected {len(TABLE_COLUMNS)}")
        entry = dict(zip(TABLE_COLUMNS, row))
        for column in ("Worst", "Least", "Greatest"):
            entry[column] = number_or_none(entry[column], f"{path}:{number}")
        if not entry["Status"]:
            raise DataError(f"{path}:{number}: no status")
        if entry["Row"] in table:
            raise DataError(f"{path}:{number}: row '{entry['Row']}' appears twice")
        table[entry["Row"]] = entry
    return table


def read_csv(path, columns, missing=""):
    """(line number, fields) of a CSV file under the given header, each row with exactly its fields."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as err:
        raise DataError(f"cannot read {path} ({err.strerror}){missing}") from err
    if not rows or [field.strip() for field in rows[0]] != columns:
        raise DataError(f"{path}: header is not {','.join(columns)}")
    found = []
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != len(columns):
            raise DataError(f"{path}:{number}: {len(row)} fields, expected {len(columns)}")
        found.append((number, [field.strip() for field in row]))
    return found


def read_values(path):
    """{row: [(where, value, unit, netlist)]} from signoff's spec/values.csv."""
    values = {}
    for number, (name, where, text, unit, netlist) in read_csv(path, VALUES_COLUMNS):
        value = number_or_none(text, f"{path}:{number}")
        if not name or not where or value is None:
            raise DataError(f"{path}:{number}: row, where and value must all be given")
        values.setdefault(name, []).append((where, value, unit, netlist))
    if not values:
        raise DataError(f"{path} holds no value")
    return values


def read_pending(path):
    """[(key, reason)] of signoff/pending."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise DataError(f"cannot read {path}: {err}") from err
    pending = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2 or not fields[1].strip():
            raise DataError(f"{path}:{number}: a pending row needs a key and a reason")
        pending.append((fields[0], fields[1].strip()))
    return pending


def read_spread(path):
    """[{corner, draws, mean_mv, sigma_mv, worst_mv}] from the tester task's summary.csv."""
    spread = []
    for number, row in read_csv(path, SPREAD_COLUMNS, ": the tester task's spread run has not written it"):
        corner = row[0]
        numbers = [number_or_none(field, f"{path}:{number}") for field in row[1:]]
        if not corner or None in numbers:
            raise DataError(f"{path}:{number}: every field must be given")
        draws, mean, sigma, worst = numbers
        if draws != int(draws) or draws < 1:
            raise DataError(f"{path}:{number}: draws must be a positive whole number")
        if sigma < 0:
            raise DataError(f"{path}:{number}: negative sigma")
        spread.append({"corner": corner, "draws": int(draws), "mean_mv": mean, "sigma_mv": sigma,
                       "worst_mv": worst})
    if not spread:
        raise DataError(f"{path} holds no corner")
    return spread


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise DataError(f"cannot read {path}: {err}") from err
    for key in ("name", "verdict", "figures", "inputs"):
        if key not in report:
            raise DataError(f"{path} has no {key}")
    return report


def changed_inputs(report, root):
    """Inputs of a run whose files are now missing or differ from what the run read."""
    changed = []
    for name, digest in sorted(report["inputs"].items()):
        try:
            now = hashlib.sha256((Path(root) / name).read_bytes()).hexdigest()
        except OSError:
            now = None
        if now != digest:
            changed.append(name)
    return changed


def subckt_ports(path, name):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise DataError(f"cannot read {path}: {err}") from err
    for line in lines:
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise DataError(f"{path} has no subcircuit {name}")


# SELECTION

def corner_of(where):
    return where.split()[0]


def summarize(entries):
    """Least and greatest with where they occur, and the typical-corner values, of one row."""
    if not entries:
        return None
    least = min(entries, key=lambda entry: entry[1])
    greatest = max(entries, key=lambda entry: entry[1])
    typical = [entry[1] for entry in entries if corner_of(entry[0]) == TYPICAL]
    corners = []
    for entry in entries:
        if corner_of(entry[0]) not in corners:
            corners.append(corner_of(entry[0]))
    return {"min": least[1], "min_where": least[0], "max": greatest[1], "max_where": greatest[0],
            "typical": typical, "corners": corners}


def pending_reason(pending, config, row):
    key = f"{config}:spec:{row}"
    for pattern, reason in pending:
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


def row_status(status, reason, stretch):
    """met, reported, not measured, unmet or pending: never 'met' unless signoff printed it."""
    suffix = " (stretch)" if stretch else ""
    if reason is not None:
        return f"pending: {reason}"
    if status.startswith("met"):
        return "met" + suffix
    if status.startswith("measured"):
        return "reported, no limit"
    if status.startswith("not measured"):
        return "not measured"
    return f"unmet{suffix}: signoff reads '{status}'"


def limit_words(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def figure(value):
    return f"{value:.5g}" if value is not None else "—"


def typical_words(values):
    if not values:
        return "—"
    if len(values) == 1:
        return figure(values[0])
    return f"{figure(min(values))} to {figure(max(values))}"


# RUN FOLDERS

def logic_benches(path):
    """Benches of a configuration that simulate no cell of the macro (the trim logic's)."""
    try:
        with open(path, "rb") as handle:
            benches = tomllib.load(handle).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise DataError(f"cannot read {path}: {err}") from err
    return {bench["name"] for bench in benches if "no_corners" in bench and "cell" not in bench}


def bench_netlist(run, bench, logic=()):
    """Wording of the netlists that every run folder of a bench used, or None if it never ran."""
    if bench in logic:
        return "logic, no transistors"
    kinds = {netlist_words(read_netlists(path.parent))
             for path in sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))}
    if len(kinds) > 1:
        raise DataError(f"runs of bench {bench} used different netlists: {sorted(kinds)}")
    if not kinds:
        return None
    words = kinds.pop()
    return f"model against {words}" if bench == "model" else words


def run_cells(run, benches):
    """{cell: netlist kinds} over every run folder of these benches."""
    cells = {}
    for bench in benches:
        for path in sorted((Path(run) / "spec" / bench).glob("*/cells.spice")):
            for cell, kind in read_netlists(path.parent).items():
                cells.setdefault(cell, set()).add(kind)
    return cells


def benches_netlist(run, benches):
    """Wording of the benches and the netlists they used, in one phrase where they agree."""
    words = {bench: bench_netlist(run, bench) for bench in benches}
    if len(set(words.values())) == 1:
        return f"benches {joined(benches)}, {words[benches[0]]}"
    return joined(f"bench {bench} on {words[bench]}" for bench in benches)


def corner_conditions(path):
    """{corner: (supply, temperature)} of the [[corner]] tables of a limits file."""
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle)["corner"]
        return {corner["name"]: (float(corner["vdd"]), float(corner["temp"])) for corner in corners}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as err:
        raise DataError(f"cannot read the corners of {path}: {err}") from err


def printed_figures(run, corners, bench, name, count=1, own=None, **params):
    """[(corner, where, values)] of a figure that each run of a bench at these parameters prints count times.

    Every corner must have a run, and the runs come in corner, temperature and supply order. With own
    ({corner: (supply, temperature)}) only the runs at each corner's own supply and temperature count.
    signoff runs a deck once for each row that names it, so folders with the same deck are one run.
    """
    base = Path(run) / "spec" / bench
    folders = sorted(path.parent for path in base.glob("*/run.log"))
    if not folders:
        raise DataError(f"no run folder of bench {bench} under {Path(run) / 'spec'}")
    found, decks = [], {}
    for folder in folders:
        deck = read_deck(folder)
        corner = corner_of_folder(folder, corners)
        if not deck_matches(deck, **params):
            continue
        if own is not None and not (math.isclose(deck["vdd"], own[corner][0], abs_tol=1e-9)
                                    and math.isclose(deck["temp"], own[corner][1], abs_tol=1e-9)):
            continue
        values = read_figures(folder).get(name, [])
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise DataError(f"{folder / 'run.log'}: expected {count} finite '{name} = ...' "
                            f"line{'s' if count > 1 else ''}, found {len(values)}")
        same = decks.setdefault(tuple(deck["lines"]), (folder, values))
        if same[0] != folder:
            if same[1] != values:
                raise DataError(f"{same[0]} and {folder} ran the same deck and printed different {name}")
            continue
        where = f"{corner}, {deck['vdd']:g} V, {deck['temp']:g} C"
        found.append(((list(corners).index(corner), deck["temp"], deck["vdd"]), corner, where, values))
    missing = [corner for corner in corners if corner not in {entry[1] for entry in found}]
    if missing:
        at = "".join(f", {key}={value:g}" for key, value in params.items())
        at += ", at the corners' own supply and temperature" if own is not None else ""
        raise DataError(f"bench {bench}{at} has no run at {joined(missing)} under {base}")
    return [entry[1:] for entry in sorted(found)]


def supervisor_figures(run, corners, own, rows, values):
    """[(figure, conditions, row, unit, summary)] of SUPERVISOR, each checked against the row's values.

    The figures of one row, over all its entries, must be the values that signoff gives the row, so
    that the section and the table of rows cannot part.
    """
    rows = {row["name"]: row for row in rows}
    figures, printed = [], {}
    for heading, conditions, name, params in SUPERVISOR:
        if name not in rows:
            raise DataError(f"no configuration names the row {name}")
        bench, figure_name = rows[name]["figure"].split(".", 1)
        if params == OWN:
            found = printed_figures(run, corners, bench, figure_name, own=own)
        else:
            found = printed_figures(run, corners, bench, figure_name, **params)
        entries = [(corner, value) for corner, _, found_values in found for value in found_values]
        printed.setdefault(name, []).extend(value for _, value in entries)
        figures.append((heading, conditions, name, rows[name].get("unit", ""), summarize(entries)))
    for name, found in printed.items():
        given = sorted(value for _, value, _, _ in values.get(name, []))
        if len(given) != len(found) or not all(math.isclose(a, b, rel_tol=1e-4, abs_tol=1e-12)
                                               for a, b in zip(sorted(found), given)):
            raise DataError(f"row {name}: the supervisor section reads {len(found)} values from the run "
                            f"folders and values.csv gives {len(given)}, or they differ")
    return figures


def corner_spans(found):
    """{corner: (least, greatest)} of every value printed at each corner."""
    spans = {}
    for corner, _, values in found:
        low, high = spans.get(corner, (math.inf, -math.inf))
        spans[corner] = (min(low, *values), max(high, *values))
    return spans


# DOCUMENT

def row_lines(rows, table, values, pending, run, config, logic, marks):
    """The table of the rows given; a row in marks gets its note's number after its conditions."""
    lines = ["| Row | Conditions | Limit | Min | Typ (tt) | Max | Unit | Worst at | Bench, corners | Netlist "
             "| Status |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name, bench = row["name"], row["figure"].split(".")[0]
        entry = table.get(row.get("about", ""))
        about = row.get("about", "") + (f" (note {marks[name]})" if name in marks else "")
        summary = summarize(values.get(name, []))
        if entry is None and not values.get(name):
            lines.append(f"| {name} | {about} | {limit_words(row)} | — | — | — | "
                         f"{row.get('unit', '')} | — | {bench}, not run | not simulated | not in the sign-off run |")
            continue
        if entry is None:
            raise DataError(f"row {name} has values in values.csv but is not in table.md")
        status = row_status(entry["Status"], pending_reason(pending, config, name), row.get("stretch", False))
        netlist = bench_netlist(run, bench, logic) if summary else None
        if summary and bench in logic:
            where, runs = "—", f"{bench}, no analog corner"
        elif summary:
            where = entry["Where"] or "—"
            runs = f"{bench}, {'/'.join(summary['corners'])}"
            if row.get("samples"):
                runs += f", {row['samples']} samples"
        else:
            where, runs = "—", f"{bench}, not run"
        lines.append(
            f"| {name} | {about} | {limit_words(row)} | "
            f"{figure(summary['min']) if summary else '—'} | "
            f"{typical_words(summary['typical']) if summary else '—'} | "
            f"{figure(summary['max']) if summary else '—'} | {row.get('unit', '')} | {where} | {runs} | "
            f"{netlist or 'not simulated'} | {status} |")
    return lines


def note_lines(rows, notes, marks):
    """The notes of the rows given, numbered as their rows are marked, to stand below their table."""
    return [f"Note {marks[row['name']]}, {row['name']}: {notes[row['name']]}"
            for row in rows if row["name"] in notes]


def corner_words(path):
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle)["corner"]
        words = []
        for corner in corners:
            extra = "".join(f", {key} {corner[key]}" for key in ("res", "cap") if key in corner)
            words.append(f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, "
                         f"{corner['temp']:g} C{extra})")
    except (OSError, KeyError, tomllib.TOMLDecodeError) as err:
        raise DataError(f"cannot read the corners of {path}: {err}") from err
    return joined(words)


def netlist_note(cells):
    """Sentences on the Netlist column, from the cells that the run's benches simulated."""
    extracted = sorted(cell for cell, kinds in cells.items() if any(kind.startswith("extracted") for kind in kinds))
    tools = sorted({kind.split()[-1] for kinds in cells.values() for kind in kinds if kind.startswith("extracted")})
    schematic = sorted(cell for cell, kinds in cells.items() if kinds == {"schematic"})
    words = ["The Netlist column says what each bench simulated."]
    if extracted:
        words.append(f"An extracted {joined(extracted, 'or')} is {joined(tools)}'s extraction of its drawn layout, "
                     "with its devices and wiring capacitance.")
    if schematic:
        one = len(schematic) == 1
        words.append(f"signoff's own table calls these rows \"on the schematic\" because {joined(schematic)} "
                     f"{'has' if one else 'have'} no layout and {'is' if one else 'are'} always simulated from "
                     f"{'its schematic' if one else 'their schematics'}.")
    return " ".join(words)


def protection_lines(columns, corners):
    lines = ["| Corner | " + " | ".join(heading for heading, _, _ in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    for corner in corners:
        cells = []
        for _, both, spans in columns:
            low, high = spans[corner]
            cells.append(f"{figure(low)} to {figure(high)}" if both else figure(high))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def state_lines(states):
    lines = ["| " + " | ".join(heading for _, heading in STATE_FIELDS) + " |",
             "|---" * len(STATE_FIELDS) + "|"]
    lines.extend("| " + " | ".join(state) + " |" for state in states)
    return lines


def supervisor_lines(figures):
    lines = ["| Figure | Conditions | Min | Typ (tt) | Max | Unit | Row |",
             "|---|---|---|---|---|---|---|"]
    for heading, conditions, row, unit, summary in figures:
        lines.append(f"| {heading} | {conditions} | {figure(summary['min'])} | {typical_words(summary['typical'])} | "
                     f"{figure(summary['max'])} | {unit} | {row} |")
    return lines


def build(args):
    run = Path(args.run)
    limits = read_limits(args.limits)
    own = [row for row in read_limits(args.config) if row["name"] not in {r["name"] for r in limits}]
    table = read_table(run / "spec" / "table.md")
    values = read_values(run / "spec" / "values.csv")
    pending = read_pending(args.pending)
    report = read_report(run / "report.json")
    drawn = {cell: read_report(Path(getattr(args, option)) / "report.json") for cell, option in DRAWN}
    config = report["name"]

    known = {row["name"] for row in limits + own}
    strays = sorted(set(values) - known)
    if strays:
        raise DataError(f"values.csv has rows that no configuration names: {', '.join(strays)}")

    changed = changed_inputs(report, ".") + [f"{name} (drawn area)" for cell_report in drawn.values()
                                             for name in changed_inputs(cell_report, ".")]
    absent = [row["name"] for row in limits + own if row.get("about", "") not in table]
    if absent:
        changed.append(f"{args.config} (rows not in the run: {', '.join(absent)})")
    if changed and not args.allow_changed:
        raise DataError("files changed since the sign-off run: " + ", ".join(changed)
                        + "; rerun signoff run on every configuration")
    areas = {}
    for cell, option in DRAWN:
        cell_run, gds = Path(getattr(args, option)), f"build/layout/{cell}.gds"
        if report["inputs"].get(gds) != drawn[cell]["inputs"].get(gds):
            raise DataError(f"{run / 'report.json'} and {cell_run / 'report.json'} read different {gds}")
        areas[cell] = drawn[cell]["figures"].get(f"{cell}.area_um2")
        if not isinstance(areas[cell], (int, float)) or not areas[cell] > 0:
            raise DataError(f"{cell_run / 'report.json'} gives no {cell}.area_um2")

    pin_text, pins = read_pins(args.pins)
    ports = subckt_ports(args.macro, "armor_rail")
    if ports != [pin[0] for pin in pins]:
        raise DataError(f"armor_rail's ports are {' '.join(ports)}, {args.pins} has "
                        f"{' '.join(pin[0] for pin in pins)}")

    states = read_states(args.states)
    notes = read_notes(args.notes, [row["name"] for row in limits + own])
    corners = read_corners(args.limits)
    shutdown = printed_figures(run, corners, "shutdown", "ishdn_ua", temp=125, vdd=3.6)
    leakage = printed_figures(run, corners, "shutdown", "leak_ua", temp=125, vdd=3.6)
    supervisor = supervisor_figures(run, corners, corner_conditions(args.limits), limits + own, values)
    supervisor_benches = list(dict.fromkeys(row["figure"].split(".")[0] for row in limits + own
                                            if row["name"] in {name for _, _, name, _ in SUPERVISOR}))
    protection = [(heading, both, corner_spans(printed_figures(run, corners, bench, name, count, **params)))
                  for heading, bench, name, count, params, both in PROTECTION]
    shorts = printed_figures(run, corners, "short", "pdiss_w", **SHORT)
    dissipation = max((values[0], where) for _, where, values in shorts)
    protection_benches = list(dict.fromkeys(bench for _, bench, _, _, _, _ in PROTECTION))
    spread = None
    if args.spread is not None:
        spread = read_spread(args.spread)
    for picture in [f"{cell}_layout.png" for cell, _ in DRAWN] + [name for name, _, _ in CURVES]:
        if not (Path(args.doc) / picture).is_file():
            raise DataError(f"{Path(args.doc) / picture} is missing: run make plots (or make layout-png)")

    logic = logic_benches(args.config)
    row_benches = dict.fromkeys(row["figure"].split(".")[0] for row in limits + own)
    return {
        "limits": limits, "own": own, "table": table, "values": values, "pending": pending, "run": run,
        "config": config, "report": report, "drawn": drawn, "changed": changed, "areas": areas,
        "pin_text": pin_text, "pins": pins, "states": states, "notes": notes, "corners": corners,
        "shutdown": shutdown, "leakage": leakage, "spread": spread, "supervisor": supervisor,
        "supervisor_netlist": benches_netlist(run, supervisor_benches),
        "protection": protection, "dissipation": dissipation,
        "shutdown_netlist": bench_netlist(run, "shutdown"),
        "protection_netlist": benches_netlist(run, protection_benches), "logic": logic,
        "cells": run_cells(run, [bench for bench in row_benches if bench not in logic]),
        "args": args,
    }


def render(data):
    args = data["args"]
    run_command = f"signoff run {args.config}"
    command = "python3 scripts/datasheet.py" + "".join(
        f" {flag}" for flag, on in (("--allow-changed", args.allow_changed),
                                    ("--no-spread", args.spread is None)) if on)
    out = []
    add = out.append

    add("# ARMOR-RAIL datasheet")
    add("")
    add(f"*Generated by `{command}` (make datasheet) from {data['run']}/spec/table.md, "
        f"{data['run']}/spec/values.csv, {data['run']}/report.json and the run folders beside them, "
        + "".join(f"{Path(getattr(args, option)) / 'report.json'}, " for _, option in DRAWN)
        + f"{args.limits}, {args.config}, {args.pending}, {args.pins}, {args.states}, {args.notes}"
        + (f" and {args.spread}" if data["spread"] is not None else "")
        + ". Edit the generator, not this file.*")
    add("")

    add("## Description")
    add("")
    add("ARMOR-RAIL is a 2.5 V, 50 mA low-noise PMOS LDO hard macro with a 5-bit production output trim, "
        "for automotive sensor-interface chips on a 3.3 V rail. It is built in SKY130 with the 5 V devices. "
        "It runs from VIN of 2.75 to 3.6 V over -40 to 125 C and drives 0.1 to 50 mA into an off-macro "
        "1 uF capacitor with 10 mohm to 0.3 ohm of ESR. A 0.800 V reference arrives through 10 kohm, and "
        "VOUT is VREF (1 + R1/R2) with R1:R2 = 17:8 at the mid code.")
    add("")
    add("A beta-multiplier bias with a start-up branch feeds a native-NMOS error amplifier with a PMOS "
        "mirror load. A native source follower drives the gate of the pfet_g5v0d10v5 pass array, and the "
        "output pole is dominant. A 47 pF MIM feed-forward capacitor across R1 pulls the noise gain towards "
        "unity above about 20 kHz and adds phase lead near crossover. Five binary segments of R2, each "
        "shorted by an nfet_g5v0d10v5 switch, trim VOUT by about +/-5 %. The trim pins drive the switches "
        "directly, and the macro holds no registers.")
    add("")
    add("A current limiter takes a copy of the pass current from a sense device in the pass array, one "
        "finger at 1/1500 of the array's width, and holds the sense drain at VOUT so that the copy stays "
        "true in dropout. It compares the copy with a reference that a native follower draws from the bias "
        "through a resistor, and pulls the pass gate towards VIN when the copy is the greater. Below that "
        "trip it draws nothing from the pass gate. A native switch that follows VOUT adds a second resistor "
        "to the reference as VOUT rises from about 0.1 to 1.0 V, so the limit folds back as VOUT falls "
        "into a short. After the supervisor's soft-start enable rises the reference climbs with a ramp on a "
        "15 pF MIM capacitor, which gives the soft start. The enable's fall empties the ramp, and a loss of "
        "VIN empties it too, through a junction that needs no supply.")
    add("")
    add("A supervisor filters EN, holds the macro off below an undervoltage lock-out and until VREF is "
        "present, and turns the pass device off and switches its well to VOUT when VIN falls below VOUT.")
    add("")
    add("The core ar_core (bias, amplifier, buffer, the divider with its switches and capacitor, and a "
        "40 uA no-load bleeder) and the limiter ar_limit (sense conveyor, reference with its fold-back "
        "switch, soft-start ramp and comparator) are drawn and extracted. The pass array ar_pass, with its "
        "sense device, is a schematic with estimated gate and drain wiring, and the supervisor ar_guard is "
        "a schematic.")
    add("")

    add("## Pins")
    add("")
    add(data["pin_text"])
    add("")
    add("| Pin | Type | Level | Function |")
    add("|---|---|---|---|")
    for pin in data["pins"]:
        add("| " + " | ".join(pin) + " |")
    add("")

    add("## Electrical characteristics")
    add("")
    add(f"Every figure below was printed by `{run_command}` (verdict {data['report']['verdict']}) at "
        f"its row's corners, {corner_words(args.limits)}, with the temperatures, supplies, loads, ESR and "
        "mismatch samples that the row names. Min and max are taken over all of them, and Typ over the "
        "values at tt, given as a range where the row has several there. Worst at is where signoff "
        "judges the row.")
    add("")
    add(netlist_note(data["cells"]))
    add("")
    noted = [row["name"] for row in data["limits"] + data["own"] if row["name"] in data["notes"]]
    marks = {name: number for number, name in enumerate(noted, 1)}
    add("### Rows of the specification")
    add("")
    out.extend(row_lines(data["limits"], data["table"], data["values"], data["pending"], data["run"],
                         data["config"], data["logic"], marks))
    add("")
    for line in note_lines(data["limits"], data["notes"], marks):
        add(line)
        add("")
    if data["own"]:
        add("### Further rows of the design")
        add("")
        out.extend(row_lines(data["own"], data["table"], data["values"], data["pending"], data["run"],
                             data["config"], data["logic"], marks))
        add("")
        for line in note_lines(data["own"], data["notes"], marks):
            add(line)
            add("")

    add("## Enable and shutdown")
    add("")
    add("Once the supervisor enables the core, the bias leaves its zero state through the start-up branch, "
        "the amplifier and buffer currents flow and the buffer's pull-up releases the pass gate, while the "
        "limiter's soft start sets how fast VOUT rises. With EN low the bias, amplifier and buffer are off, "
        "the pass gate is pulled to the well and the soft-start ramp is held empty, so the pass device is "
        "off and VOUT falls with the load. The divider stays on VOUT.")
    add("")
    add(f"The shutdown bench holds EN low and VOUT at 0 V at 3.6 V and 125 C (`{run_command}`, bench "
        f"shutdown, {data['shutdown_netlist']}). VIN current is the whole macro's, the supervisor's "
        "reverse comparator included, and the leakage is the pass device's drain current into VOUT.")
    add("")
    add("| Corner | VIN current (uA) | Pass leakage (uA) |")
    add("|---|---|---|")
    leakage = {where: values[0] for _, where, values in data["leakage"]}
    for _, where, values in data["shutdown"]:
        add(f"| {where} | {figure(values[0])} | {figure(leakage[where])} |")
    add("")

    add("## Protection")
    add("")
    add("In normal operation the limiter is off. Below its trip it draws no current from the pass gate, "
        "so the loop alone sets PG and no row of the specification sees the limiter.")
    add("")
    add("When the load asks for more than the limit, the limiter pulls PG towards VIN and the pass device "
        "carries the limit while VOUT falls. As VOUT falls below about 1.0 V the limit folds back, and with "
        "VOUT shorted to GND it sits at its floor, which bounds the dissipation of a short. The limit loop "
        "runs from PG through the pass and sense devices and back, not through the output capacitor, and "
        "the short_recovery rows above give VOUT once a short is removed.")
    add("")
    add("While the supervisor holds the soft start off (EN low, VIN below the lock-out or VREF absent), "
        "the limiter's reference is held at zero. Once it is released the reference ramps up, so the "
        "output capacitor charges at the ramped limit instead of through a fully-on pass device. A loss of "
        "VIN empties the ramp without a supply, so when VIN returns the macro starts with the same soft "
        "start as at an enable.")
    add("")
    add(f"The table gives the worst of each figure over the runs at each corner, at both temperature ends "
        f"(`{run_command}`, {data['protection_netlist']}). The current limit is held with VOUT pulled "
        "to 2.0 V through the load, at the corner's supply and again at 2.75 V, and is given as its least "
        "and greatest, since both bound it. The short is 50 mohm from VOUT to GND for 1 ms, and its "
        "dissipation is the pass device's, the VIN current times VIN less VOUT. Both inrush figures are "
        "the peak VIN current less a 1 mA load into 1 uF, when EN rises with VIN present and when VIN "
        "returns in 100 us after 5 ms at 0 V with EN tied to VIN. Enable time runs from EN rising to VOUT "
        "above 2.45 V, with a 1 mA load and with a 50 mA constant-current load. Ripple is VOUT peak to "
        "peak over the last 200 us of limiting into 1 ohm.")
    add("")
    out.extend(protection_lines(data["protection"], data["corners"]))
    add("")
    power, where = data["dissipation"]
    add(f"The macro has no thermal shutdown yet. A sustained short dissipates up to {figure(power)} W in "
        f"the pass device ({where}, bench short). The integrator must keep the junction within its rating "
        "at that dissipation, given the package's thermal resistance and the highest ambient.")
    add("")

    add("## Supervisor")
    add("")
    add("The supervisor ar_guard decides when the macro may run, and the core and the limiter see only its "
        "outputs. SSE, the soft-start enable, releases the limiter's ramp and is high when EN, after its "
        "filter, is high, VIN is above the undervoltage lock-out and VREF is present. ENI, with its "
        "complement ENB, enables the bias, amplifier and buffer, and is SSE with VIN above VOUT as well.")
    add("")
    add("EN passes through an RC of the kit's high-resistance poly and a MIM capacitor into a Schmitt "
        "trigger, so lows and highs of EN shorter than 2 us are ignored and those longer than 20 us always "
        "act. The lock-out compares a divided VIN with VREF itself, with hysteresis, and its divider is cut "
        "off while EN is low. VREF counts as present above about 0.6 V, against a coarse reference from the "
        "supervisor's own bias, which runs on the filtered EN. A macro whose VREF arrives late therefore "
        "waits with the ramp empty and then starts through the soft start.")
    add("")
    add("A common-gate comparator watches VIN against VOUT, and two full-swing switches hold the pass "
        "array's well, with the wells of the devices on PG, at the higher of the two. When VIN falls more "
        "than about 8 mV below VOUT, the comparator turns the pass device off through ENI and moves the "
        "well to VOUT. The charged output then drives no steady current back into VIN, only a short pulse "
        "while the pass device turns off (reverse current below). SSE stays high, so the ramp keeps its "
        "charge and the pass device returns as soon as VIN is above VOUT again. The comparator and the "
        "well switches also run with EN low, and the shutdown current includes them.")
    add("")
    add(f"The macro's states follow from its inputs as below ({args.states}). The lock-out's thresholds "
        "are given with the figures after the table.")
    add("")
    out.extend(state_lines(data["states"]))
    add("")
    add(f"The figures below were printed by `{run_command}` at every corner and at -40 and 125 C, except the "
        f"shutdown current, which is taken at each corner's own supply and temperature "
        f"({data['supervisor_netlist']}). Min and max are taken over all the runs of a figure and Typ over "
        "those at tt, as in the rows above, and the Row column names the row that holds the figure to its "
        "limit.")
    add("")
    out.extend(supervisor_lines(data["supervisor"]))
    add("")
    add("A VIN sag that stays above the lock-out and returns fast is a line step in dropout and not a "
        "restart. SSE stays high and the ramp full, so the fully-on pass device lets VOUT follow VIN down. "
        "When VIN comes back, the output takes C dVIN/dt (1 uF at 0.125 V/us is 125 mA) until the loop "
        "regulates again. That current is bounded by the current limit (row current_limit) and not by the "
        "soft start. The brownout_inrush row holds only for sags below the lock-out, to 1.0 and 2.0 V, "
        "where SSE falls and the ramp is emptied, and no bench of this run measures a sag above it.")
    add("")

    add("## Output trim")
    add("")
    add("Each die is trimmed once, at 27 C, and keeps its code over supply and temperature:")
    add("")
    add("1. Hold VIN at 3.3 V, EN high and the load at 1 mA.")
    add("2. Apply code 16 and measure VOUT.")
    add("3. Apply codes 8 and 24 and measure VOUT at each, which gives the step of the divider.")
    add("4. Solve for the code on the divider's ratio, since VOUT goes as 1 + R1/R2 and not linearly in "
        "the code, and apply it.")
    add("5. Measure the neighbouring code towards 2.500 V and keep whichever of the two is nearer.")
    add("")
    add("The vout_trimmed row above applies this procedure on the transistors at every corner and mismatch "
        "sample and then measures VOUT at the row's supply and temperature, and vout_untrimmed gives the "
        "error at code 16 before trim.")
    add("")
    add("On the production tester the procedure is the SystemVerilog task trim_die (tester/trim_tester.sv). "
        "Its arithmetic is rtl/trim_solver.sv, which takes VOUT at codes 8, 16 and 24 in steps of 100 uV, "
        "solves on the divider's ratio in exact integers and names the neighbour to try. The task reads VOUT "
        "once more at the kept code and rejects the die when that reading lies outside a window narrower than "
        "the limit by the drift of trimmed VOUT over supply and temperature and by the meter's error, or when "
        "the solve puts the code past either end of the range. The logic rows "
        "above give its self-checking bench, its reset test and its routed timing on sky130hd. The "
        "trimmed_cosim row runs the same task in Icarus through d_cosim on the transistor mismatch samples "
        "at tt.")
    add("")
    if data["spread"] is not None:
        add(f"The tester task's run on the real-number model gives the residual spread after trim below "
            f"({args.spread}, written by make trim-spread). The same seeded input offsets are drawn at "
            f"every corner, with the model's parameters from the model bench at that corner, and the residual "
            f"is VOUT after trim less 2.500 V. These figures come from the model.")
        add("")
        add("| Corner | Draws | Mean (mV) | Sigma (mV) | Worst (mV) |")
        add("|---|---|---|---|---|")
        for entry in data["spread"]:
            add(f"| {entry['corner']} | {entry['draws']} | {figure(entry['mean_mv'])} | "
                f"{figure(entry['sigma_mv'])} | {figure(entry['worst_mv'])} |")
    else:
        reason = next((text for key, text in data["pending"] if key == "tester_task"),
                      "no pending row names the tester task")
        add(f"The residual spread of the tester task on the model is not given, because "
            f"{args.spread_path} was not read. The pending list gives the reason: {reason}.")
    add("")

    add("## Layout")
    add("")
    for cell, _ in DRAWN:
        area = data["areas"][cell]
        add(f"The drawn {cell} measures {area:,.0f} um2 ({area / 1e6:.4f} mm2), from the layout as "
            f"`signoff run {Path(args.config).parent / (cell + '.toml')}` reports it ({cell}.area_um2, "
            f"verdict {data['drawn'][cell]['verdict']}).")
        add("")
    add("The pass array is not drawn and is not included.")
    add("")
    add(" ".join(f"![drawn {cell}]({cell}_layout.png)" for cell, _ in DRAWN))
    add("")

    add("## Curves")
    add("")
    add("Each curve comes from one `signoff sim` run at tt with the drawn cells extracted, and names its "
        "command and netlists on the figure.")
    add("")
    for picture, bench, caption in CURVES:
        add(f"![{caption}]({picture})")
        add("")
        add(f"*{caption}, bench {bench}.*")
        add("")

    add("## Sources")
    add("")
    if data["changed"]:
        add("These inputs have changed since the sign-off run, so the figures above are from the earlier "
            "files: " + ", ".join(data["changed"]) + ".")
    else:
        add("Every input that the sign-off runs read is unchanged since they ran.")
    add("")
    return "\n".join(out)


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("--run", default="build/signoff/armor_rail")
    parser.add_argument("--core-run", default="build/signoff/ar_core")
    parser.add_argument("--limit-run", default="build/signoff/ar_limit")
    parser.add_argument("--limits", default="signoff/armor_rail.limits.toml")
    parser.add_argument("--config", default="signoff/armor_rail.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--macro", default="ip/armor_rail.spice")
    parser.add_argument("--pins", default="doc/datasheet_pins.toml")
    parser.add_argument("--states", default="doc/datasheet_states.toml")
    parser.add_argument("--notes", default="doc/datasheet_notes.toml")
    parser.add_argument("--spread", default="build/trim_spread/summary.csv")
    parser.add_argument("--no-spread", action="store_true",
                        help="write the residual spread as not given instead of failing without it")
    parser.add_argument("--allow-changed", action="store_true",
                        help="accept inputs changed since the run, and list them")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv[1:])
    args.spread_path = args.spread
    if args.no_spread:
        args.spread = None
    try:
        text = render(build(args))
        Path(args.out).write_text(text)
    except (DataError, OSError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
