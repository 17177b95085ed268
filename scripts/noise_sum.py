import math
import os
import re
import sys

from spicedata import DataError, read_columns, read_raw_ascii, read_run_log, withheld

BOLTZMANN = 1.380649e-23
BAND = (10.0, 1.0e5)
CANDIDATE = re.compile(r"^noise_candidate\s+(\S+)\s+(\S+)\s*$")
LISTING = re.compile(r"^\s*\d+\s*:\s*([A-Za-z]\S*)\s+(.*)$")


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


def estimate(transfer, conductance, temp_c):
    """Channel thermal density, squared, at VOUT: 4kT g |Z|^2."""
    if not (math.isfinite(conductance) and conductance > 0.0):
        raise DataError(f"conductance {conductance!r} is not positive")
    four_kt = 4.0 * BOLTZMANN * (temp_c + 273.15)
    return [four_kt * conductance * z * z for z in transfer]


def read_listing(lines):
    """{element: [nodes and parameters]} from ngspice's `listing expand`, names in lower case."""
    elements = {}
    for line in lines:
        found = LISTING.match(line)
        if not found:
            continue
        name, rest = found.group(1).lower(), found.group(2).lower().split()
        if name.startswith("."):
            continue
        if name in elements and elements[name] != rest:
            raise DataError(f"listing gives {name} twice, with different nodes")
        elements[name] = rest
    return elements


def read_candidates(lines):
    """[(injection source, data file)] in the order that the deck printed them."""
    candidates = []
    for line in lines:
        text = line.strip()
        if not text.startswith("noise_candidate"):
            continue
        found = CANDIDATE.match(text)
        if not found:
            raise DataError(f"garbled candidate line: {text}")
        candidates.append((found.group(1).lower(), found.group(2)))
    return candidates


def injection_nets(listing, source):
    fields = listing.get(source)
    if fields is None or not source.startswith("i") or len(fields) < 2:
        raise DataError(f"injection {source} is not a current source in the listing")
    return fields[0], fields[1]


def channel_nets(listing, device):
    """Drain and source nets of a MOS device in the listing."""
    fields = listing.get(device)
    if fields is None or not device.startswith("m") or len(fields) < 4:
        raise DataError(f"{device} is not a MOS device in the listing")
    return fields[0], fields[2]


# Devices are matched by their drain and source nets in ngspice's expanded listing, never by name, so the
# match holds on a renumbered extracted netlist.
def match_devices(devices, candidates, listing):
    """{injection source: [devices]}: each device goes to the one injection across its channel."""
    nets = {source: frozenset(injection_nets(listing, source)) for source, _ in candidates}
    for source, pair in nets.items():
        if len(pair) != 2:
            raise DataError(f"injection {source} has both ends on one net")
        for net in pair:
            if net != "0" and not any(net in fields[:4] for name, fields in listing.items()
                                      if name != source):
                raise DataError(f"injection {source} is on {net}, which no element of the circuit uses")
    groups = {}
    for device in devices:
        pair = frozenset(channel_nets(listing, device))
        found = [source for source, across in nets.items() if across == pair]
        if not found:
            drain, source_net = channel_nets(listing, device)
            raise DataError(f"{device} is not finite and no injection is across {drain} and {source_net}")
        if len(found) > 1:
            raise DataError(f"{device}: injections {', '.join(found)} are across the same nets")
        groups.setdefault(found[0], []).append(device)
    return groups


def read_injection(path, freq):
    """(|transfer| at each frequency, local conductance at the lowest) from one injection's file."""
    rows = read_columns(path, ncols=6)
    if len(rows) != len(freq) or any(abs(row[0] - f) > 1e-6 * f or abs(row[3] - f) > 1e-6 * f
                                     for row, f in zip(rows, freq)):
        raise DataError(f"{path}: frequencies differ from the noise sweep")
    transfer = [math.hypot(row[1], row[2]) for row in rows]
    local = complex(rows[0][4], rows[0][5])
    if local == 0:
        raise DataError(f"{path}: no voltage across the injection")
    return transfer, (1.0 / local).real


def total_noise(vectors, candidates, listing, folder, temp_c):
    """(rms volts, {device: mean square}, {device: (injection, channel mean square)} of the estimated)."""
    if "frequency" not in vectors:
        raise DataError("noise plot has no frequency vector")
    freq = vectors["frequency"]
    devices = split_devices(vectors)
    if not devices:
        raise DataError("noise plot lists no device")

    # NON-FINITE DEVICES TO INJECTIONS
    # A fully-on nfet_g5v0d10v5 gives negative or NaN channel thermal noise in .noise. Its channel term is
    # replaced by 4kT g |Z|^2 from a unit AC current injected across its drain and source, and any other
    # term that is not finite and positive fails the run.
    bad = sorted(device for device, (total, _) in devices.items() if not is_good(vectors[total]))
    for device in bad:
        total, parts = devices[device]
        for part in parts:
            if not part.endswith(".id") and not is_good(vectors[part]):
                raise DataError(f"{part} is not finite")
        if not any(part.endswith(".id") for part in parts):
            raise DataError(f"{total} is not finite and has no channel term to replace")
    groups = match_devices(bad, candidates, listing)
    files = dict(candidates)

    # ESTIMATES
    # Parallel devices across one injection share the conductance that it measured.
    channel = {}
    for source, members in groups.items():
        transfer, conductance = read_injection(os.path.join(folder, files[source]), freq)
        density_sq = estimate(transfer, conductance / len(members), temp_c)
        for device in members:
            channel[device] = (source, density_sq)

    # SUM
    contributions = {}
    for device, (total, parts) in sorted(devices.items()):
        if device in channel:
            density_sq = channel[device][1]
            for part in parts:
                if not part.endswith(".id"):
                    density_sq = [a + b * b for a, b in zip(density_sq, vectors[part])]
        else:
            density_sq = [v * v for v in vectors[total]]
        contributions[device] = integrate(freq, density_sq)
    estimated = {device: (source, integrate(freq, density_sq))
                 for device, (source, density_sq) in channel.items()}
    return math.sqrt(sum(contributions.values())), contributions, estimated


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    raw = os.path.join(folder, argv[1] if len(argv) > 1 else "noise.raw")
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("noise: SIGNOFF_TEMP is not set")
        return 2
    try:
        log = read_run_log(folder)
    except DataError as err:
        print(f"noise: {err}")
        return 1

    # A dead or railed macro is no failure of this script: the deck's guard withheld the analysis,
    # and the row fails as unmeasured because no figure is printed.
    refusal = withheld(log)
    if refusal:
        print(f"noise: {refusal}")
        return 0

    try:
        vectors = read_raw_ascii(raw)
        rms, contributions, estimated = total_noise(vectors, read_candidates(log), read_listing(log),
                                                    folder, temp_c)
    except (DataError, OSError) as err:
        print(f"noise: {err}")
        return 1
    print(f"vout_uvrms = {rms * 1e6:.4f}")
    print(f"estimated_devices = {len(estimated)}")
    for device, (source, channel) in sorted(estimated.items()):
        print(f"note: channel noise of {device} estimated through {source}: "
              f"{math.sqrt(channel) * 1e6:.3f} uV rms")
    ranked = sorted(contributions.items(), key=lambda item: -item[1])
    for device, value in ranked[:8]:
        print(f"note: {device} {math.sqrt(value) * 1e6:.3f} uV rms")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
