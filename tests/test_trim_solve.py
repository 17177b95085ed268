import pytest

from trim_solve import TrimError, first_code, nearer, neighbour, solve_code, solved_neighbour

R1 = 170e3
R2_MID = 80e3
UNIT = 368.0


def vout(code, vref=0.8, unit=UNIT, r2_mid=R2_MID):
    r2 = r2_mid + (16 - code) * unit
    return vref * (1 + R1 / r2)


def best_code(vref):
    return min(range(32), key=lambda code: abs(vout(code, vref) - 2.5))


@pytest.mark.parametrize("error_mv", [-110, -70, -30, 0, 30, 70, 110])
def test_code_matches_brute_force(error_mv):
    vref = 0.8 * (2.5 + error_mv * 1e-3) / 2.5
    code = first_code(vout(8, vref), vout(16, vref), vout(24, vref))
    assert code == best_code(vref)


def test_exact_code_and_direction():
    vref = 0.8 * 2.43 / 2.5
    exact = solve_code(vout(8, vref), vout(16, vref), vout(24, vref))
    assert exact > 16
    vref = 0.8 * 2.57 / 2.5
    assert solve_code(vout(8, vref), vout(16, vref), vout(24, vref)) < 16


def test_step_scale_is_not_off_by_two():
    vref = 0.8 * 2.45 / 2.5
    exact = solve_code(vout(8, vref), vout(16, vref), vout(24, vref))
    assert vout(round(exact), vref) == pytest.approx(2.5, abs=0.005)


def test_ratio_solve_beats_linear_at_70_mv():
    vref = 0.8 * 2.43 / 2.5
    v8, v16, v24 = vout(8, vref), vout(16, vref), vout(24, vref)
    linear = 16 + round((2.5 - v16) / ((v24 - v8) / 16))
    assert first_code(v8, v16, v24) == best_code(vref)
    assert abs(vout(best_code(vref), vref) - 2.5) <= abs(vout(linear, vref) - 2.5)


def test_neighbour_moves_towards_target():
    assert neighbour(16, 2.49) == 17
    assert neighbour(16, 2.51) == 15
    assert neighbour(31, 2.40) is None
    assert neighbour(0, 2.60) is None


def test_nearer_in_both_orders():
    low, high = (15, 2.4962), (16, 2.5051)
    assert nearer(low, high) == low
    assert nearer(high, low) == low
    assert nearer((3, 2.5100), (4, 2.4990)) == (4, 2.4990)
    assert nearer((4, 2.4990), (3, 2.5100)) == (4, 2.4990)


def test_swapped_segments_fail():
    with pytest.raises(TrimError):
        solve_code(vout(24), vout(16), vout(8))


@pytest.mark.parametrize("bad", [float("nan"), -2.5, 0.0, "2.5", None])
def test_garbled_input_fails(bad):
    with pytest.raises(TrimError):
        solve_code(bad, vout(16), vout(24))
    with pytest.raises(TrimError):
        nearer((1, bad), (2, 2.5))


@pytest.mark.parametrize("mid", [775, 2525, 25000, 26275, 65525])
def test_reading_on_the_divider_reach_fails(mid):
    # 25 v_low = 8 v_mid in 100 uV steps is a gain of exactly 1, whichever way the float rounding falls
    on_reach = 8 * mid // 25
    high = min(mid + 1000, 65535)
    with pytest.raises(TrimError):
        first_code(on_reach * 1e-4, mid * 1e-4, high * 1e-4)
    with pytest.raises(TrimError):
        first_code((mid * 39 // 40) * 1e-4, mid * 1e-4, high * 1e-4, target=on_reach * 1e-4)
    first_code((on_reach + 1) * 1e-4, mid * 1e-4, high * 1e-4)
    first_code((mid * 39 // 40) * 1e-4, mid * 1e-4, high * 1e-4, target=(on_reach + 1) * 1e-4)


def test_solved_neighbour_follows_the_solved_side():
    vref = 0.8 * 2.57 / 2.5
    readings = vout(8, vref), vout(16, vref), vout(24, vref)
    exact = solve_code(*readings)
    code = first_code(*readings)
    assert solved_neighbour(*readings) == (code + 1 if exact >= code else code - 1)
    assert solved_neighbour(2.4377, 2.5, 2.5672) == 17
    assert solved_neighbour(2.5915, 2.6577, 2.7292) is None
    assert solved_neighbour(2.2889, 2.3474, 2.4105) is None
