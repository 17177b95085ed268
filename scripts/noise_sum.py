"""Output noise as the sum of each device's contribution, 10 Hz to 100 kHz.

A fully-on nfet_g5v0d10v5 gives negative or NaN channel thermal noise in .noise. Such a device's
channel term is replaced by 4kT gds from its operating point, carried to VOUT by the transfer
impedance that the deck measured with a unit current between its drain and source. Any other
non-finite or negative term fails the run.
"""

import math
import os
import re
import sys

from spicedata import DataError, read_columns, read_raw_ascii

BOLTZMANN = 1.380649e-23
BAND = (10.0, 1.0e5)
CANDIDATE = re.compile(r"^noise_candidate\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def integrate(freq, density_sq, low=BAND[0], high=BAND[1]):
    """Integral of a power density over [low, high], trapezoids in log frequency."""
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise DataError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    total = 0.0
    for k in range(len(freq) - 1):
        f0, f1 = freq[k], freq[k + 1]
        if f1 <= low or f0 >= high:
            continue
        total += 0.5 * (density_sq[k] * f0 + density_sq[k + 1] * f1) * math.log(f1 / f0)
    return total


def split_devices(vectors):
    """{device: (total name, [component names])} from the noise1 plot's vector names."""
    names = [n for n in vectors if n.startswith("onoise") and n != "onoise_spectrum"]
    totals = {}
    for name in names:
        is_part = any(name != other and (name.startswith(other + ".") or name.startswith(other + "_"))
                      for other in names)
        if not is_part:
            totals[name] = []
    for name in names:
        if name in totals:
            continue
        owner = max((t for t in totals if name.startswith(t + ".") or name.startswith(t + "_")), key=len)
        totals[owner].append(name)
    return {re.sub(r"^onoise[._]", "", total): (total, parts) for total, parts in totals.items()}


def is_good(values):
    return all(math.isfinite(v) and v >= 0.0 for v in values)


def device_name(total):
    """The @-name of the instance that a noise vector belongs to (m.x1.xm1.msky130...)."""
    name = re.sub(r"^onoise[._]", "", total)
    if name.startswith("r."):
        name = name.rsplit(".", 1)[0]
    return name


def estimate(transfer, gds, temp_c):
    """Channel thermal density, squared, at VOUT: 4kT gds |Z|^2."""
    if not (math.isfinite(gds) and gds > 0.0):
        raise DataError(f"gds {gds!r} is not a positive conductance")
    four_kt = 4.0 * BOLTZMANN * (temp_c + 273.15)
    return [four_kt * gds * z * z for z in transfer]


def read_transfer(path, freq):
    rows = read_columns(path, ncols=3)
    if len(rows) != len(freq) or any(abs(row[0] - f) > 1e-6 * f for row, f in zip(rows, freq)):
        raise DataError(f"{path}: frequencies differ from the noise sweep")
    return [math.hypot(row[1], row[2]) for row in rows]


def read_candidates(log_path):
    candidates = {}
    with open(log_path) as handle:
        for line in handle:
            found = CANDIDATE.match(line.strip())
            if found:
                name, data, gds = found.groups()
                try:
                    candidates[name] = (data, float(gds))
                except ValueError as err:
                    raise DataError(f"garbled candidate line: {line.strip()}") from err
    return candidates


def total_noise(vectors, candidates, folder, temp_c):
    """(rms volts, {device: mean square}, [estimated devices])."""
    if "frequency" not in vectors:
        raise DataError("noise plot has no frequency vector")
    freq = vectors["frequency"]
    devices = split_devices(vectors)
    if not devices:
        raise DataError("noise plot lists no device")
    contributions, estimated = {}, []
    for device, (total, parts) in sorted(devices.items()):
        values = vectors[total]
        if is_good(values):
            density_sq = [v * v for v in values]
        else:
            instance = device_name(total)
            if instance not in candidates:
                raise DataError(f"{total} is not finite and {instance} has no channel estimate")
            channel = [p for p in parts if p.endswith(".id")]
            others = [p for p in parts if p not in channel]
            for part in others:
                if not is_good(vectors[part]):
                    raise DataError(f"{part} is not finite")
            data, gds = candidates[instance]
            transfer = read_transfer(os.path.join(folder, data), freq)
            density_sq = estimate(transfer, gds, temp_c)
            for part in others:
                density_sq = [a + b * b for a, b in zip(density_sq, vectors[part])]
            estimated.append(instance)
        contributions[device] = integrate(freq, density_sq)
    return math.sqrt(sum(contributions.values())), contributions, estimated


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    raw = os.path.join(folder, argv[1] if len(argv) > 1 else "noise.raw")
    log = os.path.join(folder, "run.log")
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("noise: SIGNOFF_TEMP is not set")
        return 2
    try:
        vectors = read_raw_ascii(raw)
        candidates = read_candidates(log)
        rms, contributions, estimated = total_noise(vectors, candidates, folder, temp_c)
    except (DataError, OSError) as err:
        print(f"noise: {err}")
        return 1
    print(f"vout_uvrms = {rms * 1e6:.4f}")
    print(f"estimated_devices = {len(estimated)}")
    for name in estimated:
        print(f"note: channel noise estimated from gds for {name}")
    ranked = sorted(contributions.items(), key=lambda item: -item[1])
    for device, value in ranked[:8]:
        print(f"note: {device} {math.sqrt(value) * 1e6:.3f} uV rms")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
