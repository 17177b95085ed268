import hashlib
import shutil

import pytest

from conftest import CASES, ROOT
from datasheet import (DataError, bench_netlist, changed_inputs, limit_words, logic_benches, main,
                       pending_reason, read_pending, read_pins, read_spread, read_table, read_values, row_status,
                       subckt_ports, summarize, typical_words)

RUN = CASES / "datasheet_run" / "armor_rail"
CORE_RUN = CASES / "datasheet_run" / "ar_core"
PICTURES = ["ar_core_layout.png", "noise_density.png", "psrr.png", "loop_gain.png", "load_step.png"]


# SIGNOFF TABLE

def test_table_known_answer():
    table = read_table(RUN / "spec" / "table.md")
    assert len(table) == 5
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
])
def test_bad_input_fails(reader, name, message):
    with pytest.raises(DataError, match=message):
        reader(CASES / name)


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


# WHOLE DATASHEET

def arguments(tmp_path, **changes):
    options = {
        "--run": RUN, "--core-run": CORE_RUN, "--limits": CASES / "datasheet_limits.toml",
        "--config": CASES / "datasheet_config.toml", "--pending": CASES / "datasheet_pending",
        "--macro": CASES / "datasheet_macro.spice", "--pins": CASES / "datasheet_pins.toml",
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
    assert function[9] == "extracted ar_core, schematic ar_pass"
    assert function[10] == "met"

    assert row_line(text, "noise_low")[10].startswith("unmet (stretch)")
    model = row_line(text, "model_agreement")
    assert model[3:6] == ["—", "—", "—"]
    assert model[10] == "pending: not built yet: the model bench"
    light = row_line(text, "light_load_vout")
    assert light[3:6] == ["2.499", "2.501 to 2.514", "2.52"]

    pins = text[text.index("## Pins"):text.index("## Electrical characteristics")]
    assert "\nCase paragraph on the pins, over two lines.\n" in pins
    assert pins.index("| VIN | supply | 3.3 V | Case supply |") < pins.index(
        "| TRIM4 | input | VIN or GND | Case pin TRIM4 |")
    assert "| tt, 3.3 V, -40 C | 0.66 |" in text
    assert "| tt, 3.6 V, 125 C | 0.0039 | 0.0014 |" in text
    assert "| slow | 500 | -0.3 | 2.4 | -7.9 |" in text
    assert "98,035 um2" in text
    inrush = text[text.index("| Peak VIN current (A) |"):]
    assert inrush.index("| tt, 3.3 V, -40 C |") < inrush.index("| slow, 2.75 V, -40 C |") < inrush.index(
        "| fast, 3.6 V, 125 C |")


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
])
def test_datasheet_bad_input_fails(tmp_path, flag, name):
    assert main(arguments(tmp_path, **{flag: CASES / name})) == 1


def test_datasheet_garbled_values_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    shutil.copy(CASES / "datasheet_values_garbled.csv", run / "spec" / "values.csv")
    assert main(arguments(tmp_path, **{"--run": run})) == 1


def test_datasheet_missing_picture_fails(tmp_path):
    argv = arguments(tmp_path)
    (tmp_path / "psrr.png").unlink()
    assert main(argv) == 1


def test_logic_benches():
    logic = logic_benches(CASES / "datasheet_logic_config.toml")
    assert logic == {"solver_bench"}
    assert bench_netlist(CASES / "nowhere", "solver_bench", logic) == "logic, no transistors"
    with pytest.raises(DataError):
        logic_benches(CASES / "datasheet_logic_absent.toml")
