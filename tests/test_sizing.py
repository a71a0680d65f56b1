from pathlib import Path

import pytest

from alstave import AlstaveError, sizing, spice
from alstave.corners import load_corners

CASES = Path(__file__).parent / "cases" / "sizing"
RUN_DIR = Path("build/runs/sizing/test")
CROSSING = 0.9337


def tt_corner():
    return [corner for corner in load_corners() if corner.name == "tt_025C_1v80"]


def fake_measure(difference, calls=None):
    def measure(widths, name):
        if calls is not None:
            calls.append((name, list(widths)))
        return [difference(width) for width in widths], RUN_DIR / name
    return measure


# rise minus fall falls as the pfet widens, roughly as in the chain
def falling(width):
    return 50e-12 * (CROSSING / width - 1) + 3e-12 * (width - CROSSING)


def rising(width):
    return -falling(width)


# BISECTION
@pytest.mark.parametrize("difference", [falling, rising])
def test_bracket_in_both_orders_gives_same_crossing(difference):
    forward = sizing.bisect(fake_measure(difference), (0.42, 3.36))
    backward = sizing.bisect(fake_measure(difference), (3.36, 0.42))
    assert forward == pytest.approx(backward, abs=1e-9)
    assert forward == pytest.approx(CROSSING, abs=(3.36 - 0.42) / 2 ** sizing.STEPS)
    assert sizing.snap(forward) == 0.93


def test_ends_share_one_session_and_steps_are_counted():
    calls = []
    sizing.bisect(fake_measure(falling, calls), (0.42, 3.36), steps=4)
    assert calls[0] == ("ends", [0.42, 3.36])
    assert [name for name, _ in calls[1:]] == ["step1", "step2", "step3", "step4"]


@pytest.mark.parametrize("sign", [1, -1])
def test_same_sign_at_both_ends_fails_naming_run_folder(sign):
    calls = []
    measure = fake_measure(lambda width: sign * (1e-12 + width * 1e-12), calls)
    with pytest.raises(AlstaveError, match=r"same sign.*run folder build/runs/sizing/test/ends"):
        sizing.bisect(measure, (0.42, 3.36))
    assert len(calls) == 1


def test_crossing_just_inside_the_bracket_end_is_found():
    just_inside = 3.36 - 0.001
    result = sizing.bisect(fake_measure(lambda width: just_inside - width), (0.42, 3.36))
    assert result == pytest.approx(just_inside, abs=1e-6)


def test_crossing_just_past_the_bracket_end_fails():
    just_past = 3.36 + 0.001
    with pytest.raises(AlstaveError, match="same sign"):
        sizing.bisect(fake_measure(lambda width: just_past - width), (0.42, 3.36))


def test_wrong_result_count_fails():
    def measure(widths, name):
        return [1e-12], RUN_DIR / name
    with pytest.raises(AlstaveError, match="run folder"):
        sizing.bisect(measure, (0.42, 3.36))


def test_snap_to_grid():
    assert sizing.snap(0.934) == 0.93
    assert sizing.snap(0.936) == 0.94
    assert sizing.snap(1.975) in (1.97, 1.98)


# READING THE SESSION LOG
@pytest.fixture
def canned(monkeypatch):
    """simulate() on a stored log instead of an ngspice session."""
    monkeypatch.setattr(sizing.kit, "model_lines", lambda process: ["* models"])

    def use(name):
        monkeypatch.setattr(spice, "run", lambda deck, run_dir: (CASES / name).read_text())
        chains = [{"key": "c0", "wn": 0.42, "wp": 0.93}]
        return sizing.simulate("tt", tt_corner(), chains, RUN_DIR / "canned")
    return use


def test_good_log_is_read(canned):
    rise, fall = canned("good.log")["c0.tt_025C_1v80"]
    assert (rise, fall) == (5.174e-11, 5.17e-11)


@pytest.mark.parametrize("name, message", [
    ("missing_record.log", "no output for c0.tt_025C_1v80"),
    ("failed_measure.log", "out of interval"),
    ("garbled_value.log", "fall is not a number"),
    ("negative_delay.log", "delay not positive"),
    ("unclosed.log", "never closed"),
])
def test_missing_or_garbled_measurement_fails(canned, name, message):
    with pytest.raises(AlstaveError, match=f"{message}.*run folder build/runs/sizing/test/canned"):
        canned(name)


# DECK
def test_deck_loads_every_tap(monkeypatch):
    monkeypatch.setattr(sizing.kit, "model_lines", lambda process: ["* models"])
    deck = sizing.render("tt", tt_corner(), [{"key": "c0", "wn": 0.42, "wp": 0.93}])
    stages = [line for line in deck.splitlines() if line.startswith("Xc0_")]
    loads = [line for line in deck.splitlines() if line.startswith("Cc0_")]
    assert len(stages) == len(loads) == sizing.STAGES
    assert all(line.endswith(" 0.003p") for line in loads)
    assert stages[1].split()[1:2] == ["c0_1"]
    assert "trig v(c0_3)" in deck and "targ v(c0_4)" in deck


# COMMITTED CELLS
@pytest.mark.parametrize("cell_name", list(sizing.NFET_UM))
def test_committed_netlist_uses_the_sized_nfet_and_chosen_pfet(cell_name):
    nfet, pfet, model = sizing.netlist_sizes(cell_name)
    assert nfet == sizing.NFET_UM[cell_name]
    assert model == sizing.PFET
    assert pfet == round(pfet, 2)


def test_committed_cells_are_balanced_at_tt():
    """One short ngspice session with the widths read from cells/."""
    chains = []
    for index, cell_name in enumerate(sizing.NFET_UM):
        nfet, pfet, _ = sizing.netlist_sizes(cell_name)
        chains.append({"key": f"c{index}", "wn": nfet, "wp": pfet})
    results = sizing.simulate("tt", tt_corner(), chains, RUN_DIR / "committed")
    for rise, fall in results.values():
        assert rise / fall == pytest.approx(1.0, abs=0.01)
