import hashlib
import json
import shutil

import pytest

from conftest import CASES, ROOT
from datasheet import (OWN, SUPERVISOR, DataError, bench_netlist, changed_inputs, corner_conditions, corner_spans,
                       limit_words, logic_benches, main, netlist_note, pending_reason, printed_figures, read_limits,
                       read_notes, read_pending, read_pins, read_spread, read_states, read_table, read_values, row_status,
                       run_cells, subckt_ports, summarize, supervisor_figures, typical_words)

RUN = CASES / "datasheet_run" / "armor_rail"
CORE_RUN = CASES / "datasheet_run" / "ar_core"
LIMIT_RUN = CASES / "datasheet_run" / "ar_limit"
CORNERS = {"tt": "tt", "slow": "ss", "fast": "ff"}
PICTURES = ["ar_core_layout.png", "ar_limit_layout.png", "noise_density.png", "psrr.png", "loop_gain.png",
            "load_step.png", "foldback.png", "enable.png", "vin_loss.png"]
OWN_CONDITIONS = {"tt": (3.3, 27.0), "slow": (2.75, -40.0), "fast": (3.6, 125.0)}


# SIGNOFF TABLE

def test_table_known_answer():
    table = read_table(RUN / "spec" / "table.md")
    assert len(table) == 17
    row = table["VOUT after power-up, mid code"]
    assert (row["Worst"], row["Least"], row["Greatest"]) == (2.47, 2.47, 2.53)
    assert row["Where"] == "slow" and row["Status"] == "met on the schematic"
    empty = table["model against the transistors"]
    assert empty["Least"] is None and empty["Status"] == "not measured"


def test_table_garbled_fails():
    with pytest.raises(DataError, match="7 cells"):
        read_table(CASES / "datasheet_table_garbled.md")
    with pytest.raises(DataError):
        read_table(CASES / "datasheet_values_header.csv")


# VALUES

def test_values_known_answer():
    values = read_values(RUN / "spec" / "values.csv")
    assert [entry[1] for entry in values["function"]] == [2.5, 2.47, 2.53]
    assert values["light_load_vout"][0] == ("tt temp=-40", 2.501, "V", "schematic")


@pytest.mark.parametrize("reader, name, message", [
    (read_values, "datasheet_values_garbled.csv", "not a number"),
    (read_values, "datasheet_values_short.csv", "4 fields"),
    (read_values, "datasheet_values_header.csv", "header"),
    (read_values, "datasheet_missing.csv", "cannot read"),
    (read_pins, "datasheet_pins_garbled.toml", "pin 3 needs"),
    (read_pins, "datasheet_pins_twice.toml", "one pin twice"),
    (read_pins, "datasheet_pins_missing.toml", "cannot read"),
    (read_pins, "datasheet_values_garbled.csv", "cannot read"),
    (read_states, "datasheet_states_garbled.toml", "state 2 needs en, vin, vref, reverse, pass, well, ramp"),
    (read_states, "datasheet_states_twice.toml", "the same inputs twice"),
    (read_states, "datasheet_states_extra.toml", r"\[\[state\]\] tables and nothing else"),
    (read_states, "datasheet_states_cut.toml", "cannot read"),
    (read_states, "datasheet_states_missing.toml", "cannot read"),
])
def test_bad_input_fails(reader, name, message):
    with pytest.raises(DataError, match=message):
        reader(CASES / name)


# NOTES

NOTED_ROWS = ["function", "noise", "light_load_vout"]


def test_notes_known_answer():
    notes = read_notes(CASES / "datasheet_notes.toml", NOTED_ROWS)
    assert notes == {"light_load_vout": "Case note on a further row.", "noise": "Case note on noise, over two lines."}


@pytest.mark.parametrize("name, message", [
    ("datasheet_notes_garbled.toml", "note 1 needs row and text and nothing else"),
    ("datasheet_notes_unknown.toml", "note 1 names absent_row, which is not a row"),
    ("datasheet_notes_twice.toml", "gives row noise two notes"),
    ("datasheet_notes_extra.toml", r"\[\[note\]\] tables and nothing else"),
    ("datasheet_notes_cut.toml", "cannot read"),
    ("datasheet_notes_missing.toml", "cannot read"),
])
def test_notes_bad_input_fails(name, message):
    with pytest.raises(DataError, match=message):
        read_notes(CASES / name, NOTED_ROWS)


def test_note_file_of_the_macro():
    limits = read_limits(ROOT / "signoff" / "armor_rail.limits.toml")
    own = read_limits(ROOT / "signoff" / "armor_rail.toml")
    notes = read_notes(ROOT / "doc" / "datasheet_notes.toml", [row["name"] for row in limits + own])
    assert "at a 1 mA load and at each corner's own supply" in notes["model_agreement"]


# MIN, TYP AND MAX

def test_summary_known_answer():
    entries = [("tt", 2.50, "V", ""), ("slow", 2.47, "V", ""), ("fast", 2.53, "V", "")]
    summary = summarize(entries)
    assert (summary["min"], summary["min_where"]) == (2.47, "slow")
    assert (summary["max"], summary["max_where"]) == (2.53, "fast")
    assert summary["typical"] == [2.50]
    assert summary["corners"] == ["tt", "slow", "fast"]


def test_summary_either_order():
    forward = [("slow", 1.0, "", ""), ("fast", 3.0, "", ""), ("tt", 2.0, "", "")]
    backward = list(reversed(forward))
    for entries in (forward, backward):
        summary = summarize(entries)
        assert (summary["min"], summary["min_where"]) == (1.0, "slow")
        assert (summary["max"], summary["max_where"]) == (3.0, "fast")
        assert summary["typical"] == [2.0]


def test_summary_negative_values():
    summary = summarize([("tt sample 1", -3.0, "", ""), ("fast sample 1", 11.6, "", ""),
                         ("tt sample 2", 6.9, "", "")])
    assert summary["min"] == -3.0 and summary["max"] == 11.6
    assert typical_words(summary["typical"]) == "-3 to 6.9"


def test_typical_words():
    assert typical_words([2.4959]) == "2.4959"
    assert typical_words([2.5144, 2.5013]) == "2.5013 to 2.5144"
    assert typical_words([]) == "—"


def test_summary_of_nothing():
    assert summarize([]) is None


def test_limit_words():
    assert limit_words({"min": 2.45, "max": 2.55}) == "2.45 to 2.55"
    assert limit_words({"min": 45}) == "at least 45"
    assert limit_words({"max": 150}) == "at most 150"
    assert limit_words({}) == "none"


def test_status_words():
    assert row_status("met on the schematic", None, False) == "met"
    assert row_status("met on the schematic (stretch)", None, True) == "met (stretch)"
    assert row_status("measured on the schematic (stretch)", None, True) == "reported, no limit"
    assert row_status("not measured", None, False) == "not measured"
    assert row_status("not measured", "not built yet", False) == "pending: not built yet"
    assert row_status("met on the schematic", "still open", False) == "pending: still open"
    assert row_status("missed on the schematic", None, False).startswith("unmet")


def test_pending_rows():
    pending = read_pending(CASES / "datasheet_pending")
    assert pending_reason(pending, "armor_rail", "model_agreement") == "not built yet: the model bench"
    assert pending_reason(pending, "armor_rail", "noise") is None
    assert pending_reason([("armor_rail:spec:flow_*", "no flow")], "armor_rail", "flow_hold") == "no flow"
    with pytest.raises(DataError, match="key and a reason"):
        read_pending(CASES / "datasheet_pending_garbled")


# TESTER SPREAD

def test_spread_known_answer():
    spread = read_spread(CASES / "datasheet_summary.csv")
    assert [entry["corner"] for entry in spread] == ["tt", "slow", "fast"]
    assert spread[1] == {"corner": "slow", "draws": 500, "mean_mv": -0.3, "sigma_mv": 2.4, "worst_mv": -7.9}


@pytest.mark.parametrize("name, message", [
    ("datasheet_summary_garbled.csv", "not a number"),
    ("datasheet_summary_header.csv", "header"),
    ("datasheet_summary_draws.csv", "whole number"),
    ("datasheet_summary_missing.csv", "spread run has not written it"),
])
def test_spread_bad_input_fails(name, message):
    with pytest.raises(DataError, match=message):
        read_spread(CASES / name)


# CHANGED INPUTS

def test_changed_inputs():
    name = "tests/cases/datasheet_limits.toml"
    digest = hashlib.sha256((CASES / "datasheet_limits.toml").read_bytes()).hexdigest()
    root = CASES.parent.parent
    assert changed_inputs({"inputs": {name: digest}}, root) == []
    assert changed_inputs({"inputs": {name: "0" * 64}}, root) == [name]
    assert changed_inputs({"inputs": {"tests/cases/datasheet_gone.toml": digest}}, root) == [
        "tests/cases/datasheet_gone.toml"]


# PINS

def test_pins_known_answer():
    paragraph, pins = read_pins(CASES / "datasheet_pins.toml")
    assert paragraph == "Case paragraph on the pins, over two lines."
    assert len(pins) == 10
    assert pins[1] == ("VOUT", "output", "2.5 V", "Case output")


def test_pin_file_names_the_macro_ports():
    _, pins = read_pins(ROOT / "doc" / "datasheet_pins.toml")
    assert [pin[0] for pin in pins] == subckt_ports(ROOT / "ip" / "armor_rail.spice", "armor_rail")


# STATES

def test_states_known_answer():
    states = read_states(CASES / "datasheet_states.toml")
    assert states == [("high", "above", "present", "above", "case regulating", "VIN", "case runs, then full"),
                      ("low", "any", "any", "above", "case off", "VIN", "case empty")]


def test_state_file_of_the_macro():
    states = read_states(ROOT / "doc" / "datasheet_states.toml")
    assert states[0][4] == "regulating" and states[0][5] == "VIN"
    reverse = [state for state in states if state[3].startswith("below")]
    assert len(reverse) == 1 and reverse[0][5] == "VOUT" and reverse[0][6].startswith("kept")


# PROTECTION FIGURES

def test_printed_figures_by_parameters():
    short = printed_figures(RUN, CORNERS, "short", "ishort_ma", rshort=0.05)
    assert [(corner, where) for corner, where, _ in short] == [
        ("tt", "tt, 3.3 V, -40 C"), ("tt", "tt, 3.3 V, 125 C"), ("slow", "slow, 2.75 V, -40 C"),
        ("fast", "fast, 3.6 V, -40 C"), ("fast", "fast, 3.6 V, 125 C")]
    assert [values for _, _, values in short] == [[121], [104], [85.7186], [118], [139]]
    ripple = printed_figures(RUN, CORNERS, "short", "ripple_mv", rshort=1)
    assert [values[0] for _, _, values in ripple] == [0.8, 1e-5, 2.6]
    light = printed_figures(RUN, CORNERS, "enable_start", "enable_us", iload=1e-3)
    heavy = printed_figures(RUN, CORNERS, "enable_start", "enable_us", iload=0.05)
    assert len(light) == 5 and [values[0] for _, _, values in heavy] == [240.1, 410, 150.2]


def test_limit_printed_at_both_supplies():
    limit = printed_figures(RUN, CORNERS, "limit", "ilim_ma", 2)
    assert limit[0] == ("tt", "tt, 3.3 V, -40 C", [182.5, 131])
    with pytest.raises(DataError, match="expected 1 finite 'ilim_ma = ...' line, found 2"):
        printed_figures(RUN, CORNERS, "limit", "ilim_ma")


def test_printed_figures_missing_corner_fails():
    with pytest.raises(DataError, match="rshort=0.5 has no run at tt, slow and fast"):
        printed_figures(RUN, CORNERS, "short", "ishort_ma", rshort=0.5)
    with pytest.raises(DataError, match="no run folder of bench foldback"):
        printed_figures(RUN, CORNERS, "foldback", "ipeak_ma")


def test_corner_spans_either_order():
    found = [("tt", "", [182.5, 131.0]), ("tt", "", [149.0, 96.5]), ("fast", "", [201.0]), ("fast", "", [236.0])]
    for entries in (found, list(reversed(found))):
        assert corner_spans(entries) == {"tt": (96.5, 182.5), "fast": (201.0, 236.0)}


# SUPERVISOR FIGURES

def test_corner_conditions():
    assert corner_conditions(CASES / "datasheet_limits.toml") == OWN_CONDITIONS
    with pytest.raises(DataError, match="cannot read the corners"):
        corner_conditions(CASES / "datasheet_pins.toml")


def test_shutdown_runs_by_supply_and_temperature():
    hot = printed_figures(RUN, CORNERS, "shutdown", "ishdn_ua", temp=125, vdd=3.6)
    assert hot == [("tt", "tt, 3.6 V, 125 C", [0.0039]), ("slow", "slow, 3.6 V, 125 C", [0.0031]),
                   ("fast", "fast, 3.6 V, 125 C", [0.0053])]
    own = printed_figures(RUN, CORNERS, "shutdown", "ishdn_ua", own=OWN_CONDITIONS)
    assert own == [("tt", "tt, 3.3 V, 27 C", [0.0021]), ("slow", "slow, 2.75 V, -40 C", [0.0009]),
                   ("fast", "fast, 3.6 V, 125 C", [0.0053])]


def test_same_deck_printing_otherwise_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    edit_log(run / "spec" / "shutdown" / "fast" / "run.log", "ishdn_ua = 0.0053", "ishdn_ua = 0.0106")
    with pytest.raises(DataError, match="ran the same deck and printed different ishdn_ua"):
        printed_figures(run, CORNERS, "shutdown", "ishdn_ua", temp=125, vdd=3.6)


def supervisor(run=RUN):
    rows = read_limits(CASES / "datasheet_config.toml")
    values = read_values(run / "spec" / "values.csv")
    return {heading: (row, unit, summary) for heading, _, row, unit, summary in
            supervisor_figures(run, CORNERS, OWN_CONDITIONS, rows, values)}


def spans(summary):
    return summary["min"], summary["typical"], summary["max"]


def test_supervisor_known_answer():
    figures = supervisor()
    assert len(figures) == len(SUPERVISOR)
    assert figures["Reverse current, 1 us fall"][:2] == ("reverse_current", "mA")
    assert spans(figures["Reverse current, 1 us fall"][2]) == (1.62, [2.41], 3.15)
    assert spans(figures["Reverse current, 10 us fall"][2]) == (0.71, [0.93], 1.07)
    assert spans(figures["Lock-out, VIN rising"][2]) == (2.478, [2.501, 2.489], 2.512)
    assert spans(figures["Lock-out hysteresis"][2]) == (146, [149, 146], 151)
    assert spans(figures["EN filter, falling edge"][2]) == (4.4, [5.9], 8.6)
    assert spans(figures["EN filter, rising edge"][2]) == (4.7, [6.3], 8.1)
    assert spans(figures["Reverse leakage"][2]) == (6.3e-05, [0.0011], 0.0032)
    assert spans(figures["VIN left open"][2]) == (6.2e-05, [0.0021], 0.0031)
    assert spans(figures["Inrush after a brown-out to 1.0 V"][2]) == (39.5, [48.2], 61.3)
    assert spans(figures["Inrush after a brown-out to 2.0 V"][2]) == (39.1, [47.9], 60.8)
    assert spans(figures["Inrush after a late VREF"][2]) == (41.0, [50.3], 65.9)
    assert spans(figures["Shutdown current"][2]) == (0.0009, [0.0021], 0.0053)
    assert [params for _, _, row, params in SUPERVISOR if row == "shutdown_current"] == [OWN]


def swap_figures(run, first, second, name):
    logs = [run / "spec" / folder / "run.log" for folder in (first, second)]
    texts = [log.read_text() for log in logs]
    lines = [next(line for line in text.splitlines() if line.startswith(f"{name} = ")) for text in texts]
    logs[0].write_text(texts[0].replace(lines[0], lines[1]))
    logs[1].write_text(texts[1].replace(lines[1], lines[0]))


def test_supervisor_either_order(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    swap_figures(run, "vin_loss/slow_temp_-40_tfall_1e-06", "vin_loss/fast_temp_125_tfall_1e-06", "irev_ma")
    swap_figures(run, "en_glitch/tt_temp_125", "en_glitch/slow_temp_-40", "filter_fall_us")
    figures = supervisor(run)
    assert spans(figures["Reverse current, 1 us fall"][2]) == (1.62, [2.41], 3.15)
    assert spans(figures["EN filter, falling edge"][2]) == (4.4, [8.6], 8.6)


@pytest.mark.parametrize("folder, old, new, message", [
    ("vin_loss/fast_temp_125_tfall_1e-06", "irev_ma = 3.15", "irev_ma = 6.3", "row reverse_current"),
    ("vin_loss/fast_temp_125_tfall_1e-06", "irev_ma = 3.15", "irev_ma = nan", "expected 1 finite 'irev_ma"),
    ("shutdown/tt", "ishdn_ua = 0.0021", "ishdn_ua = 0.0039", "row shutdown_current"),
    ("vref_late/slow_temp_-40", "inrush_ma = 41.0\n", "", "expected 1 finite 'inrush_ma"),
    ("uvlo/tt_temp_125", "uvlo_falling_v = 2.343", "uvlo_falling_v = 2.3.43", "garbled"),
])
def test_supervisor_disagreeing_or_garbled_fails(tmp_path, folder, old, new, message):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    edit_log(run / "spec" / folder / "run.log", old, new)
    with pytest.raises(DataError, match=message):
        supervisor(run)


def test_supervisor_without_its_rows_fails():
    rows = [row for row in read_limits(CASES / "datasheet_config.toml") if row["name"] != "vref_late"]
    values = read_values(RUN / "spec" / "values.csv")
    with pytest.raises(DataError, match="no configuration names the row vref_late"):
        supervisor_figures(RUN, CORNERS, OWN_CONDITIONS, rows, values)


# NETLISTS

def test_netlist_note_follows_the_cells():
    cells = run_cells(RUN, ["power_up", "noise"])
    assert cells == {"ar_core": {"extracted by Magic"}, "ar_limit": {"extracted by Magic"}, "ar_pass": {"schematic"}}
    note = netlist_note(cells)
    assert "An extracted ar_core or ar_limit is Magic's extraction of its drawn layout" in note
    assert "because ar_pass has no layout and is always simulated from its schematic." in note
    both = netlist_note({"ar_core": {"extracted by Magic"}, "ar_limit": {"schematic"}, "ar_pass": {"schematic"}})
    assert "An extracted ar_core is" in both
    assert "because ar_limit and ar_pass have no layout and are always simulated from their schematics." in both
    assert netlist_note({}) == "The Netlist column says what each bench simulated."


# WHOLE DATASHEET

def arguments(tmp_path, **changes):
    options = {
        "--run": RUN, "--core-run": CORE_RUN, "--limit-run": LIMIT_RUN, "--limits": CASES / "datasheet_limits.toml",
        "--config": CASES / "datasheet_config.toml", "--pending": CASES / "datasheet_pending",
        "--macro": CASES / "datasheet_macro.spice", "--pins": CASES / "datasheet_pins.toml",
        "--states": CASES / "datasheet_states.toml", "--notes": CASES / "datasheet_notes.toml",
        "--spread": CASES / "datasheet_summary.csv",
        "--doc": tmp_path, "--out": tmp_path / "datasheet.md",
    }
    options.update(changes)
    for picture in PICTURES:
        (tmp_path / picture).write_bytes(b"")
    argv = ["datasheet.py"]
    for flag, value in options.items():
        argv += [flag, str(value)]
    return argv


def row_line(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| {name} |")]
    assert len(lines) == 1, f"row {name} appears {len(lines)} times"
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def test_datasheet_known_answer(tmp_path):
    assert main(arguments(tmp_path)) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert text.startswith("# ARMOR-RAIL datasheet\n\n*Generated by `python3 scripts/datasheet.py`")

    function = row_line(text, "function")
    assert function[2:8] == ["2.45 to 2.55", "2.47", "2.5", "2.53", "V", "slow"]
    assert function[8] == "power_up, tt/slow/fast"
    assert function[9] == "extracted ar_core and ar_limit, schematic ar_pass"
    assert function[10] == "met"

    assert row_line(text, "noise_low")[10].startswith("unmet (stretch)")
    assert row_line(text, "noise")[1] == "output noise, 10 Hz to 100 kHz (note 1)"
    assert row_line(text, "noise_low")[1] == "output noise, 10 Hz to 100 kHz (stretch)"
    assert row_line(text, "light_load_vout")[1].endswith(" (note 2)")
    rows = text[text.index("### Rows of the specification"):text.index("### Further rows of the design")]
    assert rows.rstrip().endswith("\n\nNote 1, noise: Case note on noise, over two lines.")
    further = text[text.index("### Further rows of the design"):text.index("## Enable and shutdown")]
    assert further.rstrip().endswith("\n\nNote 2, light_load_vout: Case note on a further row.")
    assert text.count("Note 1, ") == 1 and text.count("Note 2, ") == 1 and "Note 3" not in text
    model = row_line(text, "model_agreement")
    assert model[3:6] == ["—", "—", "—"]
    assert model[10] == "pending: not built yet: the model bench"
    light = row_line(text, "light_load_vout")
    assert light[3:6] == ["2.499", "2.501 to 2.514", "2.52"]

    pins = text[text.index("## Pins"):text.index("## Electrical characteristics")]
    assert "\nCase paragraph on the pins, over two lines.\n" in pins
    assert pins.index("| VIN | supply | 3.3 V | Case supply |") < pins.index(
        "| TRIM4 | input | VIN or GND | Case pin TRIM4 |")
    shutdown = text[text.index("## Enable and shutdown"):text.index("## Protection")]
    assert [line for line in shutdown.splitlines() if line.startswith("| ") and "C |" in line] == [
        "| tt, 3.6 V, 125 C | 0.0039 | 0.0014 |", "| slow, 3.6 V, 125 C | 0.0031 | 0.00098 |",
        "| fast, 3.6 V, 125 C | 0.0053 | 0.0022 |"]
    assert "| slow | 500 | -0.3 | 2.4 | -7.9 |" in text
    assert "An extracted ar_core or ar_limit is Magic's extraction" in text

    protection = text[text.index("## Protection"):text.index("## Output trim")]
    assert "no soft start" not in text
    assert "datasheet_config.toml`, benches limit, short, enable_start and restart, extracted ar_core and " \
           "ar_limit, schematic ar_pass)" in " ".join(protection.split())
    assert row_line(protection, "tt") == ["tt", "96.5 to 182.5", "121", "0.395", "51.7", "115.5", "240.1", "47.5",
                                          "0.8"]
    assert row_line(protection, "slow") == ["slow", "88 to 112.6", "85.719", "0.22848", "38.2", "160.3", "410",
                                            "35.353", "1e-05"]
    assert row_line(protection, "fast") == ["fast", "150 to 236", "139", "0.497", "70.2", "52.4", "150.2", "58.1",
                                            "2.6"]
    assert "no thermal shutdown yet" in protection
    assert "up to 0.497 W in the pass device (fast, 3.6 V, 125 C, bench short)" in protection

    section = text[text.index("## Supervisor"):text.index("## Output trim")]
    assert "| EN | VIN | VREF | VIN against VOUT | Pass device | Pass well | Soft-start ramp |" in section
    assert "| high | above | present | above | case regulating | VIN | case runs, then full |" in section
    assert row_line(section, "Reverse current, 1 us fall")[2:] == ["1.62", "2.41", "3.15", "mA", "reverse_current"]
    assert row_line(section, "Lock-out, VIN rising")[2:] == ["2.478", "2.489 to 2.501", "2.512", "V", "uvlo_rising"]
    assert row_line(section, "Shutdown current")[2:] == ["0.0009", "0.0021", "0.0053", "uA", "shutdown_current"]
    assert "benches uvlo, en_glitch, vin_loss, reverse_dc, brownout, vref_late and shutdown, extracted ar_core " \
           "and ar_limit, schematic ar_guard and ar_pass" in " ".join(section.split())
    flat = " ".join(section.split())
    assert "(1 uF at 0.125 V/us is 125 mA)" in flat and "bounded by the current limit (row current_limit)" in flat
    assert row_line(text, "reverse_current")[3:6] == ["0.71", "0.93 to 2.41", "3.15"]
    assert row_line(text, "shutdown_current")[3:6] == ["0.0009", "0.0021", "0.0053"]

    layout = text[text.index("## Layout"):text.index("## Curves")]
    assert "The drawn ar_core measures 98,035 um2" in layout
    assert "The drawn ar_limit measures 13,844 um2 (0.0138 mm2)" in layout
    assert "![drawn ar_core](ar_core_layout.png) ![drawn ar_limit](ar_limit_layout.png)" in layout
    assert "![VOUT against load current through the current limit and fold-back](foldback.png)" in text
    assert "bench enable_start.*" in text
    assert "](vin_loss.png)" in text and "bench vin_loss.*" in text


def test_datasheet_without_spread_fails(tmp_path):
    missing = CASES / "datasheet_summary_missing.csv"
    assert main(arguments(tmp_path, **{"--spread": missing})) == 1
    assert not (tmp_path / "datasheet.md").exists()


def test_datasheet_says_spread_is_missing(tmp_path):
    argv = arguments(tmp_path, **{"--spread": CASES / "datasheet_summary_missing.csv"}) + ["--no-spread"]
    assert main(argv) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert "is not given" in text and "not built yet: the tester task" in text


@pytest.mark.parametrize("flag, name", [
    ("--macro", "datasheet_macro_swapped.spice"),
    ("--pins", "datasheet_pins_garbled.toml"),
    ("--pins", "datasheet_pins_missing.toml"),
    ("--pending", "datasheet_pending_garbled"),
    ("--spread", "datasheet_summary_garbled.csv"),
    ("--states", "datasheet_states_garbled.toml"),
    ("--states", "datasheet_states_missing.toml"),
    ("--notes", "datasheet_notes_unknown.toml"),
    ("--notes", "datasheet_notes_missing.toml"),
])
def test_datasheet_bad_input_fails(tmp_path, flag, name):
    assert main(arguments(tmp_path, **{flag: CASES / name})) == 1


def test_datasheet_garbled_values_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    shutil.copy(CASES / "datasheet_values_garbled.csv", run / "spec" / "values.csv")
    assert main(arguments(tmp_path, **{"--run": run})) == 1


@pytest.mark.parametrize("picture", ["psrr.png", "enable.png", "vin_loss.png", "ar_limit_layout.png"])
def test_datasheet_missing_picture_fails(tmp_path, picture):
    argv = arguments(tmp_path)
    (tmp_path / picture).unlink()
    assert main(argv) == 1


def edit_log(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("folder, old, new, message", [
    ("limit/tt_temp_125.0", "ilim_ma = 96.5\n", "", "expected 2 finite 'ilim_ma"),
    ("limit/fast_temp_-40.0", "ilim_ma = 150", "ilim_ma = nan", "expected 2 finite 'ilim_ma"),
    ("short/fast_rshort_0.05_temp_125.0", "pdiss_w = 0.497", "pdiss_w = 0.4.97", "garbled"),
    ("short/slow_rshort_1.0_temp_-40.0", "ripple_mv = 1E-05\n", "", "expected 1 finite 'ripple_mv"),
    ("enable_start/slow_iload_0.05_temp_-40.0", "enable_us = 410", "enable_us = 4l0", "garbled"),
    ("restart/tt_temp_125.0", "restart_ma = 47.5\n", "guard: operating point out of range, no figure\n",
     "expected 1 finite 'restart_ma"),
])
def test_datasheet_protection_figure_missing_or_garbled_fails(tmp_path, capsys, folder, old, new, message):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    edit_log(run / "spec" / folder / "run.log", old, new)
    assert main(arguments(tmp_path, **{"--run": run})) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_datasheet_corner_without_run_fails(tmp_path, capsys):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    shutil.rmtree(run / "spec" / "restart" / "slow_temp_-40.0")
    assert main(arguments(tmp_path, **{"--run": run})) == 1
    assert "bench restart has no run at slow" in capsys.readouterr().err


def test_datasheet_limit_area_missing_fails(tmp_path, capsys):
    limit_run = tmp_path / "ar_limit"
    limit_run.mkdir()
    (limit_run / "report.json").write_text(json.dumps({"name": "ar_limit", "verdict": "PASS", "figures": {},
                                                       "inputs": {}}))
    assert main(arguments(tmp_path, **{"--limit-run": limit_run})) == 1
    assert "gives no ar_limit.area_um2" in capsys.readouterr().err
    assert main(arguments(tmp_path, **{"--limit-run": tmp_path / "nowhere"})) == 1


def test_datasheet_limit_layouts_disagree_fails(tmp_path, capsys):
    limit_run = tmp_path / "ar_limit"
    limit_run.mkdir()
    report = json.loads((LIMIT_RUN / "report.json").read_text())
    report["inputs"] = {"build/layout/ar_limit.gds": "0" * 64}
    (limit_run / "report.json").write_text(json.dumps(report))
    argv = arguments(tmp_path, **{"--limit-run": limit_run}) + ["--allow-changed"]
    assert main(argv) == 1
    assert "read different build/layout/ar_limit.gds" in capsys.readouterr().err


def test_logic_benches():
    logic = logic_benches(CASES / "datasheet_logic_config.toml")
    assert logic == {"solver_bench"}
    assert bench_netlist(CASES / "nowhere", "solver_bench", logic) == "logic, no transistors"
    with pytest.raises(DataError):
        logic_benches(CASES / "datasheet_logic_absent.toml")
