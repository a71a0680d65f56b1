import shutil
from pathlib import Path

import pytest

from alstave import AlstaveError
from alstave.characterise.latch import LatchCharacteriser, Search
from alstave.checks import loads
from alstave.checks.loads import Entry, GateLoaded, compare, direct_entries, gate_line, shipped
from alstave.corners import load_corners, select
from alstave.library import SAMPLER, get_cell, read_subckt

CASES = Path("tests/cases/loads")
LIBERTY = CASES / "dynlatch_tt.lib"
CORNER = "tt_025C_1v80"
SLEWS = [0.01, 0.5, 1.5]
# the tt setup of D rising at GATE_N and D slews of 0.5 ns, searched with 0.5 fF on Q_N, that
# lib/alstave_jm__tt_025C_1v80.lib carried up to commit 72e8683
SHIPPED_AT_LIGHT_LOAD_NS = 0.3135810060


def entry(shipped_ps, direct_ps, purpose="setup", table="rise_constraint", load="1.6 fF"):
    return Entry(CORNER, load, purpose, table, 0.5, 0.5, shipped_ps, direct_ps)


# VERDICT

@pytest.mark.parametrize("shipped_ps, direct_ps, missed", [
    (94.9, 100.0, True),  # 5.1 ps short against 5 percent of 100 ps
    (95.1, 100.0, False),
    (7.9, 10.0, True),  # 2.1 ps short against the 2 ps floor
    (8.1, 10.0, False),
    (-42.1, -40.0, True),  # a negative hold takes its limit from its size
    (-41.9, -40.0, False),
    (300.0, 100.0, False),  # a surplus is no miss
])
def test_an_entry_misses_just_past_its_limit(shipped_ps, direct_ps, missed):
    assert entry(shipped_ps, direct_ps).missed is missed


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_short_and_the_largest_surplus_are_picked_in_either_order(order):
    entries = [entry(90.0, 100.0), entry(10.0, 11.0), entry(400.0, 100.0), entry(150.0, 100.0)]
    entries = entries[::order]
    assert loads.worst_short(entries).shipped_ps == 90.0
    assert loads.largest_surplus(entries).shipped_ps == 400.0


def test_the_worst_short_is_by_share_of_the_limit():
    # 3 ps short of 10 ps is past its 2 ps floor, 4 ps short of 200 ps is inside its 10 ps
    entries = [entry(196.0, 200.0), entry(7.0, 10.0)]
    assert loads.worst_short(entries).direct_ps == 10.0
    assert loads.worst_short(entries[::-1]).direct_ps == 10.0


# SHIPPED TABLES

def test_shipped_tables_are_read_in_ps_with_their_axes():
    entries, axes = shipped(LIBERTY)
    assert axes == (SLEWS, SLEWS)
    assert len(entries) == 2 * 2 * 9 + 3
    assert entries[("setup", "rise_constraint", 0.5, 1.5)] == pytest.approx(250.0 + 100.0 + 20.0)
    assert entries[("setup", "fall_constraint", 1.5, 0.01)] == pytest.approx(200.0 + 200.0 + 3.0)
    assert entries[("hold", "fall_constraint", 0.01, 0.5)] == pytest.approx(-100.0 + 10.0 + 3.0)
    assert entries[("pulse", "fall_constraint", 1.5, 0.0)] == pytest.approx(6661.5)


def edited(tmp_path, old, new):
    text = LIBERTY.read_text()
    assert old in text
    path = tmp_path / LIBERTY.name
    path.write_text(text.replace(old, new, 1))
    return path


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(AlstaveError, match="missing"):
        shipped(tmp_path / "alstave_jm__tt_025C_1v80.lib")


def test_a_missing_pulse_width_fails(tmp_path):
    path = edited(tmp_path, 'timing_type : "min_pulse_width";', 'timing_type : "recovery_rising";')
    with pytest.raises(AlstaveError, match="does not know"):
        shipped(path)


def test_a_garbled_value_fails(tmp_path):
    path = edited(tmp_path, '"0.0500, 2.2205, 6.6615"', '"0.0500, 2.22x5, 6.6615"')
    with pytest.raises(AlstaveError):
        shipped(path)


def test_a_liberty_without_the_sampler_fails(tmp_path):
    path = edited(tmp_path, 'cell ("alstave_jm__dynlatch_1")', 'cell ("alstave_jm__dlinv_1")')
    with pytest.raises(AlstaveError, match="no constraint table"):
        shipped(path)


# DIRECT TABLES

@pytest.fixture(scope="module")
def latch():
    characteriser = LatchCharacteriser(SAMPLER, select(load_corners(), [CORNER]), "build/runs/none")
    characteriser.constraint_loads[CORNER] = (0.0, 0.005)
    return characteriser


def searches(light, heavy):
    """Searches at two loads whose passing ends differ by load, point and level."""
    state = {}
    for load, base in ((0.0005, light), (0.0035, heavy)):
        for purpose in ("setup", "hold"):
            for row, x in enumerate(SLEWS):
                for column, y in enumerate(SLEWS):
                    for level in (0, 1):
                        passing = base + 0.1 * row + 0.01 * column + 0.001 * level
                        state[(CORNER, purpose, x, y, level, load)] = Search(passing - 0.01, passing)
        for x in SLEWS:
            for level in (0, 1):
                passing = base + 0.001 * level
                state[(CORNER, "pulse", x, 0.0, level, load)] = Search(passing - 0.01, passing)
    return state


@pytest.mark.parametrize("light, heavy", [(0.2, 0.3), (0.3, 0.2)])
def test_direct_entries_keep_each_load_apart(latch, light, heavy):
    state = searches(light, heavy)
    for load, base in ((0.0005, light), (0.0035, heavy)):
        entries = direct_entries(latch, state, {CORNER: (SLEWS, SLEWS)}, load)[CORNER]
        assert entries[("setup", "rise_constraint", 1.5, 0.5)] == pytest.approx(
            (base + 0.2 + 0.01 + 0.001) * 1000)
        assert entries[("hold", "fall_constraint", 0.01, 1.5)] == pytest.approx((base + 0.02) * 1000)
        # the pulse width is never shorter than the whole edge
        assert entries[("pulse", "fall_constraint", 0.01, 0.0)] == pytest.approx((base + 0.001) * 1000)
        assert entries[("pulse", "fall_constraint", 1.5, 0.0)] == pytest.approx(
            1.5 * latch.shape.span * 1000)


def test_a_load_that_was_not_searched_fails(latch):
    with pytest.raises(AlstaveError, match="no search"):
        direct_entries(latch, searches(0.2, 0.3), {CORNER: (SLEWS, SLEWS)}, 0.005)


def test_direct_entries_keep_the_corners_of_a_process_apart():
    pair = ("ff_n40C_1v98", "ff_n55C_1v98")
    characteriser = LatchCharacteriser(SAMPLER, select(load_corners(), pair), "build/runs/none")
    state = {}
    for corner, shift in zip(pair, (0.0, 0.05)):
        for (_, purpose, x, y, level, load), search in searches(0.2, 0.3).items():
            state[(corner, purpose, x, y, level, load)] = Search(search.failing,
                                                                 search.passing + shift)
    found = direct_entries(characteriser, state, dict.fromkeys(pair, (SLEWS, SLEWS)), 0.0035)
    key = ("setup", "rise_constraint", 0.5, 0.5)
    assert found[pair[1]][key] - found[pair[0]][key] == pytest.approx(50.0)


def test_points_on_one_side_only_fail():
    shipped_entries = {("setup", "rise_constraint", 0.5, 0.5): 100.0}
    with pytest.raises(AlstaveError, match="differ in points"):
        compare(CORNER, "1.6 fF", shipped_entries, {("setup", "rise_constraint", 0.5, 1.5): 90.0})
    (found,) = compare(CORNER, "1.6 fF", shipped_entries,
                       {("setup", "rise_constraint", 0.5, 0.5): 90.0})
    assert (found.shipped_ps, found.direct_ps) == (100.0, 90.0)


# GATES ON Q_N

def test_a_gate_has_its_first_input_on_the_node_and_the_others_low():
    inverter = get_cell("sky130_fd_sc_hd__inv_1")
    assert gate_line(inverter, ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), "q_n") == \
        "Xgate_load q_n vgnd vgnd vpwr vpwr q_n_y sky130_fd_sc_hd__inv_1"
    xor = get_cell("sky130_fd_sc_hd__xor2_1")
    assert gate_line(xor, ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X"), "q_n") == \
        "Xgate_load q_n vgnd vgnd vgnd vpwr vpwr q_n_x sky130_fd_sc_hd__xor2_1"
    with pytest.raises(AlstaveError, match="no pin"):
        gate_line(inverter, ("A", "VGND", "VNB", "VPB", "VPWR", "Z"), "q_n")


# THE FAULT
# The setup that the tt Liberty carried up to 72e8683 was searched with 0.5 fF on Q_N; one
# inv_1 on Q_N makes it fail the criterion. The committed Liberty must hold with it.

def inverter_loaded(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    gate = get_cell("sky130_fd_sc_hd__inv_1")
    if not gate.netlist().is_file():
        loads.gate_netlists(tmp_path / "extract")
    read_subckt(gate)
    characteriser = GateLoaded(SAMPLER, select(load_corners(), [CORNER]), tmp_path, gate.name)
    characteriser.constraint_loads[CORNER] = (0.0,)
    return characteriser


def test_the_setup_taken_at_half_a_femtofarad_fails_with_an_inverter_on_q_n(tmp_path):
    characteriser = inverter_loaded(tmp_path)
    passed, window, _ = loads.trial_verdict(characteriser, CORNER, "setup", 0.5, 0.5, 1,
                                            SHIPPED_AT_LIGHT_LOAD_NS, 0.0)
    assert not passed
    assert max(window) > 0.1 * 1.8


def test_the_committed_setup_holds_with_an_inverter_on_q_n(tmp_path):
    entries, _ = shipped(Path("lib") / f"alstave_jm__{CORNER}.lib")
    committed = entries[("setup", "rise_constraint", 0.5, 0.5)] / 1000
    characteriser = inverter_loaded(tmp_path)
    passed, window, delay = loads.trial_verdict(characteriser, CORNER, "setup", 0.5, 0.5, 1,
                                                committed, 0.0)
    assert passed, (committed, window, delay)
