import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

KIT_FILES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice",
    "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/tt.spice",
]


def kit_header():
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in KIT_FILES:
        path = combined / name
        if not path.exists():
            raise FileNotFoundError(path)
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def spice(tmp_path):
    """Run a case deck in tmp_path; with kit=True the typical kit header goes under its title."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(case, kit=False, params=None):
        text = (CASES / case).read_text().splitlines(keepends=True)
        body = [text[0]]
        if kit:
            body.append(kit_header())
        for name, value in (params or {}).items():
            body.append(f".param {name}={value}\n")
        body.extend(text[1:])
        deck = tmp_path / case
        deck.write_text("".join(body))
        (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                              text=True, timeout=300)
        log = done.stdout + done.stderr
        (tmp_path / "run.log").write_text(log)
        assert done.returncode == 0, log[-2000:]
        return tmp_path, log

    return run
