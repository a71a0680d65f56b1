import json
import math
from pathlib import Path

import pytest

from alstave import AlstaveError, waveform
from alstave.characterise import chain_edge
from alstave.corners import load_corners

CASES = Path(__file__).parent / "cases" / "chain_edge"
RUN_DIR = Path("build/runs/chain_edge/test")
VDD = 1.8
BODY = 0.9  # highest share at which every corner's edge follows the common shape
AGREEMENT = 0.05


def synthetic(kick=True, points=12001):
    """A tanh edge with a kick against it and a rebound at its start and a ring at its end."""
    times = [-6 + 12 * index / (points - 1) for index in range(points)]
    shares = []
    for moment in times:
        share = (1 + math.tanh(moment)) / 2
        if kick:
            share += (-0.05 * math.exp(-((moment + 5.5) / 0.3) ** 2)
                      + 0.04 * math.exp(-((moment + 4.5) / 0.3) ** 2)
                      - 0.03 * math.exp(-((moment - 4.5) / 0.3) ** 2))
        shares.append(share)
    return times, shares


def expected():
    slew = 2 * math.atanh(2 * waveform.UPPER - 1)
    return [math.atanh(2 * share - 1) / slew for share in chain_edge.SHARES]


# EXTRACTION
def test_kick_and_ring_are_passed_over():
    times, shares = synthetic()
    raw = chain_edge.crossings(times, [VDD * share for share in shares], 0, VDD, "synthetic")
    found = chain_edge.scaled(raw)
    assert found == pytest.approx(expected(), abs=1e-4)
    at = dict(zip(chain_edge.SHARES, found))
    assert at[waveform.UPPER] - at[waveform.LOWER] == pytest.approx(1, abs=1e-12)


def test_falling_edge_mirrors_its_rising_twin():
    times, shares = synthetic()
    rising = chain_edge.crossings(times, [VDD * share for share in shares], 0, VDD, "rise")
    falling = chain_edge.crossings(times, [VDD * (1 - share) for share in shares], VDD, 0, "fall")
    assert chain_edge.scaled(falling) == pytest.approx(chain_edge.scaled(rising), abs=1e-9)


# AVERAGING
def test_average_is_independent_of_order():
    tanh = expected()
    ramp = chain_edge.scaled(chain_edge.SHARES)
    forward = chain_edge.common([tanh, ramp])
    backward = chain_edge.common([ramp, tanh])
    assert forward == backward
    for single in (tanh, ramp):
        alone = [time for time, _ in chain_edge.common([single])]
        assert [time for time, _ in forward] != pytest.approx(alone, abs=1e-3)
    waveform.Shape("average", tuple(forward))


# WAVEFORM FILES
def test_good_file_gives_both_edges():
    found = chain_edge.corner_edges(CASES / "good.txt", VDD)
    assert set(found) == {"rise", "fall"}


@pytest.mark.parametrize("case, message", [
    ("missing_column.txt", r"no column v\(tap6\)"),
    ("short_edge.txt", r"tap 6 rise: the edge never crosses share 0.99"),
    ("backwards_time.txt", r"time does not rise"),
])
def test_bad_file_fails_naming_it(case, message):
    with pytest.raises(AlstaveError, match=f"{case}.*{message}"):
        chain_edge.corner_edges(CASES / case, VDD)


# COMMITTED SHAPE
def test_committed_shape_loads_and_is_current():
    shape = waveform.load()
    assert shape.name == "chain_edge"
    assert chain_edge.stale() == []


def test_changed_netlist_makes_shape_stale(tmp_path):
    data = json.loads(waveform.CHAIN_EDGE.read_text())
    data["netlists"][str(chain_edge.netlists()[0])] = "0" * 64
    copy = tmp_path / "chain_edge.json"
    copy.write_text(json.dumps(data))
    assert len(chain_edge.stale(copy)) == 1


def test_typical_run_reproduces_committed_shape():
    committed = waveform.load()
    recorded = json.loads(waveform.CHAIN_EDGE.read_text())["deviation"]
    typical = [corner for corner in load_corners() if corner.name == "tt_025C_1v80"]
    raw = chain_edge.simulate("tt", typical, RUN_DIR)["tt_025C_1v80"]
    edges = {edge: chain_edge.scaled(times) for edge, times in raw.items()}

    # above 90 percent the corners part, so the tail is held to the recorded deviation instead
    shape = waveform.Shape("typical", tuple(chain_edge.common(list(edges.values()))))
    for share in chain_edge.SHARES:
        if share <= BODY:
            assert (shape.at(share) - shape.middle == pytest.approx(
                committed.at(share) - committed.middle, abs=AGREEMENT)), share
    for edge, found in edges.items():
        assert chain_edge.deviation(found, committed) == pytest.approx(
            recorded["tt_025C_1v80"][edge], abs=1e-5)
