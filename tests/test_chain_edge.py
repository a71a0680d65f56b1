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
    raw = chain_edge.simulate("tt", typical, RUN_DIR)[0]["tt_025C_1v80"]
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


# CLOSED LINE
def test_committed_closed_line_loads_and_is_current():
    shape = waveform.load(waveform.CLOSED_CHAIN_EDGE)
    assert shape.name == "closed_chain_edge"
    assert chain_edge.stale(waveform.CLOSED_CHAIN_EDGE) == []
    assert set(waveform.tap_slews(waveform.CLOSED_CHAIN_EDGE)) == {
        corner.name for corner in load_corners()}
    # the closed line's taps are faster than the transparent line's at every corner
    for name, slews in waveform.tap_slews(waveform.CLOSED_CHAIN_EDGE).items():
        for edge, slew in slews.items():
            assert slew < waveform.tap_slews()[name][edge], (name, edge)
    # and its edge has less tail above 90 percent
    opened = waveform.load()
    assert shape.at(0.98) - shape.middle < opened.at(0.98) - opened.middle - 0.5


def test_typical_closed_run_reproduces_committed_input_capacitance():
    typical = [corner for corner in load_corners() if corner.name == "tt_025C_1v80"]
    _, found = chain_edge.simulate("tt", typical, RUN_DIR / "closed", chain_edge.CLOSED)
    committed = waveform.input_capacitance()["tt_025C_1v80"]
    for edge in ("rise", "fall"):
        assert found["tt_025C_1v80"][edge] == pytest.approx(committed[edge], rel=1e-6), edge


@pytest.mark.parametrize("edit, message", [
    (lambda data: data.pop("input_capacitance"), "no input capacitance"),
    (lambda data: data["input_capacitance"]["tt_025C_1v80"].pop("fall"), "no input capacitance"),
    (lambda data: data["input_capacitance"]["tt_025C_1v80"].update(rise="2.6e-3 pF"),
     "no input capacitance"),
    (lambda data: data["input_capacitance"]["tt_025C_1v80"].update(rise=-0.0026),
     "outside 0 to 0.1 pF"),
    (lambda data: data.update(input_capacitance={}), "missing or outside"),
])
def test_missing_or_garbled_input_capacitance_fails(tmp_path, edit, message):
    data = json.loads(waveform.CLOSED_CHAIN_EDGE.read_text())
    edit(data)
    copy = tmp_path / "chain_edge_closed.json"
    copy.write_text(json.dumps(data))
    with pytest.raises(AlstaveError, match=message):
        waveform.input_capacitance(copy)


def test_open_file_has_no_input_capacitance():
    with pytest.raises(AlstaveError, match="no input capacitance"):
        waveform.input_capacitance(waveform.CHAIN_EDGE)


# CHARGE UP TO A CROSSING
TIMES = [0.0, 1.0, 2.0, 4.0]
RAMP_CURRENT = [0.0, 2.0, 4.0, 8.0]  # 2 t, so the charge to t is t squared


@pytest.mark.parametrize("until, charge", [(1.0, 1.0), (1.5, 2.25), (3.0, 9.0), (4.0, 16.0)])
def test_charge_to_a_time_between_samples(until, charge):
    assert chain_edge.charge_to(TIMES, RAMP_CURRENT, until) == pytest.approx(charge, rel=1e-12)


@pytest.mark.parametrize("until", [0.0, 4.001, -1.0])
def test_charge_to_a_time_outside_the_waveform_fails(until):
    with pytest.raises(AlstaveError, match="outside the waveform"):
        chain_edge.charge_to(TIMES, RAMP_CURRENT, until)


def write_sensed(path, fall_sign=1, rise_sign=1):
    """A closed-line file whose A currents are 1 uA steps, drawn into the rising A and
    returned from the falling one, each sign turned over where asked."""
    lines = ["time v(tap5) v(tap6) i(vsense5) i(vsense6)"]
    for step in range(41):
        time = step * 0.1e-9
        current = 1e-6 if time < 1e-9 else 0.0
        lines.append(f"{time:.6e} {VDD:.6e} 0 {-current * fall_sign:.6e} "
                     f"{current * rise_sign:.6e}")
    path.write_text("\n".join(lines) + "\n")


def test_input_capacitance_is_the_charge_to_the_middle_over_half_the_swing(tmp_path):
    write_sensed(tmp_path / "line.txt")
    found = chain_edge.input_capacitance(tmp_path / "line.txt", VDD,
                                         {"rise": 2e-9, "fall": 1.5e-9})
    # 1 uA up to the sample at 0.9 ns, then down to 0 at 1 ns: 0.95 fC over 0.9 V
    assert found == pytest.approx({"rise": 0.95e-15 / (VDD / 2) * 1e12,
                                   "fall": 0.95e-15 / (VDD / 2) * 1e12}, rel=1e-9)


@pytest.mark.parametrize("signs, message", [((-1, 1), r"tap 5 \(fall\)"),
                                            ((1, -1), r"tap 6 \(rise\)")])
def test_input_charge_of_the_wrong_sign_fails(tmp_path, signs, message):
    write_sensed(tmp_path / "line.txt", *signs)
    with pytest.raises(AlstaveError, match=f"{message} draws charge of the wrong sign"):
        chain_edge.input_capacitance(tmp_path / "line.txt", VDD, {"rise": 2e-9, "fall": 2e-9})
