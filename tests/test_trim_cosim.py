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
    assert steps["finished"] == {"code": str(code), "verdict": "1"}


def test_unknown_comparator_fails(tmp_path):
    steps = run_die(tmp_path, "+offset=0", "+stuck")
    assert steps["mid"]["fault"] == "no_reading"
    assert steps["result"]["pass"] == "0"
    assert steps["finished"]["verdict"] == "0"
