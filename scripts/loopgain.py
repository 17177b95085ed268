import cmath
import math
import os
import sys

from spicedata import DataError, read_columns


# Tian's combination holds only with the deck's signs: tv = -v(FB)/v(FBA) under voltage injection and
# ti = i(probe)/(1 - i(probe)) under current injection into FBA.
def loop_gain(tv, ti):
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def read_probe(path):
    rows = read_columns(path, ncols=6)
    freq, gain = [], []
    for row in rows:
        if row[0] != row[3]:
            raise DataError(f"{path}: frequency columns disagree at {row[0]}")
        freq.append(row[0])
        gain.append(loop_gain(complex(row[1], row[2]), complex(row[4], row[5])))
    return freq, gain


def unwrapped_phase(gain):
    phase, previous = [], None
    offset = 0.0
    for value in gain:
        angle = math.degrees(cmath.phase(value))
        if previous is not None:
            while angle + offset - previous > 180.0:
                offset -= 360.0
            while angle + offset - previous < -180.0:
                offset += 360.0
        previous = angle + offset
        phase.append(previous)
    return phase


def _cross(freq, values, level, k):
    """Log-frequency interpolation of where values pass level between points k and k + 1."""
    x0, x1 = math.log10(freq[k]), math.log10(freq[k + 1])
    y0, y1 = values[k], values[k + 1]
    share = 0.0 if y1 == y0 else (level - y0) / (y1 - y0)
    return 10 ** (x0 + share * (x1 - x0)), share


def margins(freq, gain):
    """(pm_deg, ugf_hz, gm_db); gm_db is None when the phase never reaches -180 degrees."""
    if len(freq) < 3 or any(not (b > a) for a, b in zip(freq, freq[1:])):
        raise DataError("frequencies must rise through at least three points")
    if any(not (math.isfinite(g.real) and math.isfinite(g.imag)) for g in gain):
        raise DataError("loop gain is not finite")
    if gain[0].real <= 0.0:
        raise DataError(f"loop gain at {freq[0]:g} Hz is {gain[0]:.3g}: the feedback is not negative")
    mag_db = [20.0 * math.log10(abs(g)) for g in gain]
    if mag_db[0] <= 0.0:
        raise DataError(f"loop gain at {freq[0]:g} Hz is {mag_db[0]:.1f} dB: no crossover to measure")
    phase = unwrapped_phase(gain)
    ugf = pm = None
    for k in range(len(freq) - 1):
        if mag_db[k] > 0.0 >= mag_db[k + 1]:
            ugf, share = _cross(freq, mag_db, 0.0, k)
            pm = 180.0 + phase[k] + share * (phase[k + 1] - phase[k])
            break
    if ugf is None:
        raise DataError("loop gain never falls to 0 dB in the swept range")
    gm = None
    for k in range(len(freq) - 1):
        if phase[k] > -180.0 >= phase[k + 1]:
            _, share = _cross(freq, phase, -180.0, k)
            gm = -(mag_db[k] + share * (mag_db[k + 1] - mag_db[k]))
            break
    return pm, ugf, gm


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, argv[1] if len(argv) > 1 else "loop.dat")
    try:
        freq, gain = read_probe(path)
        pm, ugf, gm = margins(freq, gain)
    except DataError as err:
        print(f"loopgain: {err}")
        return 1
    print(f"pm_deg = {pm:.3f}")
    print(f"ugf_hz = {ugf:.6g}")
    print(f"dc_loop_gain_db = {20 * math.log10(abs(gain[0])):.3f}")
    if gm is None:
        worst = -20.0 * math.log10(abs(gain[-1]))
        print(f"note: phase stays above -180 degrees up to {freq[-1]:g} Hz; gain margin is at least {worst:.1f} dB")
        print(f"gain_margin_db = {worst:.3f}")
    else:
        print(f"gain_margin_db = {gm:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
