import re
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from alstave import AlstaveError, waveform
from alstave.checks import capacitance
from alstave.library import LIBRARY, Arc, Cell, built_cells
from alstave.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = capacitance.liberty_path(ROOT / "lib")
PDINV = "alstave_jm__pdinv_1"
LATCH = "alstave_jm__dynlatch_1"


def tt_corner():
    return capacitance.corner_of(limits=ROOT / "signoff" / "jm_cells.limits.toml")


# LIBERTY COPIES

def pin_value(text, cell, pin, name):
    """Span and value of one attribute of one pin of a Liberty text."""
    start = text.index(f'cell ("{cell}")')
    start = text.index(f'pin ("{pin}")', start)
    match = re.compile(rf"{name} : (\S+);").search(text, start)
    return match.span(1), float(match.group(1))


def with_value(text, cell, pin, name, value):
    (begin, end), _ = pin_value(text, cell, pin, name)
    return text[:begin] + str(value) + text[end:]


def write_copy(folder, text):
    path = capacitance.liberty_path(folder)
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def committed():
    text = LIBERTY.read_text()
    liberty = capacitance.read_liberty(LIBERTY)
    pins, failures = capacitance.chosen_pins(liberty, built_cells(LIBRARY))
    assert failures == []
    plans, failures = capacitance.plans(liberty, pins, tt_corner(), ROOT)
    assert failures == []
    return text, plans


@pytest.fixture(scope="module")
def measured(committed, tmp_path_factory):
    """One ngspice run of every pin of the committed Liberty, shared by the cases below."""
    _, plans = committed
    runs = tmp_path_factory.mktemp("capacitance")
    figures, failures, _ = capacitance.measure(plans, tt_corner(), runs, jobs=2, root=ROOT)
    assert failures == []
    return figures


def verdict(path, plans, figures):
    liberty = capacitance.read_liberty(path)
    rows, missing = capacitance.compare(liberty, plans, figures)
    return rows, missing + capacitance.judge(rows)


# COMMITTED LIBERTY

def test_every_registry_input_is_planned(committed):
    _, plans = committed
    wanted = {(cell.name, pin) for cell in built_cells(LIBRARY) for pin in cell.inputs}
    assert {(plan.cell, plan.pin) for plan in plans} == wanted
    assert (PDINV, "S2") in wanted and (LATCH, "GATE_N") in wanted


def test_committed_liberty_agrees_with_the_ammeter(committed, measured):
    _, plans = committed
    rows, failures = verdict(LIBERTY, plans, measured)
    assert failures == []
    assert len(rows) == 2 * len(plans)


def test_d_is_counted_to_its_middle_and_its_whole_charge_is_larger(committed, measured):
    _, plans = committed
    assert [plan.pin for plan in plans if plan.to_middle] == ["D"]
    for edge in capacitance.EDGES:
        figure = measured[LATCH, "D", edge]
        assert figure.whole > 1.3 * figure.value


# PLANTED ERRORS

def test_a_doubled_value_fails_and_names_its_pin(committed, measured, tmp_path):
    text, plans = committed
    _, value = pin_value(text, PDINV, "S1", "rise_capacitance")
    path = write_copy(tmp_path, with_value(text, PDINV, "S1", "rise_capacitance", 2 * value))
    _, failures = verdict(path, plans, measured)
    assert len(failures) == 1
    assert failures[0].startswith(f"{PDINV} S1 rise: Liberty ")
    assert failures[0].endswith("+100.0 %")


def test_swapped_d_edges_fail(committed, measured, tmp_path):
    text, plans = committed
    _, rise = pin_value(text, LATCH, "D", "rise_capacitance")
    _, fall = pin_value(text, LATCH, "D", "fall_capacitance")
    text = with_value(text, LATCH, "D", "rise_capacitance", fall)
    text = with_value(text, LATCH, "D", "fall_capacitance", rise)
    _, failures = verdict(write_copy(tmp_path, text), plans, measured)
    assert [failure.split(":")[0] for failure in failures] == [f"{LATCH} D rise", f"{LATCH} D fall"]


def test_d_as_its_whole_charge_fails(committed, measured, tmp_path):
    text, plans = committed
    for edge in capacitance.EDGES:
        whole = measured[LATCH, "D", edge].whole
        text = with_value(text, LATCH, "D", f"{edge}_capacitance", whole)
    _, failures = verdict(write_copy(tmp_path, text), plans, measured)
    assert len(failures) == 2


def test_a_missing_figure_fails(committed, measured):
    _, plans = committed
    figures = dict(measured)
    del figures[PDINV, "S0", "fall"]
    _, failures = verdict(LIBERTY, plans, figures)
    assert failures == [f"{PDINV} S0 fall: no ammeter figure"]


def test_a_deck_with_a_wrong_subcircuit_fails(committed, tmp_path):
    _, plans = committed
    plan = next(plan for plan in plans if plan.cell == "alstave_jm__dlinv_1")
    with pytest.raises(SpiceError, match="ngspice exited"):
        capacitance.run_plan(replace(plan, subckt="alstave_jm__nocell_1"), tt_corner(),
                             tmp_path / "run", ROOT)


# TOLERANCE

@pytest.mark.parametrize("offset_pct, passed", [(-0.01, True), (0.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_tolerance_just_inside_and_just_past(offset_pct, passed, sign):
    share = 1 + sign * (capacitance.TOLERANCE_PCT + offset_pct) / 100
    row = capacitance.Row("cell", "A", "rise", share * 0.002, 0.002)
    assert row.passed is passed
    assert (capacitance.judge([row]) == []) is passed


# LIBERTY READING

def test_a_missing_liberty_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(AlstaveError, match="Liberty missing"):
        capacitance.read_liberty(capacitance.liberty_path(tmp_path))
    assert capacitance.main(lib_dir=tmp_path, runs=tmp_path / "runs") == 1
    assert "Liberty missing" in capsys.readouterr().err


def test_a_liberty_without_a_pin_fails(committed, tmp_path):
    text, _ = committed
    start = text.index(f'cell ("{PDINV}")')
    start = text.index('pin ("S2")', start)
    end = text.index('pin ("Y")', start)
    liberty = capacitance.read_liberty(write_copy(tmp_path, text[:start] + text[end:]))
    _, failures = capacitance.chosen_pins(liberty, built_cells(LIBRARY))
    assert failures == [f"{PDINV} S2: not in the Liberty"]


def test_a_liberty_without_a_cell_fails(committed, tmp_path):
    text, _ = committed
    text = text.replace(f'cell ("{PDINV}")', 'cell ("alstave_jm__nocell_1")')
    liberty = capacitance.read_liberty(write_copy(tmp_path, text))
    _, failures = capacitance.chosen_pins(liberty, built_cells(LIBRARY))
    assert failures == [f"{PDINV}: not in the Liberty",
                        "alstave_jm__nocell_1: in the Liberty but not a built cell of the registry"]


@pytest.mark.parametrize("value, message", [
    ("0.0015x", "not a number"), ("-0.0015", "is -0.0015"), ("nan", "is nan")])
def test_a_garbled_value_fails(committed, tmp_path, value, message):
    text, _ = committed
    path = write_copy(tmp_path, with_value(text, PDINV, "S1", "fall_capacitance", value))
    with pytest.raises(AlstaveError, match=message):
        capacitance.read_liberty(path)


def test_a_value_missing_from_its_pin_fails(committed, tmp_path):
    text, _ = committed
    (begin, end), _ = pin_value(text, PDINV, "S1", "fall_capacitance")
    line_start = text.rindex("\n", 0, begin)
    path = write_copy(tmp_path, text[:line_start] + text[text.index("\n", end):])
    with pytest.raises(AlstaveError, match="0 fall_capacitance attributes"):
        capacitance.read_liberty(path)


def test_unbalanced_braces_fail(committed, tmp_path):
    text, _ = committed
    path = write_copy(tmp_path, text[:text.rindex("}")])
    with pytest.raises(AlstaveError, match="unbalanced braces"):
        capacitance.read_liberty(path)


# DEFINITIONS

TAPS = {"rise": 0.04, "fall": 0.03}


def test_an_arc_with_several_side_states_fails():
    cell = Cell("alstave_jm__nocell_1", ("A", "B", "C"), {"Y": "!(A&(B|C))"},
                (Arc("A", "Y", "negative_unate"),), "", 3)
    with pytest.raises(AlstaveError, match="3 side states"):
        capacitance.pin_plan(cell, "A", 0.05, 0.001, TAPS)


def test_a_pin_without_an_arc_that_moves_the_output_fails():
    cell = Cell("alstave_jm__nocell_1", ("A", "B"), {"Y": "(!A&!B)"},
                (Arc("A", "Y", "negative_unate", when="!B"),), "", 3)
    assert [instance.final for instance in capacitance.pin_plan(cell, "A", 0.05, 0.001,
                                                                 TAPS).instances] == [
        (("Y", 0),), (("Y", 1),)]
    with pytest.raises(AlstaveError, match="B has no arc but moves Y"):
        capacitance.pin_plan(cell, "B", 0.05, 0.001, TAPS)


def test_a_shielded_pin_takes_the_tap_slew_of_each_edge():
    cell = Cell("alstave_jm__nocell_1", ("D",), {"Y": "(!D)"}, (Arc("D", "Y", "negative_unate"),),
                "", 3, shielded=("D",))
    plan = capacitance.pin_plan(cell, "D", 0.05, 0.001, TAPS)
    assert plan.to_middle
    assert [(instance.edge, instance.slew) for instance in plan.instances] == [
        ("rise", 0.04), ("fall", 0.03)]


# STIMULUS AND WAVEFORMS

def test_a_closed_enable_starts_open_and_falls_last():
    shape = waveform.load(ROOT / waveform.CHAIN_EDGE)
    instance = capacitance.Instance("fall_s0", "fall", 0.05, (("D", 0),), 0.0, 1,
                                    closed_first=True)
    points = capacitance.drive_points(instance, shape, 1.8)
    levels = [level for _, level in points]
    assert levels[0] == 0.0 and max(levels) == 1.8 and levels[-1] == 0.0
    start = capacitance.window(instance, shape)[0]
    assert [time for time, level in points if level == 1.8] == pytest.approx(
        [capacitance.START_NS + shape.span * capacitance.CLOSE_SLEW_NS, start])


def test_integral_interpolates_window_ends():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    assert capacitance.integral(time, 2 * time, 0.5, 2.5) == pytest.approx(6.0)


def test_integral_outside_the_run_fails():
    time = numpy.array([0.0, 1.0])
    with pytest.raises(AlstaveError, match="outside the run"):
        capacitance.integral(time, time, 0.0, 1.5)


@pytest.mark.parametrize("rising, values, expected", [
    (True, [0.0, 0.5, 1.5, 2.0], 1.5), (False, [2.0, 1.5, 0.5, 0.0], 1.5)])
def test_crossing_in_both_directions(rising, values, expected):
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    assert capacitance.crossing(time, numpy.array(values), 1.0, rising, 0.5) == pytest.approx(
        expected)


def test_crossing_never_reached_fails():
    time = numpy.array([0.0, 1.0, 2.0])
    with pytest.raises(AlstaveError, match="never reaches"):
        capacitance.crossing(time, numpy.array([0.0, 0.5, 0.9]), 1.0, True, 0.0)


@pytest.mark.parametrize("text, message", [
    ("time i(vsense_rise)\n0 1\n1 x\n2 3\n", "could not convert"),
    ("time i(vsense_fall)\n0 1\n1 2\n2 3\n", "expected time and"),
    ("time i(vsense_rise)\n0 1\n2 2\n1 3\n", "time runs backwards"),
    ("time i(vsense_rise)\n", "no samples"),
])
def test_a_garbled_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(AlstaveError, match=message):
        capacitance.read_waves(path, ["i(vsense_rise)"])


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(AlstaveError, match="no waveform file"):
        capacitance.read_waves(tmp_path / "waves.txt", [])


def synthetic(current, output):
    """Waves of one rising instance of dlinv_1 with a constant current and output level."""
    time = numpy.linspace(0.0, 2e-9, 201)
    return {"time": time, "i(vsense_rise)": numpy.full_like(time, current),
            "v(a_rise)": numpy.clip((time - 1e-10) / 2e-10, 0.0, 1.0) * 1.8,
            "v(y_rise)": numpy.full_like(time, output)}


@pytest.mark.parametrize("current, output, message", [
    (1e-6, 0.05, "not settled"), (-1e-6, 0.0, "wrong sign")])
def test_an_unsettled_output_or_a_wrong_sign_fails(committed, current, output, message):
    _, plans = committed
    plan = next(plan for plan in plans if plan.cell == "alstave_jm__dlinv_1")
    instance = next(instance for instance in plan.instances if instance.edge == "rise")
    shape = waveform.load(ROOT / waveform.CHAIN_EDGE)
    cell = capacitance.get_cell(plan.cell)
    with pytest.raises(AlstaveError, match=message):
        capacitance.instance_figures(instance, synthetic(current, output), plan, cell,
                                     tt_corner(), shape)
