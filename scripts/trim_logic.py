import argparse
import os
import re
import sys
from pathlib import Path

import icarus

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "ar_model.sv"
RTL = ROOT / "rtl" / "trim_solver.sv"
BENCH = ROOT / "benches" / "logic" / "trim_logic_tb.sv"
PARAMS = ROOT / "model" / "params" / "tt.svh"

# every die of the bench; the error dies get no nearest-code check
DIES = ("dead_die", "pretrim_plus_110", "pretrim_plus_70", "pretrim_zero", "pretrim_minus_70", "pretrim_minus_110",
        "end_low", "end_high", "past_low", "past_high", "dropout_die")
ERROR_DIES = ("dead_die", "dropout_die")
PLAN = [f"{die}.known" for die in DIES] + [f"{die}.nearest" for die in DIES if die not in ERROR_DIES]

CHECK_LINE = re.compile(r"^trim_logic: check (\S+) (pass|fail)(?: (.*))?$")
END_LINE = re.compile(r"^trim_logic: end checks (\d+) failures (\d+)$")


class LogicBenchError(Exception):
    pass


def parse_log(text, plan=PLAN):
    """Failed checks in the bench's output, which must report every planned check once and reach its end."""
    results = {}
    end = None
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("trim_logic:"):
            continue
        if end is not None:
            raise LogicBenchError(f"line after the end: {line!r}")
        match = CHECK_LINE.match(line)
        if match:
            name, verdict = match.group(1), match.group(2)
            if name in results:
                raise LogicBenchError(f"check {name} reported twice")
            results[name] = verdict == "pass"
            continue
        match = END_LINE.match(line)
        if match:
            end = (int(match.group(1)), int(match.group(2)))
            continue
        raise LogicBenchError(f"unreadable line {line!r}")

    if end is None:
        raise LogicBenchError("the bench did not reach its end")
    missing = [name for name in plan if name not in results]
    extra = [name for name in results if name not in plan]
    if missing or extra:
        raise LogicBenchError(f"checks missing {missing}, not planned {extra}")
    failures = sum(not passed for passed in results.values())
    if end != (len(plan), failures):
        raise LogicBenchError(f"the bench counted {end[0]} checks and {end[1]} failures, "
                              f"the log holds {len(plan)} and {failures}")
    return failures


def simulate(folder, rtl=RTL):
    """Build and run the bench in folder; return the simulator's output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rtl = Path(rtl).resolve()
    icarus.check_inputs((MODEL, rtl, BENCH, PARAMS), LogicBenchError)
    # The model's timescale must come first, so that the solver takes it too.
    icarus.run(["iverilog", "-g2012", "-I", str(ROOT), "-o", "trim_logic.vvp", str(MODEL), str(rtl), str(BENCH)],
               folder, LogicBenchError)
    return icarus.run(["vvp", "-n", "trim_logic.vvp"], folder, LogicBenchError, log=folder / "trim_logic.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking trim solver bench on the real-number model.")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/logic/trim_logic)")
    parser.add_argument("--rtl", default=str(RTL))
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "trim_logic"

    try:
        output = simulate(folder, args.rtl)
        failures = parse_log(output)
    except LogicBenchError as failure:
        print(f"trim_logic: {failure}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith("trim_logic: check"):
            print(line)
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
