from dataclasses import replace
from pathlib import Path

import pytest

from alstave import AlstaveError, waveform
from alstave.characterise.engine import CellCorner
from alstave.characterise.flipflop import (CLOCK_LEAD_NS, PULSES, FlipFlopCharacteriser, flop_pins,
                                           flop_timeline)
from alstave.characterise.latch import LatchCharacteriser, Search, Sequence, latch_pins
from alstave.corners import load_corners, select
from alstave.library import EXTRACTED_DIR, KIT_CELLS, KIT_PREFIX, SUPPLY_PINS, get_cell
from alstave.spice import Record, SpiceError
from alstave.views.liberty import cell_lines

ROOT = Path(__file__).resolve().parents[1]
FLOP = KIT_PREFIX + "dfxtp_1"
LATCH = KIT_PREFIX + "dlxtn_1"
CORNER = "tt_025C_1v80"
SLEWS = [0.01, 0.5, 1.5]
SPAN = waveform.RAMP.span
PURPOSES = ("setup", "hold", *PULSES)


def kit_corner():
    return select(load_corners(ROOT / "signoff" / "kit_reference.limits.toml"), [CORNER])


@pytest.fixture(scope="module")
def stub_root(tmp_path_factory):
    """A project whose extracted netlists are empty subcircuits with the cells' ports, since
    these tests run no ngspice."""
    root = tmp_path_factory.mktemp("project")
    folder = root / EXTRACTED_DIR
    folder.mkdir(parents=True)
    for name in (FLOP, LATCH):
        pins = " ".join(get_cell(name).pins + SUPPLY_PINS)
        (folder / f"{name}.spice").write_text(f".subckt {name} {pins}\n.ends\n")
    return root


@pytest.fixture(scope="module")
def flop(stub_root):
    characteriser = FlipFlopCharacteriser(FLOP, kit_corner(), Path("unused"), stub_root)
    characteriser.constraint_loads[CORNER] = (0.0005,)
    return characteriser


@pytest.fixture(scope="module")
def latch(stub_root):
    characteriser = LatchCharacteriser(LATCH, kit_corner(), Path("unused"), stub_root)
    characteriser.constraint_loads[CORNER] = (0.0005,)
    return characteriser


def crossings(points, level=0.5):
    times = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return times


def edge_request(flop, gap, edge="rise"):
    request = flop.delay_request(CORNER, flop.edge_arc, edge, 0.5, 0.005)
    return replace(request, gap=gap)


# CLOCK TO OUTPUT

@pytest.mark.parametrize("gap", [-0.2, 0.0, CLOCK_LEAD_NS - 0.001])
def test_data_edge_after_or_too_close_to_the_clock_edge_is_refused(flop, gap):
    with pytest.raises(AlstaveError, match="refused"):
        flop_timeline(edge_request(flop, gap))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_to_output_settles_the_data_before_the_clock_edge(flop, edge):
    request = edge_request(flop, CLOCK_LEAD_NS, edge)
    plan = flop_timeline(request)
    data, clock = plan["waves"]["D"], plan["waves"]["CLK"]
    assert data[-1][0] + CLOCK_LEAD_NS == pytest.approx(plan["begin"])
    assert data[-1][1] == (1 if edge == "rise" else 0)
    assert [level for _, level in clock[-2:]] == [0, 1]
    assert plan["edge"] == {"pin": "CLK", "after": pytest.approx(plan["begin"] - 1e-3)}
    assert plan["stop"] == request.stop > plan["begin"]


# SEQUENCES

def trials(flop, purpose, slew):
    if purpose in PULSES:
        return [flop._trial(purpose, CORNER, slew, 0.0, level, gap) for level in (0, 1)
                for gap in (0.0, slew * SPAN / 2, 2 * slew * SPAN + 0.1)]
    return [flop._trial(purpose, CORNER, slew, other, level, gap) for level in (0, 1)
            for other in SLEWS for gap in (-1.2, 0.0, 0.4)]


@pytest.mark.parametrize("slew", SLEWS)
@pytest.mark.parametrize("purpose", PURPOSES)
def test_every_flop_sequence_moves_forward_in_time(flop, purpose, slew):
    for request in trials(flop, purpose, slew):
        for pin, points in flop_timeline(request)["waves"].items():
            times = [time for time, _ in points]
            assert times[0] == 0.0
            assert all(later > earlier for earlier, later in zip(times, times[1:])), (pin, request)
            assert all(0 <= level <= 1 for _, level in points)


@pytest.mark.parametrize("gap", [-0.4, 0.0, 0.25])
@pytest.mark.parametrize("related, constrained", [(0.01, 1.5), (1.5, 0.01), (0.5, 0.5)])
@pytest.mark.parametrize("purpose", ["setup", "hold"])
def test_data_edge_and_timed_clock_edge_lie_gap_apart(flop, purpose, related, constrained, gap):
    waves = flop_timeline(flop._trial(purpose, CORNER, related, constrained, 1, gap))["waves"]
    *_, data = crossings(waves["D"])
    loading_rise, loading_fall, clock = crossings(waves["CLK"])
    assert loading_rise < loading_fall < clock
    assert (clock - data if purpose == "setup" else data - clock) == pytest.approx(gap, abs=1e-9)


@pytest.mark.parametrize("level", [0, 1])
def test_hold_trial_returns_d_to_its_level_and_must_keep_the_other(flop, level):
    request = flop._trial("hold", CORNER, 0.5, 0.5, level, 0.1)
    data = flop_timeline(request)["waves"]["D"]
    assert [data[0][1], data[-1][1]] == [level, level]
    assert max(abs(value - level) for _, value in data) == 1
    assert request.output_edge == ("fall" if level else "rise")


@pytest.mark.parametrize("level", [0, 1])
def test_setup_trial_must_store_its_new_level(flop, level):
    request = flop._trial("setup", CORNER, 0.5, 0.5, level, 0.1)
    data = flop_timeline(request)["waves"]["D"]
    assert [data[0][1], data[-1][1]] == [1 - level, level]
    assert request.output_edge == ("rise" if level else "fall")


@pytest.mark.parametrize("purpose, start", [("pulse_high", 0), ("pulse_low", 1)])
@pytest.mark.parametrize("share", [0.3, 1.001, 2.0])
def test_clock_pulse_has_its_width_between_middles(flop, purpose, start, share):
    slew = 0.5
    request = flop._trial(purpose, CORNER, slew, 0.0, 1, share * slew * SPAN)
    clock = flop_timeline(request)["waves"]["CLK"]
    after_loading = [point for point in clock if point[0] > 0.6]
    levels = [level for _, level in after_loading]
    reached = (max(levels) == 1) if start == 0 else (min(levels) == 0)
    assert reached == (share > 1)
    if share > 1:
        first, second = crossings(after_loading)
        assert second - first == pytest.approx(request.gap, abs=1e-8)


@pytest.mark.parametrize("clock", [0, 1])
@pytest.mark.parametrize("data, stored", [(0, 1), (1, 0), (1, 1)])
def test_held_state_ends_at_its_clock_and_data_levels(flop, clock, data, stored):
    request = Sequence("leakage", CORNER, state=(("CLK", clock), ("D", data)), purpose="held",
                       level=data, stored=stored)
    plan = flop_timeline(request)
    assert plan["waves"]["CLK"][-1][1] == clock
    assert plan["waves"]["D"][0][1] == stored
    assert plan["waves"]["D"][-1][1] == data
    assert plan["stop"] > plan["waves"]["D"][-1][0] + 1000


# CONSTRAINT TABLES

def searches(high, low):
    state = {}
    for purpose in ("setup", "hold"):
        for row, x in enumerate(SLEWS):
            for column, y in enumerate(SLEWS):
                for level in (0, 1):
                    passing = 0.1 * row + 0.01 * column + 0.001 * level + (purpose == "hold")
                    state[(CORNER, purpose, x, y, level)] = Search(passing - 0.05, passing)
    for purpose, values in (("pulse_high", high), ("pulse_low", low)):
        for x in SLEWS:
            for level, passing in zip((1, 0), values):
                state[(CORNER, purpose, x, 0.0, level)] = Search(passing - 0.05, passing)
    return state


def test_flop_tables_take_d_rising_as_rise_and_the_high_pulse_as_rise(flop):
    state = searches((0.30, 0.20), (0.10, 0.40))
    setup, hold, pulse = flop.constraint_tables(state, {CORNER: (SLEWS, SLEWS)})[CORNER]
    for table, purpose, kind in ((setup, "setup", "setup_rising"), (hold, "hold", "hold_rising")):
        assert (table.kind, table.pin, table.related) == (kind, "D", "CLK")
        for rows, level in ((table.rise, 1), (table.fall, 0)):
            assert rows == [[state[(CORNER, purpose, x, y, level)].passing for y in SLEWS]
                            for x in SLEWS]
    assert (pulse.kind, pulse.pin, pulse.related, pulse.output) == \
        ("min_pulse_width", "CLK", "CLK", "Q")
    assert pulse.rise == pytest.approx([0.30, 0.5 * SPAN, 1.5 * SPAN])
    assert pulse.fall == pytest.approx([0.40, 0.5 * SPAN, 1.5 * SPAN])


@pytest.mark.parametrize("high, low", [((0.31, 0.30), (0.2, 0.1)), ((0.30, 0.31), (0.1, 0.2))])
def test_each_pulse_takes_its_larger_level(flop, high, low):
    *_, pulse = flop.constraint_tables(searches(high, low), {CORNER: (SLEWS, SLEWS)})[CORNER]
    assert pulse.rise[0] == pytest.approx(0.31)
    assert pulse.fall[0] == pytest.approx(0.2)


# BISECTION

def fake_session(passing):
    """A trial session in which every trial passes or fails as passing(request) says."""
    run_dir = Path("build/runs/flop/01_bracket")

    def session(purpose, requests):
        records = {}
        for request in requests:
            vdd = 1.8 if passing(request) == (request.output_edge == "rise") else 0.0
            records[request] = Record("r0001", {"low": str(vdd), "high": str(vdd),
                                                "delay": "3e-10"})
        return run_dir, records
    return session


@pytest.mark.parametrize("verdict, message", [
    (lambda request: True, "both ends of the bracket pass"),
    (lambda request: False, "both ends of the bracket fail"),
])
def test_flop_bracket_that_does_not_open_stops_with_its_run_folder(flop, monkeypatch, verdict,
                                                                   message):
    monkeypatch.setattr(flop, "_trial_session", fake_session(verdict))
    with pytest.raises(SpiceError, match=message) as error:
        flop.search_constraints({CORNER: ([0.01], [0.01])})
    assert "build/runs/flop/01_bracket" in str(error.value)


def test_flop_bisection_converges_on_each_threshold(flop, monkeypatch):
    thresholds = {"setup": 0.0731, "hold": -0.0228, "pulse_high": 0.161, "pulse_low": 0.234}
    monkeypatch.setattr(flop, "_trial_session",
                        fake_session(lambda request: request.gap >= thresholds[request.purpose]))
    found = flop.search_constraints({CORNER: ([0.01], [0.01])})
    assert len(found) == 8
    for (_, purpose, *_), search in found.items():
        assert search.failing < thresholds[purpose] <= search.passing
        assert search.passing - search.failing < 0.001


# PINS AND VIEWS

def test_pins_of_the_kit_latch_and_flop():
    assert latch_pins(get_cell(LATCH)) == ("D", "GATE_N", 0)
    assert latch_pins(get_cell("alstave_jm__dynlatch_1")) == ("D", "GATE_N", 1)
    assert flop_pins(get_cell(FLOP)) == ("D", "CLK")


def test_enable_active_high_or_an_output_that_is_no_state_is_refused():
    latch = get_cell(LATCH)
    with pytest.raises(AlstaveError, match="active low"):
        latch_pins(replace(latch, latch=("IQ", "IQ_N", "D", "GATE")))
    with pytest.raises(AlstaveError, match="neither IQ nor IQ_N"):
        latch_pins(replace(latch, outputs={"Q": "D"}))
    with pytest.raises(AlstaveError, match="must be the state"):
        flop_pins(replace(get_cell(FLOP), outputs={"Q": "IQ_N"}))


@pytest.mark.parametrize("level, stored, target", [(1, 0, "rise"), (0, 1, "fall")])
def test_latch_without_inversion_targets_the_data_level(latch, level, stored, target):
    request = latch._trial("setup", CORNER, 0.5, 0.5, level, 0.2)
    assert (request.output_edge, request.stored) == (target, stored)
    assert latch._trial("hold", CORNER, 0.5, 0.5, level, 0.2).output_edge == \
        ("fall" if target == "rise" else "rise")


def test_held_state_whose_output_lost_the_stored_level_stops(flop):
    request = Sequence("leakage", CORNER, state=(("CLK", 0), ("D", 0)), purpose="held", level=0,
                       stored=1)
    record = Record("r0007", {"outend": "0.02", "supply_power": "1.2e-11"})
    with pytest.raises(SpiceError, match="stores 1"):
        flop._read(request, record, Path("build/runs/flop/02_static"))
    record.values["outend"] = "1.79"
    assert flop._read(request, record, Path("build/runs/flop/02_static")).leakage == \
        pytest.approx(0.012)


def flop_result():
    from alstave.characterise.engine import ArcTables
    from alstave.characterise.latch import ConstraintTables
    flat = [[0.3, 0.3], [0.3, 0.3]]
    arc = ArcTables("CLK", "Q", "non_unate", "", [0.01, 1.5], [0.001, 0.1], flat, flat, flat,
                    flat, flat, flat, kind="rising_edge")
    pulse = ConstraintTables("min_pulse_width", "CLK", "CLK", [0.01, 1.5], [], rise=[0.16, 2.5],
                             fall=[0.23, 2.5], output="Q")
    return CellCorner(FLOP, CORNER, arcs=[arc], pin_capacitance={"CLK": (0.002, 0.002),
                                                                 "D": (0.0018, 0.0018)},
                      leakage=[("CLK&D&Q", 0.01)], max_capacitance={"Q": 0.1},
                      constraints=[pulse])


def test_flop_is_written_with_its_ff_group_and_both_pulse_widths():
    text = "\n".join(cell_lines(flop_result()))
    assert 'ff ("IQ","IQ_N") {\n            clocked_on : "CLK";\n            next_state : "D";' in text
    assert "latch (" not in text
    pulse = text[text.index("min_pulse_width") - 700:text.index("min_pulse_width")]
    assert 'fall_constraint ("constraint_2_0_1")' in pulse
    assert 'rise_constraint ("constraint_2_0_1")' in pulse
    assert pulse.index('values("0.2300000000, 2.5000000000")') < \
        pulse.index('values("0.1600000000, 2.5000000000")')
    clock = text[text.index('pin ("CLK")'):text.index('pin ("D")')]
    assert 'clock : "true";' in clock
    assert 'timing_type : "rising_edge";' in text


def test_kit_sample_holds_the_latch_and_flop():
    assert KIT_CELLS[LATCH].latch == ("IQ", "IQ_N", "D", "!GATE_N")
    assert KIT_CELLS[FLOP].flop == ("IQ", "IQ_N", "D", "CLK")
    assert KIT_CELLS[FLOP].area == pytest.approx(20.0192)
    assert KIT_CELLS[LATCH].area == pytest.approx(15.0144)


def test_heavy_load_waits_for_the_stored_level_before_the_timed_edge(flop):
    light = flop_timeline(replace(edge_request(flop, CLOCK_LEAD_NS), settle=0.0))
    heavy_request = replace(edge_request(flop, CLOCK_LEAD_NS), settle=8.5)
    heavy = flop_timeline(heavy_request)
    loading_rise = crossings(heavy["waves"]["CLK"])[0]
    assert heavy["begin"] >= loading_rise + 8.5
    assert heavy["begin"] > light["begin"] + 7


@pytest.mark.parametrize("start, stops", [("0.0", False), ("0.035", False), ("0.037", True),
                                          ("0.9", True)])
def test_output_not_at_its_stored_level_when_the_clock_edge_starts_stops(flop, start, stops):
    request = flop.delay_request(CORNER, flop.edge_arc, "rise", 0.01, 0.16)
    record = Record("r0003", {"outstart": start, "outend": "1.8", "input_charge": "-3.6e-15",
                              "delay": "1.4e-9", "slew_start": "1.5e-9", "slew_end": "3.2e-9",
                              "supply_charge": "-2.4e-13"})
    if stops:
        with pytest.raises(SpiceError, match="not at the stored level 0"):
            flop._read(request, record, Path("build/runs/flop/03_grid_0"))
    else:
        assert flop._read(request, record, Path("build/runs/flop/03_grid_0")).delay == \
            pytest.approx(1.4)


def test_output_short_of_its_stored_level_is_rerun_with_twice_the_wait(flop):
    request = flop.delay_request(CORNER, flop.edge_arc, "rise", 0.01, 0.16)
    record = Record("r0003", {"outstart": "0.048", "outend": "1.8"})
    assert not flop._settled(request, record, Path("build/runs/flop/03_grid_0"))
    record.values["outstart"] = "0.030"
    assert flop._settled(request, record, Path("build/runs/flop/03_grid_0"))
    longer = flop._longer(request)
    assert longer.settle == pytest.approx(2 * request.settle)
    begin, later = (flop_timeline(one)["begin"] for one in (request, longer))
    assert longer.stop - later == pytest.approx(2 * (request.stop - begin))
