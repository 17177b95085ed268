import argparse
import os
import re
import sys
from pathlib import Path

import icarus

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_solver.sv"
BENCH = ROOT / "benches" / "logic" / "trim_reset_tb.sv"

# phase name, sampled cycles, solves that must finish in it
PHASES = (
    ("idle_hold_unknown", 8, 0),
    ("idle_hold_driven", 8, 0),
    ("idle", 200, 0),
    ("solve_hold_unknown", 8, 0),
    ("solve_hold_driven", 8, 0),
    ("solve", 400, 3),
)

PHASE_LINE = re.compile(r"^trim_reset: phase (\S+) cycles (\d+) unknown (\d+) solves (\d+)$")


class ResetTestError(Exception):
    pass


def parse_log(text):
    """Unknown output bits summed over the bench's phases, which must all be there as planned."""
    seen = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("trim_reset:"):
            continue
        if line == "trim_reset: end":
            seen.setdefault("end", 0)
            seen["end"] += 1
            continue
        match = PHASE_LINE.match(line)
        if not match:
            raise ResetTestError(f"unreadable line {line!r}")
        name, cycles, unknown, solves = match.group(1), *(int(value) for value in match.groups()[1:])
        if name in seen:
            raise ResetTestError(f"phase {name} reported twice")
        seen[name] = (cycles, unknown, solves)

    if seen.pop("end", 0) != 1:
        raise ResetTestError("the bench did not reach its end")
    expected = [name for name, _, _ in PHASES]
    if list(seen) != expected:
        raise ResetTestError(f"phases {list(seen)} differ from {expected}")
    total = 0
    for name, cycles, solves in PHASES:
        got_cycles, unknown, got_solves = seen[name]
        if got_cycles != cycles:
            raise ResetTestError(f"phase {name} sampled {got_cycles} cycles, not {cycles}")
        if got_solves != solves:
            raise ResetTestError(f"phase {name} finished {got_solves} solves, not {solves}")
        total += unknown
    return total


def simulate(rtl=RTL, folder=None):
    """Compile and run the reset bench; return the simulator's output."""
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "trim_reset")
    folder.mkdir(parents=True, exist_ok=True)
    icarus.check_inputs((rtl, BENCH), ResetTestError)
    icarus.run(["iverilog", "-g2012", "-o", "trim_reset.vvp", str(Path(rtl).resolve()), str(BENCH)], folder,
               ResetTestError)
    return icarus.run(["vvp", "-n", "trim_reset.vvp"], folder, ResetTestError, log=folder / "trim_reset.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count unknown trim solver outputs after reset in Icarus.")
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/logic/trim_reset)")
    args = parser.parse_args(argv)

    try:
        unknowns = parse_log(simulate(args.rtl, args.folder))
    except ResetTestError as failure:
        print(f"trim_reset: {failure}", file=sys.stderr)
        return 1
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
