import math
import os


class DataError(Exception):
    pass


def read_columns(path, ncols=None):
    """Rows of floats from a wrdata file; every row must have the same width."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as err:
        raise DataError(f"cannot read {path}: {err}") from err
    if not lines:
        raise DataError(f"{path} holds no data")
    rows = []
    for number, fields in enumerate(lines, 1):
        try:
            row = [float(field) for field in fields]
        except ValueError as err:
            raise DataError(f"{path}:{number}: not a number row: {' '.join(fields)}") from err
        if ncols is not None and len(row) != ncols:
            raise DataError(f"{path}:{number}: {len(row)} columns, expected {ncols}")
        if rows and len(row) != len(rows[0]):
            raise DataError(f"{path}:{number}: ragged row")
        rows.append(row)
    return rows


def read_raw_ascii(path):
    """Vectors of an ASCII raw file of one real plot: {name: [values]}, in file order."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise DataError(f"cannot read {path}: {err}") from err
    names, npoints, start = [], None, None
    for index, line in enumerate(lines):
        low = line.lower()
        if low.startswith("no. points:"):
            npoints = int(line.split(":")[1])
        elif low.startswith("variables:"):
            cursor = index + 1
            while cursor < len(lines) and not lines[cursor].lower().startswith("values:"):
                fields = lines[cursor].split()
                if len(fields) >= 2:
                    names.append(fields[1])
                cursor += 1
            start = cursor + 1
            break
    if not names or npoints is None or start is None:
        raise DataError(f"{path} is not an ASCII raw file")
    tokens = " ".join(lines[start:]).split()
    width = len(names) + 1
    if len(tokens) != npoints * width:
        raise DataError(f"{path}: {len(tokens)} values, expected {npoints * width}")
    vectors = {name: [] for name in names}
    for point in range(npoints):
        row = tokens[point * width:(point + 1) * width]
        for name, token in zip(names, row[1:]):
            try:
                value = float(token.split(",")[0])
            except ValueError:
                value = math.nan
            vectors[name].append(value)
    return vectors


def read_run_log(folder):
    """Lines of the deck's run.log in a run folder."""
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as err:
        raise DataError(f"cannot read {path}: {err}") from err


def withheld(log):
    """The deck guard's refusal, or None when the deck printed its figures."""
    refusals = [line.strip() for line in log if line.startswith("guard:")]
    return refusals[0] if refusals else None

