from itertools import combinations
from pathlib import Path

import numpy
import pytest

from alstave import AlstaveError, kitlib, waveform
from alstave.kit import kit_liberty
from alstave.library import get_cell
from test_figures import (agrees, attribute, crossing, group, groups, integral, listed, number,
                          position, printed, tt_corner, waveforms)
from test_figures import run_deck as figures_run_deck

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "cases" / "latch_figures"
LIBERTY = ROOT / "lib" / "alstave_jm__tt_025C_1v80.lib"
CELL = "alstave_jm__dynlatch_1"
PORTS = ["D", "GATE_N", "VGND", "VNB", "VPB", "VPWR", "Q_N"]  # order the hand decks connect
RAMP_SHARE = 0.6  # 20-80 % time of a linear ramp over its full swing
BAND = 0.1  # Q_N within 10 % of the supply of its rail counts as there

# Liberty state of each held case, with its D level and stored level
HELD = {
    "!D&GATE_N&Q_N": (0, 0),
    "!D&GATE_N&!Q_N": (0, 1),
    "D&GATE_N&Q_N": (1, 0),
    "D&GATE_N&!Q_N": (1, 1),
}

HELD_TOLERANCE = 0.01  # operating point against operating point, other deck
GATE_TOLERANCE = 0.01  # same charge, other deck, ammeter and integrator

PULSE_SLEW = 0.01  # ns, 20-80 %
SHORTENING = 0.3  # the short pulse is this share below the Liberty's width

# D rises, so Q_N must fall. At this slew it is the level whose own width
# sets the Liberty figure, as D falling is written by pulses a quarter shorter.
NEW_LEVEL = 1


# LIBERTY TEXT

def read_latch(text):
    """Held-state leakage in nW and GATE_N low pulse width in ns by related slew."""
    cell = group(text, rf'cell\s*\("{CELL}"\)')
    leakage = {attribute(body, "when"): number(attribute(body, "value"), "leakage")
               for body in groups(cell, r"leakage_power\s*\(\)")}
    missing = [state for state in HELD if state not in leakage]
    if missing:
        raise AlstaveError(f"no leakage for held states {missing}")

    gate = group(cell, r'pin\s*\("GATE_N"\)')
    pulses = [body for body in groups(gate, r"timing\s*\(\)")
              if attribute(body, "timing_type") == "min_pulse_width"]
    if len(pulses) != 1:
        raise AlstaveError(f"{len(pulses)} min_pulse_width groups on GATE_N, expected one")
    table = group(pulses[0], r'fall_constraint\s*\("\w+"\)')
    index, values = (listed(table, "min_pulse_width", key) for key in ("index_1", "values"))
    if len(index) != 1 or len(values) != 1 or len(index[0]) != len(values[0]):
        raise AlstaveError("min_pulse_width: values do not match index_1")
    capacitance = {edge: number(attribute(gate, f"{edge}_capacitance"), f"GATE_N {edge}")
                   for edge in ("rise", "fall")}
    return {"leakage": {state: leakage[state] for state in HELD},
            "pulse_width": {"index": index[0], "values": values[0]},
            "gate_capacitance": capacitance}


def pulse_width_at(figures, slew):
    table = figures["pulse_width"]
    return table["values"][position(table["index"], slew, "min_pulse_width")]


@pytest.fixture(scope="module")
def reported():
    return read_latch(LIBERTY.read_text())


# SIMULATION

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("latch_figures")


def run_deck(name, corner, runs, sources=(), **parameters):
    return figures_run_deck(name, corner, runs, CELL, PORTS, DECKS, sources, **parameters)


def tag(data, stored):
    return f"d{data}_s{stored}"


def delivered(log, nodes):
    """Power in nW that the voltage sources V<node> deliver into their nodes."""
    return -sum(printed(log, f"v({node})") * printed(log, f"i(v{node})") for node in nodes) * 1e9


def rail(level, vdd):
    return vdd if level else 0.0


def written(output, new, vdd):
    """Q_N stands within BAND of the rail that the new D sets."""
    return abs(output - rail(1 - new, vdd)) <= BAND * vdd


def low_pulse(time, gate, vdd):
    """50 % points of the GATE_N low pulse that follows the closing rise."""
    points = []
    for rising in (True, False, True):
        start = int(numpy.searchsorted(time, points[-1])) if points else 0
        points.append(crossing(time[start:], gate[start:], vdd / 2, rising))
    return points[1], points[2]


@pytest.fixture(scope="module")
def held(runs):
    _, log = run_deck("held", tt_corner(), runs)
    figures = {"leakage": {}, "output": {}}
    for state, (data, stored) in HELD.items():
        name = tag(data, stored)
        figures["leakage"][state] = delivered(log, [f"vpwr_{name}", f"d_{name}",
                                                    f"gate_n_{name}"])
        figures["output"][state] = printed(log, f"v(q_n_{name})")
    return figures


@pytest.fixture(scope="module")
def pulses(runs, reported):
    corner = tt_corner()
    minimum = pulse_width_at(reported, PULSE_SLEW)
    widths = {"short": (1 - SHORTENING) * minimum, "minimum": minimum}

    # both edges of each pulse must reach the rail, or the deck's PWL steps back
    if widths["short"] < PULSE_SLEW / RAMP_SHARE:
        raise AlstaveError(f"short pulse {widths['short']:.4g} ns is below the ramp time")

    # the engine's trial load, the kit's lightest
    _, loads = kitlib.cell_index(kit_liberty(corner.process), get_cell(CELL).kit_twin)
    run_dir, _ = run_deck("pulse", corner, runs, slew=PULSE_SLEW * 1e-9, load=loads[0] * 1e-12,
                          new=NEW_LEVEL, short=widths["short"] * 1e-9,
                          minimum=widths["minimum"] * 1e-9)
    waves = waveforms(run_dir / "pulse.txt")
    time = waves["time"]
    cases = {}
    for case, width in widths.items():
        fall, rise = low_pulse(time, waves[f"v(gate_n_{case})"], corner.vdd)
        cases[case] = {"width": width, "applied": (rise - fall) * 1e9,
                       "settled": (time[-1] - rise) * 1e9,
                       "output": waves[f"v(q_n_{case})"][-1]}
    return cases


@pytest.fixture(scope="module")
def gate_charge(runs):
    """GATE_N capacitance of a rising chain edge, the mean over D low and high, in pF."""
    corner = tt_corner()
    shape = waveform.load(ROOT / waveform.CHAIN_EDGE)
    slews, _ = kitlib.cell_index(kit_liberty(corner.process), get_cell(CELL).kit_twin)
    slew = slews[2] * 1e-9  # the engine's capacitance point
    start = 0.1e-9
    stop = start + shape.span * slew + 1e-9
    if stop > 1.6e-9:
        raise AlstaveError(f"window to {stop:.4g} s runs past the deck's 1.6 ns")
    points = [(0.0, 0.0)] + shape.edge(start + shape.middle * slew, slew, 0.0, corner.vdd)
    wave = " ".join(f"{time:.9g} {level:.9g}" for time, level in points)
    run_dir, _ = run_deck("gate_charge", corner, runs,
                          sources=[f"Vgate_{level} drive_{level} 0 pwl({wave})"
                                   for level in ("low", "high")])
    waves = waveforms(run_dir / "gate_charge.txt")
    charges = [integral(waves["time"], waves[f"i(vsense_{level})"], start, stop)
               for level in ("low", "high")]
    return sum(charges) / len(charges) / corner.vdd * 1e12


# GATE_N CAPACITANCE

# signoff compares no capacitance in this library (models.differs), so the
# GATE_N figure of the committed Liberty is held to a deck of its own here.
def test_gate_capacitance_matches_series_ammeter(reported, gate_charge):
    engine = reported["gate_capacitance"]["rise"]
    assert agrees(engine, gate_charge, GATE_TOLERANCE), (
        f"GATE_N rise_capacitance {engine:.6g} pF, ammeter {gate_charge:.6g} pF")


# HELD-STATE LEAKAGE

# A store source that missed the cell's node would leave Q_N near mid-rail.
def test_store_source_reaches_the_internal_node(held):
    vdd = tt_corner().vdd
    for state, (_, stored) in HELD.items():
        output = held["output"][state]
        assert abs(output - rail(1 - stored, vdd)) <= BAND * vdd, (
            f"{state}: Q_N at {output:.4g} V with the store held at {stored}")


@pytest.mark.parametrize("state", list(HELD))
def test_held_leakage_matches_operating_point(reported, held, state):
    engine = reported["leakage"][state]
    other = held["leakage"][state]
    assert agrees(engine, other, HELD_TOLERANCE), (
        f"leakage when {state} {engine:.6g} nW, operating point {other:.6g} nW")


@pytest.mark.parametrize("first, other", list(combinations(HELD, 2)))
def test_held_states_differ_by_more_than_the_tolerance(held, first, other):
    one, two = held["leakage"][first], held["leakage"][other]
    assert abs(one - two) > HELD_TOLERANCE * (abs(one) + abs(two)), (
        f"{first} {one:.6g} nW and {other} {two:.6g} nW lie too close for a swap to be caught")


# PULSE WIDTH

@pytest.mark.parametrize("case", ["short", "minimum"])
def test_pulse_is_applied_at_its_width(pulses, case):
    pulse = pulses[case]
    assert pulse["applied"] == pytest.approx(pulse["width"], abs=1e-4)
    assert pulse["settled"] >= 1.0, f"Q_N read {pulse['settled']:.3g} ns after GATE_N rises"


def test_pulse_below_the_minimum_does_not_write(pulses):
    pulse = pulses["short"]
    assert not written(pulse["output"], NEW_LEVEL, tt_corner().vdd), (
        f"a {pulse['width']:.4g} ns pulse wrote D={NEW_LEVEL}: Q_N ends at "
        f"{pulse['output']:.4g} V")


def test_pulse_at_the_minimum_writes(pulses):
    pulse = pulses["minimum"]
    assert written(pulse["output"], NEW_LEVEL, tt_corner().vdd), (
        f"a {pulse['width']:.4g} ns pulse did not write D={NEW_LEVEL}: Q_N ends at "
        f"{pulse['output']:.4g} V")


# CHECKS ON THE CHECKS

def test_tolerance_catches_a_factor_of_two():
    assert not agrees(2.0, 1.0, HELD_TOLERANCE)
    assert not agrees(0.5, 1.0, HELD_TOLERANCE)


LOG = """\
v(vpwr_a) = 1.800000e+00
i(vvpwr_a) = -2.00000e-11
v(d_a) = 1.800000e+00
i(vd_a) = -1.00000e-11
v(gate_n_a) = 0.000000e+00
i(vgate_n_a) = 5.00000e-12
"""


def test_delivered_power_sums_the_sources():
    assert delivered(LOG, ["vpwr_a", "d_a", "gate_n_a"]) == pytest.approx(0.054)


@pytest.mark.parametrize("old, new, message", [
    ("i(vd_a) = -1.00000e-11\n", "", r"i\(vd_a\) not printed"),
    ("v(d_a) = 1.800000e+00", "v(d_a) = 1.8V", "printed as"),
    ("i(vvpwr_a) = -2.00000e-11", "i(vvpwr_a) = nan(ind)x", "printed as"),
])
def test_delivered_power_with_a_value_missing_or_garbled_fails(old, new, message):
    assert LOG.count(old) == 1
    with pytest.raises(AlstaveError, match=message):
        delivered(LOG.replace(old, new), ["vpwr_a", "d_a", "gate_n_a"])


@pytest.mark.parametrize("output, new, expected", [
    (0.179, 1, True), (0.181, 1, False), (-0.179, 1, True), (1.8, 1, False),
    (1.621, 0, True), (1.619, 0, False), (0.0, 0, False),
])
def test_written_band_on_each_rail(output, new, expected):
    assert written(output, new, 1.8) is expected


def test_low_pulse_skips_the_rise_before_it():
    time = numpy.arange(8.0)
    gate = numpy.array([0.0, 1.0, 1.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    assert low_pulse(time, gate, 1.0) == pytest.approx((3.5, 5.5))


def test_low_pulse_without_the_closing_rise_fails():
    time = numpy.arange(5.0)
    with pytest.raises(AlstaveError, match="never reaches"):
        low_pulse(time, numpy.array([0.0, 0.0, 0.0, 0.0, 0.0]), 1.0)


def test_low_pulse_that_never_rises_fails():
    time = numpy.arange(5.0)
    with pytest.raises(AlstaveError, match="never reaches"):
        low_pulse(time, numpy.array([0.0, 1.0, 1.0, 0.0, 0.0]), 1.0)


def test_failing_deck_fails(runs):
    with pytest.raises(AlstaveError, match="ngspice exit"):
        run_deck("broken", tt_corner(), runs)


CUT = DECKS / "cell.lib"


def test_liberty_held_leakage_and_pulse_width_are_read():
    figures = read_latch(CUT.read_text())
    assert figures["leakage"] == {"!D&GATE_N&Q_N": 0.03, "!D&GATE_N&!Q_N": 0.06,
                                  "D&GATE_N&Q_N": 0.061, "D&GATE_N&!Q_N": 0.016}
    assert pulse_width_at(figures, 0.01) == 0.047
    assert pulse_width_at(figures, 1.5) == 2.5
    assert figures["gate_capacitance"] == {"rise": 0.00151, "fall": 0.00149}


@pytest.mark.parametrize("old, new, message", [
    ('when : "D&GATE_N&!Q_N";', 'when : "D&!GATE_N&Q_N";', "no leakage for held states"),
    ("value : 0.0600000000;", "value : 0.06nW;", "not a list of numbers"),
    ('timing_type : "min_pulse_width";', 'timing_type : "minimum_period";', "0 min_pulse_width"),
    ("0.8300000000, ", "", "do not match index_1"),
    ('fall_constraint ("constraint_3_0_1")', 'rise_constraint ("constraint_3_0_1")',
     "fall_constraint"),
    ('cell ("alstave_jm__dynlatch_1")', 'cell ("alstave_jm__dynlatch_2")', "dynlatch_1"),
    ("rise_capacitance : 0.0015100000;", "", "rise_capacitance"),
])
def test_liberty_with_a_figure_missing_or_garbled_fails(old, new, message):
    text = CUT.read_text()
    assert text.count(old) == 1
    with pytest.raises(AlstaveError, match=message):
        read_latch(text.replace(old, new))


def test_liberty_slew_off_the_grid_fails():
    with pytest.raises(AlstaveError, match="not a grid point"):
        pulse_width_at(read_latch(CUT.read_text()), 0.02)
