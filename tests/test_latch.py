from pathlib import Path

import pytest

from alstave import AlstaveError, kitlib, waveform
from alstave.characterise.latch import (BISECTION_STEPS, CONSTRAINTS, LatchCharacteriser, Search,
                                        Sequence, degraded, in_band, judge, open_bracket,
                                        read_trial, timeline)
from alstave.corners import load_corners, select
from alstave.kit import kit_liberty
from alstave.spice import Record, SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "latch"
CELL = "alstave_jm__dynlatch_1"
CORNER = "tt_025C_1v80"
RUN = Path("build/runs/dynlatch/02_bracket")
VDD = 1.8
SLEWS = [0.01, 0.5, 1.5]
PURPOSES = ("setup", "hold", "pulse", "edge", "gate")
SHAPE = waveform.load(ROOT / waveform.CHAIN_EDGE)
SPAN = SHAPE.span  # full length of an input edge over its 20-80 time


@pytest.fixture(scope="module")
def characteriser():
    corners = select(load_corners(ROOT / "signoff" / "jm_cells.limits.toml"), [CORNER])
    latch = LatchCharacteriser(CELL, corners, Path("unused"), ROOT)
    latch.constraint_loads[CORNER] = (0.0005,)
    return latch


def crossings(points, level=0.5):
    """Times at which a PWL wave passes a level, also where a point lies on it."""
    times = []
    previous, touched = None, None
    for time, value in points:
        if value == level:
            touched = time if touched is None else touched
            continue
        if previous is not None and (previous[1] - level) * (value - level) < 0:
            start, low = previous
            times.append(touched if touched is not None
                         else start + (level - low) * (time - start) / (value - low))
        previous, touched = (time, value), None
    return times


# VERDICTS

@pytest.mark.parametrize("target, low, high, inside", [
    (0, 0.0, 0.099, True),
    (0, 0.0, 0.101, False),
    (0, -0.099, 0.0, True),
    (0, -0.101, 0.0, False),
    (1, 0.901, 1.0, True),
    (1, 0.899, 1.0, False),
    (1, 1.0, 1.099, True),
    (1, 1.0, 1.101, False),
])
def test_band_is_ten_percent_of_the_supply_on_either_side(target, low, high, inside):
    assert in_band(low * VDD, high * VDD, target, VDD) is inside


@pytest.mark.parametrize("share, pushed", [(1.099, False), (1.101, True)])
def test_degradation_is_ten_percent_of_the_reference(share, pushed):
    assert degraded(share * 0.2, 0.2) is pushed


# a slow D edge puts Q_N's crossing before D's own, and the long end must still pass
@pytest.mark.parametrize("delay, pushed", [(-0.05, False), (-0.0451, False), (-0.0449, True),
                                           (-0.06, False)])
def test_degradation_of_a_negative_reference(delay, pushed):
    assert degraded(delay, -0.05) is pushed


@pytest.mark.parametrize("window, delay, timed, passed", [
    ((0.0, 0.19), None, False, False),
    ((0.0, 0.17), None, False, True),
    ((0.0, 0.17), None, True, False),
    ((0.0, 0.17), 0.2198, True, True),
    ((0.0, 0.17), 0.2202, True, False),
    ((0.0, 0.19), 0.2, True, False),
])
def test_judge_needs_the_band_and_an_undegraded_delay(window, delay, timed, passed):
    assert judge(window, delay, timed, 0, VDD, 0.2) is passed


# BISECTION

def test_search_moves_the_end_its_verdict_names():
    search = Search(failing=0.2, passing=1.0)
    assert search.middle == pytest.approx(0.6)
    search.update(0.6, True)
    search.update(0.4, False)
    assert (search.failing, search.passing, search.steps) == (0.4, 0.6, 2)


@pytest.mark.parametrize("failing, passing, threshold", [(-0.9, 1.1, 0.37), (-1.6, 0.9, -0.42)])
def test_search_converges_on_a_known_threshold(failing, passing, threshold):
    search = Search(failing, passing)
    for _ in range(BISECTION_STEPS):
        gap = search.middle
        search.update(gap, gap >= threshold)
    assert search.steps == BISECTION_STEPS
    assert search.failing < threshold <= search.passing
    width = (passing - failing) / 2 ** BISECTION_STEPS
    assert search.passing - search.failing == pytest.approx(width)


def test_failing_short_end_and_passing_long_end_open_a_search():
    assert open_bracket("setup", False, True, RUN) is None


@pytest.mark.parametrize("short, long, message", [
    (True, True, "both ends of the bracket pass"),
    (False, False, "both ends of the bracket fail"),
    (True, False, "the short end passes and the long end fails"),
])
def test_any_other_bracket_stops_with_its_run_folder(short, long, message):
    with pytest.raises(SpiceError, match=message) as error:
        open_bracket("setup", short, long, RUN)
    assert error.value.run_dir == RUN
    assert str(RUN) in str(error.value)


# READING A TRIAL

FAILED_DELAY = [
    "Error: measure  delay  trig : out of interval",
    "meas tran delay trig v(d) val=0.9 rise=1 targ v(q_n) val=0.9 fall=1 failed!",
    "Error: &delay: no such variable.",
]


def trial(errors=(), **values):
    found = {"low": "0.012", "high": "0.031", "delay": "2.1e-10"}
    found.update(values)
    return Record("r0004", {name: text for name, text in found.items() if text is not None},
                  list(errors))


def test_trial_reads_its_window_and_delay():
    window, delay = read_trial(trial(), RUN, True)
    assert window == (0.012, 0.031)
    assert delay == pytest.approx(0.21)


def test_trial_without_a_crossing_has_no_delay():
    window, delay = read_trial(trial(FAILED_DELAY, delay=""), RUN, True)
    assert window == (0.012, 0.031) and delay is None


def test_untimed_trial_needs_no_delay():
    assert read_trial(trial(delay=None), RUN, False) == ((0.012, 0.031), None)


@pytest.mark.parametrize("record, timed, message", [
    (trial(high="0.0.31"), False, "high is not a number"),
    (trial(delay="2.1e-10s"), True, "delay is not a number"),
    (trial(low=None), False, "no value low"),
    (trial(delay=None), True, "no value delay"),
    (trial(FAILED_DELAY + ["doAnalyses: TRAN:  Timestep too small; time = 1.2e-09"]), True,
     "Timestep too small"),
    (trial(["Error: measure  low  : out of interval"]), False, "measure  low"),
])
def test_garbled_missing_or_foreign_error_stops(record, timed, message):
    with pytest.raises(SpiceError, match=message) as error:
        read_trial(record, RUN, timed)
    assert error.value.run_dir == RUN


# WAVEFORMS

def sequences(characteriser, purpose, slew):
    if purpose in CONSTRAINTS:
        return [characteriser._trial(purpose, CORNER, slew, other, level, gap)
                for other in SLEWS for level in (0, 1)
                for gap in (*characteriser._bracket(purpose, slew, other), 0.0)]
    if purpose == "pulse":
        ramp = slew * SPAN
        return [characteriser._trial("pulse", CORNER, slew, 0.0, level, gap) for level in (0, 1)
                for gap in (*characteriser._bracket("pulse", slew, 0.0), ramp / 2, 2 * ramp)]
    if purpose == "edge":
        return [characteriser.delay_request(CORNER, characteriser.edge_arc, edge, slew, 0.0005)
                for edge in ("rise", "fall")]
    if purpose == "gate":
        return [Sequence("sequence", CORNER, "GATE_N", "Q_N", edge, "fall" if stored else "rise",
                         slew, 0.0, 5.0, purpose="gate", level=stored, stored=stored)
                for edge in ("rise", "fall") for stored in (0, 1)]


@pytest.mark.parametrize("slew", SLEWS)
@pytest.mark.parametrize("purpose", PURPOSES)
def test_every_sequence_moves_forward_in_time(characteriser, purpose, slew):
    for request in sequences(characteriser, purpose, slew):
        for pin, points in timeline(request, SHAPE)["waves"].items():
            times = [time for time, _ in points]
            assert times[0] == 0.0, pin
            assert all(later > earlier for earlier, later in zip(times, times[1:])), (pin, request)
            assert all(0 <= level <= 1 for _, level in points), (pin, request)


@pytest.mark.parametrize("gap", [-0.4, 0.0, 0.25])
@pytest.mark.parametrize("related, constrained", [(0.01, 1.5), (1.5, 0.01), (0.5, 0.5)])
@pytest.mark.parametrize("purpose", CONSTRAINTS)
def test_data_and_gate_middles_lie_gap_apart(characteriser, purpose, related, constrained, gap):
    waves = timeline(characteriser._trial(purpose, CORNER, related, constrained, 1, gap),
                     SHAPE)["waves"]
    [data] = crossings(waves["D"])
    [gate] = crossings(waves["GATE_N"])
    lead = gate - data if purpose == "setup" else data - gate
    assert lead == pytest.approx(gap, abs=1e-9)


@pytest.mark.parametrize("share", [0.3, 0.999, 1.001, 2.0])
@pytest.mark.parametrize("slew", SLEWS)
def test_pulse_reaches_the_rail_only_when_as_long_as_its_edges(characteriser, slew, share):
    request = characteriser._trial("pulse", CORNER, slew, 0.0, 1, share * slew * SPAN)
    gate = timeline(request, SHAPE)["waves"]["GATE_N"]
    closing = crossings(gate)[0]
    lowest = min(level for time, level in gate if time > closing)
    assert (lowest > 0) == (share < 1)
    if share > 1:
        _, falling, rising = crossings(gate)
        assert rising - falling == pytest.approx(request.gap, abs=1e-8)


def test_pulse_as_wide_as_its_edge_moves_forward_in_time(characteriser):
    request = characteriser._trial("pulse", CORNER, 1.5, 0.0, 1, 1.5 * SPAN)
    closing, falling, rising = crossings(timeline(request, SHAPE)["waves"]["GATE_N"])
    assert rising - falling == pytest.approx(request.gap, abs=1e-8)


# CONSTRAINT TABLES

def searches(one, zero):
    state = {}
    for purpose in CONSTRAINTS:
        for row, x in enumerate(SLEWS):
            for column, y in enumerate(SLEWS):
                for level in (0, 1):
                    passing = (0.5 if purpose == "hold" else 0.0) + 0.1 * row + 0.01 * column \
                        + 0.001 * level
                    state[(CORNER, purpose, x, y, level)] = Search(passing - 0.05, passing)
    for x in SLEWS:
        for level, passing in ((1, one), (0, zero)):
            state[(CORNER, "pulse", x, 0.0, level)] = Search(passing - 0.05, passing)
    return state


def test_setup_and_hold_take_the_passing_end_by_data_edge(characteriser):
    state = searches(0.3, 0.2)
    setup, hold, _ = characteriser.constraint_tables(state, {CORNER: (SLEWS, SLEWS)})[CORNER]
    for table, purpose, kind in ((setup, "setup", "setup_rising"), (hold, "hold", "hold_rising")):
        assert (table.kind, table.pin, table.related) == (kind, "D", "GATE_N")
        assert table.index_1 == SLEWS and table.index_2 == SLEWS
        for rows, level in ((table.rise, 1), (table.fall, 0)):
            assert rows == [[state[(CORNER, purpose, x, y, level)].passing for y in SLEWS]
                            for x in SLEWS]


@pytest.mark.parametrize("one, zero, expected", [
    (2.45, 2.40, 2.45),
    (2.40, 2.45, 2.45),
    (2.34, 0.10, 2.34),
    (0.10, 2.34, 2.34),
    (0.5 * SPAN + 0.01, 0.10, 0.5 * SPAN + 0.01),
    (0.5 * SPAN - 0.01, 0.10, 0.5 * SPAN),
    (0.10, 0.5 * SPAN - 0.01, 0.5 * SPAN),
])
def test_pulse_width_takes_the_larger_level_and_never_less_than_the_edge(characteriser, one, zero,
                                                                         expected):
    *_, pulse = characteriser.constraint_tables(searches(one, zero), {CORNER: (SLEWS, SLEWS)})[CORNER]
    assert (pulse.kind, pulse.pin, pulse.related, pulse.output) == \
        ("min_pulse_width", "GATE_N", "GATE_N", "Q_N")
    assert pulse.index_1 == SLEWS and pulse.index_2 == []
    assert pulse.fall == pytest.approx([max(one, zero, 0.01 * SPAN), expected, 1.5 * SPAN])


# KIT CONSTRAINT INDEX

def test_constraint_index_of_the_kit_latch():
    assert kitlib.constraint_index(kit_liberty("tt"), "sky130_fd_sc_hd__dlxtn_1") == (SLEWS, SLEWS)


@pytest.mark.parametrize("name, cell, message", [
    ("garbled.lib", "sky130_fd_sc_hd__inv_1", "no cell sky130_fd_sc_hd__inv_1"),
    ("garbled.lib", "sky130_fd_sc_hd__dlxtn_1", "has no setup or hold table"),
    ("unclosed.lib", "sky130_fd_sc_hd__dlxtn_1", "unbalanced braces"),
])
def test_constraint_index_of_a_broken_liberty_fails(name, cell, message):
    with pytest.raises(AlstaveError, match=message):
        kitlib.constraint_index(CASES / name, cell)


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__dlxtn_2", "sky130_fd_sc_hd__dlxtn_4"])
def test_constraint_index_with_a_garbled_index_fails_with_a_message(cell):
    with pytest.raises(AlstaveError, match="index_2"):
        kitlib.constraint_index(CASES / "garbled.lib", cell)


# LOADS ON Q_N

@pytest.mark.parametrize("light, heavy", [(0.30, 0.42), (0.42, 0.30)])
def test_each_table_entry_is_the_worst_over_the_loads(characteriser, light, heavy):
    state = {}
    for load, base in ((0.0, light), (0.005, heavy)):
        for key, search in searches(base + 0.2, base + 0.1).items():
            state[key + (load,)] = Search(search.failing, search.passing + base)
    setup, hold, pulse = characteriser.constraint_tables(state, {CORNER: (SLEWS, SLEWS)})[CORNER]
    worse = max(light, heavy)
    assert setup.rise[1][2] == pytest.approx(0.1 + 0.02 + 0.001 + worse)
    assert hold.fall[0][1] == pytest.approx(0.5 + 0.01 + worse)
    assert pulse.fall[0] == pytest.approx(2 * worse + 0.2)


def test_a_point_without_a_search_fails(characteriser):
    state = {key + (0.0,): search for key, search in searches(0.3, 0.2).items()
             if key[1] != "hold" or key[2] != 0.5}
    with pytest.raises(AlstaveError, match="no hold search"):
        characteriser.constraint_tables(state, {CORNER: (SLEWS, SLEWS)})


def characterised(monkeypatch, cell, corner):
    """characterise() of a latch with the delay tables and the searches faked, so that only the
    loads and the output's bound are its own."""
    from alstave.characterise import engine
    from alstave.characterise.engine import CellCorner

    limits = "kit_reference" if cell.startswith("sky130") else "jm_cells"
    corners = select(load_corners(ROOT / "signoff" / f"{limits}.limits.toml"), [corner])
    # the kit latch's netlist is extracted only by a build
    monkeypatch.setattr(engine, "read_subckt", lambda cell, root: ())
    latch = LatchCharacteriser(cell, corners, Path("unused"), ROOT)
    output = latch.output
    monkeypatch.setattr(engine.Characteriser, "characterise",
                        lambda self: {corner: CellCorner(cell, corner,
                                                         max_capacitance={output: 0.077})})
    monkeypatch.setattr(latch, "search_constraints", lambda indexes, loads=None: {})
    monkeypatch.setattr(latch, "constraint_tables", lambda state, indexes: {corner: []})
    return latch, latch.characterise()[corner]


def test_our_latch_is_searched_over_its_loads_and_bounded_by_the_last(monkeypatch):
    from alstave.characterise.latch import CONSTRAINT_LOADS_PF

    latch, result = characterised(monkeypatch, CELL, CORNER)
    assert latch.constraint_loads[CORNER] == CONSTRAINT_LOADS_PF
    assert result.max_capacitance == {"Q_N": CONSTRAINT_LOADS_PF[-1]}


def test_the_kit_latch_keeps_the_kit_load_and_its_own_bound(monkeypatch):
    latch, result = characterised(monkeypatch, "sky130_fd_sc_hd__dlxtn_1", CORNER)
    assert latch.constraint_loads[CORNER] == (0.0005,)
    assert result.max_capacitance == {"Q": 0.077}
