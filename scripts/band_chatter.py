import math
import os
import re
import sys

from spicedata import DataError, read_columns, read_run_log, withheld

BAND_TOP_V = 2.75
MIN_POINTS = 5
FIGURE = re.compile(r"^(band_start_s|band_end_s)\s*=\s*(.*?)\s*$")


def read_window(lines):
    """(band_start_s, band_end_s) as the deck printed them."""
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as err:
            raise DataError(f"garbled line: {line.strip()}") from err
        if not math.isfinite(value):
            raise DataError(f"garbled line: {line.strip()}")
        if name in found and found[name] != value:
            raise DataError(f"{name} is printed twice, with different values")
        found[name] = value
    for name in ("band_start_s", "band_end_s"):
        if name not in found:
            raise DataError(f"run.log gives no {name}")
    start, end = found["band_start_s"], found["band_end_s"]
    if not end > start:
        raise DataError(f"band_end_s {end:g} does not follow band_start_s {start:g}")
    return start, end


def read_waveform(path):
    """(time, v(vin), v(vout)) from the deck's wrdata of v(vin), v(vout) and v(x1.sse)."""
    rows = read_columns(path, ncols=6)
    for number, row in enumerate(rows, 1):
        if not all(math.isfinite(value) for value in row):
            raise DataError(f"{path}:{number}: value is not finite")
        if row[0] != row[2] or row[0] != row[4]:
            raise DataError(f"{path}:{number}: time columns disagree at {row[0]:g}")
    time = [row[0] for row in rows]
    if any(not (b > a) for a, b in zip(time, time[1:])):
        raise DataError(f"{path}: time does not rise through every row")
    return time, [row[1] for row in rows], [row[3] for row in rows]


def value_at(time, values, at):
    for k in range(len(time) - 1):
        if time[k] <= at <= time[k + 1]:
            share = (at - time[k]) / (time[k + 1] - time[k])
            return values[k] + share * (values[k + 1] - values[k])
    raise DataError(f"{at:g} s is outside the data")


def window(time, values, start, end):
    """Samples strictly inside [start, end], with values interpolated at both ends."""
    if start < time[0] or end > time[-1]:
        raise DataError(f"window {start:g} to {end:g} s is outside the data, {time[0]:g} to {time[-1]:g} s")
    inside = [(t, v) for t, v in zip(time, values) if start < t < end]
    if len(inside) < MIN_POINTS:
        raise DataError(f"only {len(inside)} points between {start:g} and {end:g} s")
    return [(start, value_at(time, values, start))] + inside + [(end, value_at(time, values, end))]


def largest_rise(points):
    """(rise, t1, t2): the largest v(t2) - v(t1) over t1 <= t2; 0 when the waveform never rises."""
    best = (0.0, points[0][0], points[0][0])
    low_time, low = points[0]
    for t, v in points:
        if v < low:
            low_time, low = t, v
        elif v - low > best[0]:
            best = (v - low, low_time, t)
    return best


def band_chatter(lines, path):
    """(largest rise of VOUT in volts, t1, t2) between band_start_s and band_end_s."""
    start, end = read_window(lines)
    time, vin, vout = read_waveform(path)
    points = window(time, vout, start, end)

    # A wrdata of other vectors or in another order is refused, so VIN must read the band's top at its start.
    vin_top = value_at(time, vin, start)
    if abs(vin_top - BAND_TOP_V) > 0.01:
        raise DataError(f"v(vin) reads {vin_top:.4g} V at band_start_s, not {BAND_TOP_V} V, "
                        "so the columns are not v(vin), v(vout) and v(x1.sse)")

    return largest_rise(points)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, argv[1] if len(argv) > 1 else "uvlo.dat")
    try:
        log = read_run_log(folder)
    except DataError as err:
        print(f"band_chatter: {err}")
        return 1

    # The deck's guard withheld the figures of a macro that does not regulate, and the row fails as
    # unmeasured because nothing is printed here.
    refusal = withheld(log)
    if refusal:
        print(f"band_chatter: {refusal}")
        return 0

    try:
        rise, first, second = band_chatter(log, path)
    except DataError as err:
        print(f"band_chatter: {err}")
        return 1
    print(f"band_chatter_mv = {rise * 1e3:.4f}")
    if rise > 0.0:
        print(f"note: VOUT rises from {first:.6g} s to {second:.6g} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
