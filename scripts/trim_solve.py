import math

CODES = 32
MID = 16
LOW = 8
HIGH = 24
# R2 falls by one trim unit a code, so R2/R1 is linear in the code. It is taken at the design's 8/17 at
# code 16 and its slope comes from codes 8 and 24, so the reference and any offset drop out.
RATIO_MID = 8.0 / 17.0
REACH_TOLERANCE = 1e-9


class TrimError(Exception):
    pass


def _check(value, name):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0.0:
        raise TrimError(f"{name} = {value!r} is not a positive voltage")


def solve_code(v_low, v_mid, v_high, target=2.5, ratio_mid=RATIO_MID):
    """Real-valued code at which VOUT reaches target, from VOUT at codes 8, 16 and 24."""
    for value, name in ((v_low, "v_low"), (v_mid, "v_mid"), (v_high, "v_high"), (target, "target")):
        _check(value, name)
    if not v_low < v_mid < v_high:
        raise TrimError(f"VOUT must rise with the code: {v_low:.4f}, {v_mid:.4f}, {v_high:.4f} V")
    gain_mid = 1.0 + 1.0 / ratio_mid

    # A reading exactly on the divider's reach (25 v = 8 v_mid in 100 uV steps) must fail whichever way the
    # float rounding falls, as it does in the exact RTL. One step inside it is still 2e-6 above a gain of 1.
    def ratio_at(vout):
        gain = vout / v_mid * gain_mid
        if gain <= 1.0 + REACH_TOLERANCE:
            raise TrimError(f"{vout:.4f} V is below the divider's reach")
        return 1.0 / (gain - 1.0)

    slope_low = (ratio_at(v_low) - ratio_mid) / (MID - LOW)
    slope_high = (ratio_mid - ratio_at(v_high)) / (HIGH - MID)
    slope = 0.5 * (slope_low + slope_high)
    return MID + (ratio_mid - ratio_at(target)) / slope


def first_code(v_low, v_mid, v_high, target=2.5):
    """Nearest legal code to the solved one."""
    exact = solve_code(v_low, v_mid, v_high, target)
    return min(CODES - 1, max(0, int(math.floor(exact + 0.5))))


def neighbour(code, vout, target=2.5):
    """The code one step towards the target (VOUT rises with the code), or None at an end."""
    step = 1 if vout < target else -1
    other = code + step
    return other if 0 <= other < CODES else None


def nearer(first, second, target=2.5):
    """Of two (code, vout) pairs, the one whose VOUT is nearer the target; the first on a tie."""
    for code, vout in (first, second):
        _check(vout, f"VOUT at code {code}")
    return first if abs(first[1] - target) <= abs(second[1] - target) else second


def solved_neighbour(v_low, v_mid, v_high, target=2.5):
    """The code next to the first one on the side of the solved value (upward on a whole code), or None at an end."""
    exact = solve_code(v_low, v_mid, v_high, target)
    code = min(CODES - 1, max(0, int(math.floor(exact + 0.5))))
    other = code + 1 if exact >= code else code - 1
    return other if 0 <= other < CODES else None
