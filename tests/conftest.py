import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases.toml"
sys.path.insert(0, str(ROOT / "scripts"))


@pytest.fixture
def spice():
    """Run one case bench of tests/cases.toml through signoff at tt; give its run folder and output."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")

    def run(bench, params=None):
        command = ["signoff", "sim", CONFIG, bench, "--corner", "tt"]
        for name, value in (params or {}).items():
            command += ["--at", f"{name}={value}"]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
        output = done.stdout + done.stderr
        assert done.returncode == 0, output[-2000:]
        assert "ngspice:" not in output and "error" not in output.lower(), output[-2000:]
        base = ROOT / "build" / "signoff" / f"cases.sim.{bench}" / "spec" / bench
        folders = [path.parent for path in base.glob("*/run.log")]
        assert len(folders) == 1, f"expected one run folder under {base}, found {folders}"
        return folders[0], output

    return run
