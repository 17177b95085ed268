"""Runs a block bench outside sign-off, at one of the project's corners, with the kit's models.

Usage: python3 scripts/run_deck.py DECK CORNER [TEMP] [name=value ...]
The deck is written into build/decks/NAME_CORNER_TEMP/ with the kit header under its title and the
parameters after its body, so they override the deck's own defaults; the figures it prints are shown.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {
    "tt": ("tt", "nom", "nom", "typical", 3.3, 27.0),
    "slow": ("ss", "high", "high", "high", 2.75, -40.0),
    "fast": ("ff", "low", "low", "low", 3.6, 125.0),
}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def header(corner):
    process, res, cap, rescap, _, _ = CORNERS[corner]
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"rescap/res_{rescap}__cap_{rescap}.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = combined / name
        if not path.exists():
            raise FileNotFoundError(path)
        lines.append(f".include {path}")
    return lines


def main(argv):
    if len(argv) < 3 or argv[2] not in CORNERS:
        print(__doc__.strip())
        return 2
    deck = Path(argv[1])
    corner = argv[2]
    rest = argv[3:]
    temp = CORNERS[corner][5]
    if rest and "=" not in rest[0]:
        temp = float(rest.pop(0))
    params = [item for item in rest if "=" in item]
    vdd = CORNERS[corner][4]
    text = deck.read_text().splitlines()
    body = text[1:]
    end = max(i for i, line in enumerate(body) if line.strip().lower() == ".end")
    lines = [text[0]] + header(corner) + [f".temp {temp:g}", f".param vdd={vdd:g}"]
    lines += body[:end] + [f".param {item}" for item in params] + [".end"]
    folder = ROOT / "build" / "decks" / f"{deck.stem}_{corner}_{temp:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(
        f"set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if FIGURE.match(line):
            print(line.strip())
    if done.returncode != 0 or "error" in done.stdout.lower():
        print(f"run_deck: ngspice reported a failure, see {folder / 'run.log'}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
