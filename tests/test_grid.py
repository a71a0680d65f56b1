import pytest

from alstave import AlstaveError
from alstave.characterise.grid import (between_errors, interpolate, load_axis, misses, probe_points,
                                       refine, slew_axis)

SLEWS = [0.01, 0.05, 0.2, 1.5]
LOADS = [0.0005, 0.002, 0.01, 0.06]


def plane(x, y):
    # bilinear, so interpolation must be exact; every corner value differs
    return 0.01 + 0.3 * x + 7.0 * y + 11.0 * x * y


TABLE = [[plane(x, y) for y in LOADS] for x in SLEWS]


@pytest.mark.parametrize("x, y", [
    (0.03, 0.001),   # off the grid in both axes
    (0.7, 0.0015),   # last slew interval
    (0.02, 0.04),    # last load interval
    (1.1, 0.05),     # last interval of both
    (0.05, 0.03),    # on a slew point, off the load points
])
def test_interpolation_off_grid(x, y):
    assert interpolate(SLEWS, LOADS, TABLE, x, y) == pytest.approx(plane(x, y), rel=1e-12)


def test_interpolation_on_grid_returns_the_entry():
    assert interpolate(SLEWS, LOADS, TABLE, 0.2, 0.01) == pytest.approx(TABLE[2][2])


def test_interpolation_extrapolates_from_the_end_interval():
    assert interpolate(SLEWS, LOADS, TABLE, 2.0, 0.1) == pytest.approx(plane(2.0, 0.1))


def test_interpolation_picks_the_right_corner_of_a_skewed_table():
    # a table that is not bilinear: only one corner is raised
    table = [row[:] for row in TABLE]
    table[3][3] += 1.0
    middle = interpolate(SLEWS, LOADS, table, (0.2 + 1.5) / 2, (0.01 + 0.06) / 2)
    assert middle == pytest.approx(plane((0.2 + 1.5) / 2, (0.01 + 0.06) / 2) + 0.25)
    assert interpolate(SLEWS, LOADS, table, 0.02, 0.001) == pytest.approx(plane(0.02, 0.001))


def test_bad_table_shape_fails():
    with pytest.raises(AlstaveError):
        interpolate(SLEWS, LOADS, TABLE[:-1], 0.1, 0.001)


def test_slew_axis_is_capped_at_max_transition():
    assert slew_axis([0.01, 0.08, 0.63, 1.77, 5.0]) == [0.01, 0.08, 0.63, 1.5]
    assert slew_axis([0.01, 0.65, 1.5]) == [0.01, 0.65, 1.5]


def test_load_axis_ends_on_the_maximum_load():
    assert load_axis([0.0005, 0.0035, 0.025, 0.18], 0.12) == [0.0005, 0.0035, 0.025, 0.12]
    with pytest.raises(AlstaveError):
        load_axis([0.01, 0.02], 0.001)


def curved(x, y):
    return 0.01 + 0.3 * x * x + 7.0 * y


def test_between_points_check_finds_a_curved_axis_and_refines_it():
    table = [[curved(x, y) for y in LOADS] for x in SLEWS]
    measured = {(x, y): {"cell_rise": curved(x, y)} for _, _, x, y in probe_points(SLEWS, LOADS)}
    found = misses(between_errors(SLEWS, LOADS, {"cell_rise": table}, measured))
    assert found and {miss[3] for miss in found} <= {"slew", "both"}
    new_slews, new_loads = refine(SLEWS, LOADS, found)
    assert new_loads == LOADS
    assert (0.2 + 1.5) / 2 in new_slews


def test_between_points_check_passes_a_bilinear_table():
    measured = {(x, y): {"cell_rise": plane(x, y)} for _, _, x, y in probe_points(SLEWS, LOADS)}
    assert misses(between_errors(SLEWS, LOADS, {"cell_rise": TABLE}, measured)) == []


@pytest.mark.parametrize("first, second", [(0.030, 0.020), (0.020, 0.030)])
def test_worst_between_error_is_found_in_either_order(first, second):
    table = [[0.1] * len(LOADS) for _ in SLEWS]
    measured = {(x, y): {"cell_rise": 0.1} for _, _, x, y in probe_points(SLEWS, LOADS)}
    points = [(x, y) for _, _, x, y in probe_points(SLEWS, LOADS)]
    measured[points[0]] = {"cell_rise": 0.1 + first}
    measured[points[-1]] = {"cell_rise": 0.1 + second}
    worst = between_errors(SLEWS, LOADS, {"cell_rise": table}, measured)[0]
    assert worst[0] == pytest.approx(0.030)


def test_error_just_past_our_bound_is_a_miss():
    # 2.5 % of 0.1 ns is 2.5 ps, above the 1 ps floor
    table = [[0.1] * len(LOADS) for _ in SLEWS]
    # the bound is 2.5 % of the simulated value, so it is reached at 0.1 / 39 ns
    for error, expected in ((0.00258, 1), (0.00255, 0)):
        measured = {(x, y): {"cell_rise": 0.1} for _, _, x, y in probe_points(SLEWS, LOADS)}
        key = next(iter(measured))
        measured[key] = {"cell_rise": 0.1 + error}
        assert len(misses(between_errors(SLEWS, LOADS, {"cell_rise": table}, measured))) == expected


def test_small_values_refine_on_the_one_picosecond_floor():
    # 2.5 % of 20 ps is 0.5 ps, so the 1 ps floor decides
    table = [[0.02] * len(LOADS) for _ in SLEWS]
    for error, expected in ((0.0011, 1), (0.0009, 0)):
        measured = {(x, y): {"cell_rise": 0.02} for _, _, x, y in probe_points(SLEWS, LOADS)}
        measured[next(iter(measured))] = {"cell_rise": 0.02 + error}
        assert len(misses(between_errors(SLEWS, LOADS, {"cell_rise": table}, measured))) == expected


def test_large_values_refine_on_the_percentage():
    # 1.5 ps on 400 ps is well inside 2.5 %, 3 ps on 100 ps is not
    for value, error, expected in ((0.4, 0.0015, 0), (0.1, 0.003, 1)):
        table = [[value] * len(LOADS) for _ in SLEWS]
        measured = {(x, y): {"cell_rise": value} for _, _, x, y in probe_points(SLEWS, LOADS)}
        measured[next(iter(measured))] = {"cell_rise": value + error}
        assert len(misses(between_errors(SLEWS, LOADS, {"cell_rise": table}, measured))) == expected


@pytest.mark.parametrize("max_load", [0.025, 0.025025, 0.0245])
def test_maximum_load_near_a_kit_point_gives_no_duplicate(max_load):
    axis = load_axis([0.0005, 0.0035, 0.025, 0.18], max_load)
    assert axis == [0.0005, 0.0035, max_load]


def test_slew_axis_that_jumps_past_max_transition_ends_on_it():
    assert slew_axis([0.01, 0.22, 0.63, 1.77, 5.0]) == [0.01, 0.22, 0.63, 1.5]
