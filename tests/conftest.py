import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import run_deck  # noqa: E402


def kit_header():
    return "\n".join(run_deck.header("tt")) + "\n"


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
