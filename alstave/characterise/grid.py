import bisect

from alstave import AlstaveError

MAX_TRANSITION_NS = 1.5
MAX_REFINE_ROUNDS = 3

# Our own bound for the error between grid points, half of signoff's 5 % or
# 2 ps, so that a point signoff picks off our midpoints still lands inside
REFINE_PCT = 2.5
REFINE_NS = 0.001


def _interval(axis, value):
    if len(axis) < 2:
        raise AlstaveError("a table axis needs two points")
    position = bisect.bisect_right(axis, value) - 1
    return min(max(position, 0), len(axis) - 2)


def interpolate(index_1, index_2, values, x, y):
    """Bilinear interpolation in a Liberty table, extrapolating linearly past its ends as OpenSTA does."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise AlstaveError("table shape does not match its indices")
    i = _interval(index_1, x)
    j = _interval(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def allowed_error(value_ns, percent=REFINE_PCT, floor_ns=REFINE_NS):
    return max(abs(value_ns) * percent / 100.0, floor_ns)


def slew_axis(kit_slews, limit=MAX_TRANSITION_NS):
    """The kit's slew points up to max_transition, ending on it."""
    points = sorted(point for point in kit_slews if point < limit * (1 - 1e-6))
    return points + [limit]


def load_axis(kit_loads, max_load):
    """The kit's load points below the load at which the output slew reaches max_transition, ending on it."""
    if max_load <= 0:
        raise AlstaveError(f"maximum load {max_load} is not positive")
    points = sorted(point for point in kit_loads if point < max_load * 0.9)
    if not points:
        raise AlstaveError(f"maximum load {max_load} pF lies below every kit index point")
    return points + [max_load]


def midpoints(axis):
    return [(axis[k] + axis[k + 1]) / 2 for k in range(len(axis) - 1)]


def probe_points(index_1, index_2):
    """Points between grid points: the middle of every edge and of every rectangle."""
    mid_1 = midpoints(index_1)
    mid_2 = midpoints(index_2)
    points = []
    for i, x in enumerate(mid_1):
        for y in index_2:
            points.append(("slew", i, x, y))
    for j, y in enumerate(mid_2):
        for x in index_1:
            points.append(("load", j, x, y))
    for i, x in enumerate(mid_1):
        for j, y in enumerate(mid_2):
            points.append(("both", (i, j), x, y))
    return points


def between_errors(index_1, index_2, tables, measured):
    """Compare tables with simulations between grid points.

    tables maps a table name to its values on the grid; measured maps
    (x, y) to a dict of the same names. Returns every comparison as
    (error_ns, allowed_ns, name, kind, where, x, y), the largest share of
    its bound first; a miss is one whose error exceeds its bound.
    """
    errors = []
    for kind, where, x, y in probe_points(index_1, index_2):
        simulated = measured[(x, y)]
        for name, values in tables.items():
            table = interpolate(index_1, index_2, values, x, y)
            errors.append((abs(table - simulated[name]), allowed_error(simulated[name]), name,
                           kind, where, x, y))
    errors.sort(key=lambda error: (-error[0] / error[1], error[2], error[5], error[6]))
    return errors


def misses(errors):
    return [error for error in errors if error[0] > error[1]]


def refine(index_1, index_2, misses):
    """New axes with a midpoint added in every interval that a miss points at.

    A miss in the middle of a rectangle adds points only where no miss on
    its edges already explains it, in both axes then.
    """
    add_1 = {where for _, _, _, kind, where, _, _ in misses if kind == "slew"}
    add_2 = {where for _, _, _, kind, where, _, _ in misses if kind == "load"}
    for _, _, _, kind, where, _, _ in misses:
        if kind == "both" and where[0] not in add_1 and where[1] not in add_2:
            add_1.add(where[0])
            add_2.add(where[1])
    new_1 = sorted(set(index_1) | {(index_1[k] + index_1[k + 1]) / 2 for k in add_1})
    new_2 = sorted(set(index_2) | {(index_2[k] + index_2[k + 1]) / 2 for k in add_2})
    return new_1, new_2
