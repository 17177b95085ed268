import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

SOURCES = [
    CASES / "trim_cosim_die.sv",
    ROOT / "tester" / "cosim_top.sv",
    ROOT / "tester" / "trim_tester.sv",
    ROOT / "rtl" / "trim_solver.sv",
]
LINE = re.compile(r"^(trim|harness) (\w+)((?: \w+=\S+)*)$")


def run_die(tmp_path, *plusargs):
    """Run the tester of the d_cosim bench on a linear die in Icarus; give {step: {field: value}}."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    missing = [str(path) for path in SOURCES if not path.exists()]
    assert not missing, f"missing sources: {missing}"
    image = tmp_path / "die.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "trim_cosim_die", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    steps = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        if match:
            steps[match[2]] = dict(field.split("=") for field in match[3].split())
    assert "finished" in steps, done.stdout
    return steps


@pytest.mark.parametrize("offset, mid, low, high", [(123, 25012, 24372, 25652), (127, 25013, 24373, 25653)])
def test_meter_rounds_to_nearest_100uv(tmp_path, offset, mid, low, high):
    steps = run_die(tmp_path, f"+offset={offset}")
    assert steps["mid"] == {"code": "16", "vout": str(mid)}
    assert steps["low"] == {"code": "8", "vout": str(low)}
    assert steps["high"] == {"code": "24", "vout": str(high)}


@pytest.mark.parametrize("offset, code, vout", [(500, 15, 24970), (-500, 17, 25030)])
def test_die_trimmed_towards_target(tmp_path, offset, code, vout):
    steps = run_die(tmp_path, f"+offset={offset}")
    assert steps["result"] == {"code": str(code), "vout": str(vout), "pass": "1"}
    assert steps["finished"]["code"] == str(code)
    assert steps["finished"]["verdict"] == "1"


# SETTLE AND WINDOW
def test_far_code_read_settled(tmp_path):
    steps = run_die(tmp_path, "+offset=10400")
    assert steps["high"]["code"] == "24"
    assert steps["solved"] == {"code": "2", "vout": "24920"}
    assert steps["verify"] == {"code": "3", "vout": "25000"}
    assert steps["result"]["pass"] == "1"


# The die's 4-unit segment is heavy, which the readings at codes 8, 16 and 24 never see. The window is
# -8.6 to +5.0 mV. At each edge one die keeps its solved code and another the neighbour: codes 12 and 13
# both carry the heavy segment, code 15 does and 16 does not.
@pytest.mark.parametrize("offset, heavy, solved, code, vout, passed", [
    (2960, 1640, 12, 12, 25140, "0"),    # +14 mV after trim
    (2960, 930, 12, 12, 25069, "0"),     # +6.9 mV, with 5.5 mV of drift and the meter up to +15.7 mV
    (2960, 740, 12, 12, 25050, "1"),     # +5.0 mV, the top of the window, solved code kept
    (2960, 750, 12, 12, 25051, "0"),
    (500, -500, 15, 16, 25050, "1"),     # top of the window, neighbour kept
    (510, -500, 15, 16, 25051, "0"),
    (2960, -1420, 12, 13, 24914, "1"),   # -8.6 mV, the bottom of the window, neighbour kept
    (2960, -1430, 12, 13, 24913, "0"),
    (2600, -1060, 13, 13, 24914, "1"),   # bottom of the window, solved code kept
    (2600, -1070, 13, 13, 24913, "0"),
])
def test_verify_window(tmp_path, offset, heavy, solved, code, vout, passed):
    steps = run_die(tmp_path, f"+offset={offset}", f"+heavy={heavy}")
    assert steps["solve"]["code"] == str(solved)
    assert steps["result"] == {"code": str(code), "vout": str(vout), "pass": passed}
    assert ("reject" in steps) == (passed == "0")
    if passed == "0":
        assert steps["reject"] == {"code": str(code), "reason": "window"}


# The deck averages VOUT from 2 to 12 us after the task returns and stops at 1.5 ms.
def test_slowest_die_returns_in_time(tmp_path):
    steps = run_die(tmp_path, "+offset=11800")
    assert steps["solve"]["code"] == "0" and steps["solve"]["neighbour_valid"] == "1"
    assert steps["result"]["pass"] == "1"
    assert int(steps["finished"]["time_us"]) <= 1486


def test_unknown_comparator_fails(tmp_path):
    steps = run_die(tmp_path, "+offset=0", "+stuck")
    assert steps["mid"]["fault"] == "no_reading"
    assert steps["result"]["pass"] == "0"
    assert steps["finished"]["verdict"] == "0"
