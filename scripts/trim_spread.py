import argparse
import csv
import random
import re
import shutil
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import icarus
from trim_solve import TrimError, first_code

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "params"
HARNESS = ROOT / "tester" / "model_die.sv"
TESTER = ROOT / "tester" / "trim_tester.sv"
MODEL = ROOT / "model" / "ar_model.sv"
RTL = ROOT / "rtl" / "trim_solver.sv"

CORNERS = ("tt", "slow", "fast")
DRAWS = 500
SEED = 1
JOBS = 3
TARGET = 25000            # meter counts of 100 uV
COUNT_MV = 0.1
GAIN_MID = 25.0 / 8.0     # VOUT over FB at code 16

# Input-referred, sized so that the error before trim spans about +/-110 mV at 3 sigma, most of the
# +/-5 % trim range. The ten transistor mismatch samples spread far less and are too few to size it.
OFFSET_SIGMA_V = 0.110 / 3.0 / GAIN_MID

READING_STEPS = ("mid", "low", "high")
STEP_CODES = {"mid": 16, "low": 8, "high": 24}
COLUMNS = ["corner", "draws", "mean_mv", "sigma_mv", "worst_mv"]
REJECT_WORDS = {"beyond_range": "beyond the trim range", "window": "outside the verify window"}
DRAW_COLUMNS = ["die", "offset_uv", "pretrim_mv", "solved_code", "python_code", "code", "residual_mv", "pass"]


class SpreadError(Exception):
    pass


# LOG OF THE HARNESS
@dataclass
class Die:
    number: int
    offset_uv: int
    readings: dict = field(default_factory=dict)     # step: (code, counts), None where the meter failed
    solve: tuple = None                               # (code, neighbour, neighbour_valid, error)
    reject: tuple = None                              # (code, reason)
    result: tuple = None                              # (code, counts, pass)


DIE_LINE = re.compile(r"die (\d+) offset_uv=(-?\d+)")
READING_LINE = re.compile(r"trim (mid|low|high|solved|neighbour|verify) code=(\d+) vout=(\d+)")
NO_READING_LINE = re.compile(r"trim (mid|low|high|solved|neighbour|verify) code=(\d+) fault=no_reading cycles=\d+")
SOLVE_LINE = re.compile(r"trim solve code=(\d+) neighbour=(\d+) neighbour_valid=([01]) error=([01])")
NO_SOLVE_LINE = re.compile(r"trim solve fault=no_done cycles=\d+")
REJECT_LINE = re.compile(r"trim reject code=(\d+) reason=(beyond_range|window)")
RESULT_LINE = re.compile(r"trim result code=(\d+) vout=(\d+) pass=([01])")
TRAILER_LINE = re.compile(r"harness dies=(\d+)")


def parse_log(text):
    """Dies in the order that the harness ran them; the log must end its dies with 'harness dies=N'."""
    dies = []
    trailer = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith(("die ", "trim ", "harness ")):
            continue
        if trailer is not None:
            raise SpreadError(f"line {number} follows the trailer: {line!r}")
        if match := DIE_LINE.fullmatch(line):
            if int(match[1]) != len(dies) + 1:
                raise SpreadError(f"line {number}: die {match[1]} out of order")
            dies.append(Die(int(match[1]), int(match[2])))
            continue
        if match := TRAILER_LINE.fullmatch(line):
            trailer = int(match[1])
            continue
        if not dies:
            raise SpreadError(f"line {number} comes before any die: {line!r}")
        die = dies[-1]
        if die.result is not None:
            raise SpreadError(f"line {number}: die {die.number} already has its result: {line!r}")
        if match := READING_LINE.fullmatch(line):
            die.readings[match[1]] = (int(match[2]), int(match[3]))
        elif match := NO_READING_LINE.fullmatch(line):
            die.readings[match[1]] = None
        elif match := SOLVE_LINE.fullmatch(line):
            die.solve = tuple(int(value) for value in match.groups())
        elif NO_SOLVE_LINE.fullmatch(line):
            die.solve = None
        elif match := REJECT_LINE.fullmatch(line):
            die.reject = (int(match[1]), match[2])
        elif match := RESULT_LINE.fullmatch(line):
            die.result = tuple(int(value) for value in match.groups())
        else:
            raise SpreadError(f"line {number} is not understood: {line!r}")

    if trailer is None:
        raise SpreadError("the log has no 'harness dies=N' line")
    if trailer != len(dies):
        raise SpreadError(f"the harness counted {trailer} dies, the log holds {len(dies)}")
    for die in dies:
        if die.result is None:
            raise SpreadError(f"die {die.number} has no result line")
    return dies


# CHECKS OF ONE DIE
def python_code(die):
    """scripts/trim_solve.py's first code on the three readings that the task took."""
    counts = []
    for step in READING_STEPS:
        reading = die.readings.get(step)
        if reading is None:
            raise SpreadError(f"die {die.number}: no reading at the {step} code")
        if reading[0] != STEP_CODES[step]:
            raise SpreadError(f"die {die.number}: {step} reading taken at code {reading[0]}")
        counts.append(reading[1])
    low, mid, high = counts[1], counts[0], counts[2]
    try:
        return first_code(low / 1e4, mid / 1e4, high / 1e4, TARGET / 1e4)
    except TrimError as failure:
        raise SpreadError(f"die {die.number}: {failure}") from None


def die_problems(die):
    """What is wrong with one die's trim, as sentences; empty for a good die."""
    problems = []
    if die.result[2] != 1:
        reason = f" ({REJECT_WORDS[die.reject[1]]})" if die.reject else ""
        problems.append(f"die {die.number} (offset {die.offset_uv} uV) failed its trim{reason}: code {die.result[0]}, "
                        f"VOUT {die.result[1] * COUNT_MV / 1e3:.4f} V")
    elif die.reject:
        problems.append(f"die {die.number} passed although the task rejected code {die.reject[0]}")
    if die.solve is None:
        problems.append(f"die {die.number} has no solved code")
    elif die.solve[3] != 0:
        problems.append(f"die {die.number}: the solver flagged an error")
    try:
        expected = python_code(die)
    except SpreadError as failure:
        problems.append(str(failure))
    else:
        if die.solve is not None and die.solve[0] != expected:
            problems.append(f"die {die.number}: the RTL solved code {die.solve[0]}, trim_solve.py gives {expected}")
    return problems


def residual_mv(die):
    return (die.result[1] - TARGET) * COUNT_MV


# STATISTICS
def summarise(residuals):
    """Mean, sample sigma and the residual of largest magnitude with its sign (the first on a tie)."""
    if len(residuals) < 2:
        raise SpreadError(f"{len(residuals)} residuals are too few for a spread")
    worst = residuals[0]
    for value in residuals[1:]:
        if abs(value) > abs(worst):
            worst = value
    return statistics.fmean(residuals), statistics.stdev(residuals), worst


# RUNS
def draw_offsets(count=DRAWS, seed=SEED, sigma=OFFSET_SIGMA_V):
    """Die offsets in whole microvolts, the same draws at every corner."""
    generator = random.Random(seed)
    return [round(generator.gauss(0.0, sigma) * 1e6) for _ in range(count)]


def simulate(corner, offsets, folder, rtl=RTL, harness=HARNESS):
    """Run the trim task on the model of one corner over the given offsets; give the harness's output."""
    params = PARAMS / f"{corner}.svh"
    sources = [Path(harness), TESTER, MODEL, Path(rtl)]
    icarus.check_inputs([params, *sources], SpreadError)
    if not offsets:
        raise SpreadError("no offsets to run")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "offsets.txt").write_text("".join(f"{offset}\n" for offset in offsets))
    icarus.run(["iverilog", "-g2012", "-s", "model_die", f'-DPARAMS_FILE="{params}"', "-o", "model_die.vvp",
                *map(str, sources)], folder, SpreadError)
    return icarus.run(["vvp", "-n", "model_die.vvp", "+offsets=offsets.txt"], folder, SpreadError,
                      log=folder / "run.log")


def run_corner(corner, offsets, out):
    """(summary row, problems) of one corner; the row is None when the run gave no dies."""
    folder = out / corner
    try:
        dies = parse_log(simulate(corner, offsets, folder))
    except SpreadError as failure:
        return None, [f"{corner}: {failure}"]

    problems = []
    if len(dies) != len(offsets):
        problems.append(f"{corner}: {len(dies)} dies ran, {len(offsets)} were drawn")
    rows = []
    for die, offset in zip(dies, offsets):
        if die.offset_uv != offset:
            problems.append(f"{corner}: die {die.number} ran at {die.offset_uv} uV, drawn {offset} uV")
        problems += [f"{corner}: {problem}" for problem in die_problems(die)]
        try:
            expected = python_code(die)
        except SpreadError:
            expected = ""
        mid = die.readings.get("mid")
        rows.append([die.number, die.offset_uv, f"{(mid[1] - TARGET) * COUNT_MV:.1f}" if mid else "",
                     die.solve[0] if die.solve else "", expected, die.result[0], f"{residual_mv(die):.1f}",
                     die.result[2]])
    with open(folder / "draws.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(DRAW_COLUMNS)
        writer.writerows(rows)

    try:
        mean, sigma, worst = summarise([residual_mv(die) for die in dies])
    except SpreadError as failure:
        return None, problems + [f"{corner}: {failure}"]
    return [corner, len(dies), f"{mean:.2f}", f"{sigma:.2f}", f"{worst:.1f}"], problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Residual spread of the trim task on the model over seeded die offsets.")
    parser.add_argument("--out", default="build/trim_spread")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)

    out = Path(args.out)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    offsets = draw_offsets(args.draws)

    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, len(CORNERS)))) as pool:
        outcomes = list(pool.map(lambda corner: run_corner(corner, offsets, out), CORNERS))

    rows = [row for row, _ in outcomes if row is not None]
    problems = [problem for _, found in outcomes for problem in found]

    print(f"offset sigma {OFFSET_SIGMA_V * 1e3:.2f} mV input-referred, {args.draws} draws, seed {SEED}")
    print(f"{'corner':<8}{'draws':>6}{'mean_mv':>10}{'sigma_mv':>10}{'worst_mv':>10}")
    for row in rows:
        print(f"{row[0]:<8}{row[1]:>6}{row[2]:>10}{row[3]:>10}{row[4]:>10}")
    for problem in problems:
        print(f"trim_spread: {problem}", file=sys.stderr)
    if problems or len(rows) != len(CORNERS):
        print(f"trim_spread: {len(problems)} problems, no summary written", file=sys.stderr)
        return 1

    with open(out / "summary.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    print(f"RTL code equals trim_solve.py's first code on all {len(CORNERS) * args.draws} draws")
    print(f"wrote {out / 'summary.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
