import json
from dataclasses import dataclass
from pathlib import Path

from alstave import AlstaveError

CHAIN_EDGE = Path("lib/chain_edge.json")
CLOSED_CHAIN_EDGE = Path("lib/chain_edge_closed.json")  # the same line with its samplers closed
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8  # slew thresholds and delay threshold, shares of the swing


@dataclass(frozen=True)
class Shape:
    """A rising input edge as (time, share of the swing) points.

    Time is in units of the edge's own 20 to 80 percent time and starts at 0,
    so that an edge of any slew is this shape stretched by the slew. A falling
    edge is the same shape mirrored.
    """
    name: str
    points: tuple

    def __post_init__(self):
        points = self.points
        if len(points) < 2:
            raise AlstaveError(f"waveform {self.name}: fewer than two points")
        times = [time for time, _ in points]
        shares = [share for _, share in points]
        if times[0] != 0 or shares[0] != 0 or shares[-1] != 1:
            raise AlstaveError(f"waveform {self.name}: must start at time 0 and run from share 0 to 1")
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise AlstaveError(f"waveform {self.name}: times do not rise strictly")
        if any(later <= earlier for earlier, later in zip(shares, shares[1:])):
            raise AlstaveError(f"waveform {self.name}: shares do not rise strictly")
        if abs(self.at(UPPER) - self.at(LOWER) - 1) > 1e-6:
            raise AlstaveError(f"waveform {self.name}: the 20 to 80 percent time is "
                               f"{self.at(UPPER) - self.at(LOWER):.6g}, not 1")

    def at(self, share):
        """Time at which the edge reaches a share of the swing."""
        for (t0, s0), (t1, s1) in zip(self.points, self.points[1:]):
            if s0 <= share <= s1:
                return t0 + (t1 - t0) * (share - s0) / (s1 - s0)
        raise AlstaveError(f"waveform {self.name}: share {share} outside 0 to 1")

    @property
    def span(self):
        """Full length of an edge of unit slew."""
        return self.points[-1][0]

    @property
    def middle(self):
        return self.at(MIDDLE)

    def edge(self, middle, slew, start, end):
        """(time, level) points of one edge whose 50 percent point lies at middle."""
        return [(middle + (time - self.middle) * slew, start + (end - start) * share)
                for time, share in self.points]

    def share(self, time):
        """Share of the swing at a time in units of the slew from the start."""
        if time <= 0:
            return 0.0
        for (t0, s0), (t1, s1) in zip(self.points, self.points[1:]):
            if time <= t1:
                return s0 + (s1 - s0) * (time - t0) / (t1 - t0)
        return 1.0

    def rows(self, slews):
        """Liberty's normalized_driver_waveform: the shares and the time to each at every slew."""
        shares = [share for _, share in self.points]
        return shares, [[time * slew for time, _ in self.points] for slew in slews]


# the kit's ramp, whose full swing takes 1 / 0.6 of its 20-80 time
RAMP = Shape("ramp", ((0.0, 0.0), (1 / (UPPER - LOWER), 1.0)))


def superpose(start, edges, shape):
    """PWL (time, level) points of a pin that starts at a level and makes edges in turn.

    edges are (middle, slew, start level, end level). Overlapping edges add, and
    the sum is held between 0 and 1, as a short pulse of two edges needs.
    """
    spans = [shape.edge(middle, slew, begin, end) for middle, slew, begin, end in edges]
    times = sorted({round(time, 9) for points in spans for time, _ in points})
    if not times:
        return [(0.0, start)]
    level = []
    for time in times:
        total = start
        for (middle, slew, begin, end) in edges:
            share = shape.share((time - middle) / slew + shape.middle)
            total += (end - begin) * share
        level.append(min(max(total, 0.0), 1.0))
    return list(zip(times, level))


def load(path=CHAIN_EDGE):
    """The committed chain-edge shape."""
    path = Path(path)
    if not path.is_file():
        raise AlstaveError(f"driver waveform missing: {path}")
    try:
        data = json.loads(path.read_text())
        points = tuple((float(time), float(share)) for time, share in data["points"])
    except (ValueError, KeyError, TypeError) as error:
        raise AlstaveError(f"{path}: not a driver waveform ({error})") from None
    return Shape(data.get("name", "chain_edge"), points)


def _edge_figures(path, key, what, limit, unit):
    """Rise and fall figures of one key of a chain-edge file, by corner, each above 0 and
    below limit."""
    path = Path(path)
    try:
        values = json.loads(path.read_text())[key]
        found = {corner: {edge: float(figures[edge]) for edge in ("rise", "fall")}
                 for corner, figures in values.items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise AlstaveError(f"{path}: no {what} ({error})") from None
    if not found or any(not 0 < value < limit for figures in found.values()
                        for value in figures.values()):
        raise AlstaveError(f"{path}: {what} missing or outside 0 to {limit:g} {unit}: {found}")
    return found


def tap_slews(path=CHAIN_EDGE):
    """20 to 80 percent times in ns of the rising and falling tap edges, by corner."""
    return _edge_figures(path, "slews", "tap slews", 1.5, "ns")


def input_capacitance(path=CLOSED_CHAIN_EDGE):
    """Rise and fall capacitance in pF of the chain stage's A read inside the line, by corner."""
    return _edge_figures(path, "input_capacitance", "input capacitance", 0.1, "pF")
