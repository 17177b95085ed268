import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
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


def patched_copy(patch, folder, path):
    """A copy of one product file under folder, with a deliberate test bug applied by patch -p1."""
    assert patch.is_file(), f"{patch} is missing, so its fault cannot be tried"
    copy = Path(folder) / path
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / path, copy)
    applied = subprocess.run(["patch", "-p1", "--batch", "-s", "-d", str(folder), "-i", str(patch)],
                             capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert copy.read_text() != (ROOT / path).read_text(), f"{patch} left {path} unchanged"
    return copy
