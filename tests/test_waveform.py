import json

import pytest

from alstave import AlstaveError, waveform
from alstave.waveform import RAMP, Shape

# a made-up edge with a slow tail: 20-80 from 0.5 to 1.5
TAILED = Shape("tailed", ((0.0, 0.0), (0.5, 0.2), (1.0, 0.5), (1.5, 0.8), (3.0, 1.0)))


# SHAPE
def test_ramp_is_the_kit_ramp():
    assert RAMP.span == pytest.approx(1 / 0.6)
    (start, low), (end, high) = RAMP.edge(1.0, 0.06, 0, 1)
    assert (start, low, end, high) == pytest.approx((0.95, 0.0, 1.05, 1.0))


@pytest.mark.parametrize("points, message", [
    (((0.0, 0.0),), "fewer than two"),
    (((0.1, 0.0), (1.77, 1.0)), "start at time 0"),
    (((0.0, 0.0), (1.0, 0.5), (1.0, 0.6), (2.0, 1.0)), "times do not rise"),
    (((0.0, 0.0), (0.5, 0.5), (0.8, 0.4), (2.0, 1.0)), "shares do not rise"),
    (((0.0, 0.0), (0.9, 0.95)), "share 0 to 1"),
    (((0.0, 0.0), (2.0, 1.0)), "20 to 80 percent time is 1.2"),
])
def test_garbled_shape_fails(points, message):
    with pytest.raises(AlstaveError, match=message):
        Shape("bad", points)


def test_falling_edge_is_the_rising_one_mirrored():
    rising = TAILED.edge(2.0, 0.1, 0, 1)
    falling = TAILED.edge(2.0, 0.1, 1, 0)
    assert [time for time, _ in rising] == [time for time, _ in falling]
    assert [level for _, level in falling] == pytest.approx([1 - level for _, level in rising])


def test_edge_has_its_middle_and_slew_where_asked():
    times = {level: time for time, level in TAILED.edge(2.0, 0.1, 0, 1)}
    assert times[0.5] == pytest.approx(2.0)
    assert times[0.8] - times[0.2] == pytest.approx(0.1)
    assert times[0.0] == pytest.approx(1.9)


def test_share_between_points_and_outside():
    assert TAILED.share(-1) == 0.0
    assert TAILED.share(0.75) == pytest.approx(0.35)
    assert TAILED.share(2.25) == pytest.approx(0.9)
    assert TAILED.share(9) == 1.0


# PULSES
def test_overlapping_edges_of_a_ramp_pulse_against_their_geometry():
    # edges 1.6667 ns long with middles 1.0 ns apart: the level falls to 1 - 1/1.6667 = 0.4
    # at the second edge's start and stays there until the first edge ends
    points = waveform.superpose(1, [(2.0, 1.0, 1, 0), (3.0, 1.0, 0, 1)], RAMP)
    levels = dict(points)
    assert min(level for _, level in points) == pytest.approx(0.4)
    assert levels[round(3.0 - 1 / 1.2, 9)] == pytest.approx(0.4)
    assert levels[round(2.0 + 1 / 1.2, 9)] == pytest.approx(0.4)
    assert points[0] == pytest.approx((2.0 - 1 / 1.2, 1))
    assert points[-1] == pytest.approx((3.0 + 1 / 1.2, 1))


def test_edges_far_apart_give_a_full_pulse():
    points = waveform.superpose(1, [(2.0, 0.1, 1, 0), (4.0, 0.1, 0, 1)], TAILED)
    assert min(level for _, level in points) == 0.0
    assert [time for time, _ in points] == sorted(time for time, _ in points)


# COMMITTED FILE
def test_committed_shape_loads():
    shape = waveform.load()
    assert shape.name == "chain_edge"
    assert shape.span > RAMP.span  # a tap edge has a longer tail than the ramp


@pytest.mark.parametrize("text, message", [
    (None, "driver waveform missing"),
    ("{", "not a driver waveform"),
    (json.dumps({"points": [[0, 0], [1]]}), "not a driver waveform"),
    (json.dumps({"name": "x"}), "not a driver waveform"),
])
def test_missing_or_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "chain_edge.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(AlstaveError, match=message):
        waveform.load(path)
