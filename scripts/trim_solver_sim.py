import argparse
import csv
import sys
import tempfile
from collections import namedtuple
from pathlib import Path

import icarus
from trim_solve import TrimError, first_code, solved_neighbour

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_solver.sv"
BENCH = ROOT / "benches" / "logic" / "trim_solver_vectors.sv"
WORK = ROOT / "build" / "logic" / "trim_solver_sim"
HEADER = ("v_low", "v_mid", "v_high", "target")
LSB_V = 100e-6

Result = namedtuple("Result", "code neighbour neighbour_valid error")


class SolverSimError(Exception):
    pass


def check_row(row, where):
    if len(row) != 4:
        raise SolverSimError(f"{where}: expected 4 values, got {len(row)}")
    values = []
    for text in row:
        try:
            value = int(str(text).strip())
        except ValueError:
            raise SolverSimError(f"{where}: {text!r} is not an integer") from None
        if not 0 <= value <= 0xFFFF:
            raise SolverSimError(f"{where}: {value} does not fit 16 bits")
        values.append(value)
    return tuple(values)


def read_rows(path):
    """Rows of a CSV file, with or without the header v_low,v_mid,v_high,target; lines starting with # are notes."""
    path = Path(path)
    if not path.is_file():
        raise SolverSimError(f"no rows file {path}")
    with open(path, newline="") as handle:
        lines = [row for row in csv.reader(handle)
                 if any(cell.strip() for cell in row) and not row[0].lstrip().startswith("#")]
    if lines and tuple(cell.strip() for cell in lines[0]) == HEADER:
        lines = lines[1:]
    if not lines:
        raise SolverSimError(f"{path} holds no rows")
    return [check_row(row, f"{path} row {number}") for number, row in enumerate(lines, 1)]


def parse_results(text, count):
    """Result rows written by the bench; the trailer must name exactly count rows."""
    lines = text.splitlines()
    if not lines or lines[-1].split() != ["end", str(count)]:
        raise SolverSimError(f"results do not end with 'end {count}'")
    body = lines[:-1]
    if len(body) != count:
        raise SolverSimError(f"expected {count} result rows, found {len(body)}")
    results = []
    for number, line in enumerate(body, 1):
        fields = line.split()
        try:
            code, neighbour, valid, error = (int(field) for field in fields)
        except ValueError:
            raise SolverSimError(f"result row {number} is not four integers: {line!r}") from None
        if not (0 <= code < 32 and 0 <= neighbour < 32 and valid in (0, 1) and error in (0, 1)):
            raise SolverSimError(f"result row {number} is out of range: {line!r}")
        results.append(Result(code, neighbour, valid, error))
    return results


def simulate(rows, rtl=RTL, folder=WORK):
    """RTL results for rows of four 16-bit integers, in order, from one Icarus run in a new folder under folder."""
    rows = [check_row(row, f"row {number}") for number, row in enumerate(rows, 1)]
    if not rows:
        raise SolverSimError("no rows to simulate")
    icarus.check_inputs((rtl, BENCH), SolverSimError)

    Path(folder).mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=folder) as folder:
        folder = Path(folder)
        rows_path = folder / "rows.txt"
        results_path = folder / "results.txt"
        rows_path.write_text("".join(" ".join(str(value) for value in row) + "\n" for row in rows))

        icarus.run(["iverilog", "-g2012", "-o", "solver.vvp", str(Path(rtl).resolve()), str(BENCH)], folder,
                   SolverSimError)
        icarus.run(["vvp", "-n", "solver.vvp", f"+rows={rows_path}", f"+results={results_path}"], folder,
                   SolverSimError)
        if not results_path.is_file():
            raise SolverSimError("the bench wrote no results")
        return parse_results(results_path.read_text(), len(rows))


def reference(row):
    """What scripts/trim_solve.py gives for a row in 100 uV steps, as a Result."""
    volts = [value * LSB_V for value in row]
    try:
        code = first_code(*volts)
        other = solved_neighbour(*volts)
    except TrimError:
        return Result(0, 0, 0, 1)
    return Result(code, 0 if other is None else other, int(other is not None), 0)


def agrees(result, expected):
    """Equal outcomes; code and neighbour count only where they are valid."""
    if result.error or expected.error:
        return result.error == expected.error
    if (result.code, result.neighbour_valid) != (expected.code, expected.neighbour_valid):
        return False
    return not result.neighbour_valid or result.neighbour == expected.neighbour


def mismatches(rows, rtl=RTL, folder=WORK):
    """(row, RTL result, reference result) for every row where the RTL and scripts/trim_solve.py disagree."""
    rows = [check_row(row, f"row {number}") for number, row in enumerate(rows, 1)]
    results = simulate(rows, rtl=rtl, folder=folder)
    return [(row, result, reference(row)) for row, result in zip(rows, results) if not agrees(result, reference(row))]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the trim solver RTL on rows of inputs in one Icarus run.")
    parser.add_argument("rows", help="CSV of v_low,v_mid,v_high,target in 100 uV units")
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--out", help="write the results here instead of standard output")
    args = parser.parse_args(argv)

    try:
        results = simulate(read_rows(args.rows), rtl=args.rtl)
    except SolverSimError as failure:
        print(f"trim_solver_sim: {failure}", file=sys.stderr)
        return 1

    handle = open(args.out, "w", newline="") if args.out else sys.stdout
    writer = csv.writer(handle, lineterminator="\n")
    writer.writerow(Result._fields)
    writer.writerows(results)
    if args.out:
        handle.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
