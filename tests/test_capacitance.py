import re
import shutil
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from click.testing import CliRunner

from alstave import AlstaveError, waveform
from alstave.checks import capacitance
from alstave.cli import main as cli
from alstave.library import LIBRARY, Arc, Cell, built_cells
from alstave.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "jm_cells.limits.toml"
CORNERS = ("tt_025C_1v80", "ss_125C_1v62", "ff_n40C_1v98", "ff_n55C_1v98")
TT, SS, FF_N40, FF_N55 = CORNERS
LIBERTY = capacitance.liberty_path(ROOT / "lib", TT)
PDINV = "alstave_jm__pdinv_1"
LATCH = "alstave_jm__dynlatch_1"


def tt_corner():
    return capacitance.corner_of(TT, limits=LIMITS)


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


def write_copy(folder, text, corner=TT):
    path = capacitance.liberty_path(folder, corner)
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def committed():
    text = LIBERTY.read_text()
    liberty = capacitance.read_liberty(LIBERTY, TT)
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
    work = [(tt_corner(), plan) for plan in plans]
    figures, failures, _ = capacitance.measure(work, runs, jobs=2, root=ROOT)
    assert failures == []
    return figures


def verdict(path, plans, figures):
    liberty = capacitance.read_liberty(path, TT)
    rows, missing = capacitance.compare(TT, liberty, plans, figures)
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
        figure = measured[TT, LATCH, "D", edge]
        assert figure.whole > 1.3 * figure.value


# PLANTED ERRORS

def test_a_doubled_value_fails_and_names_its_pin(committed, measured, tmp_path):
    text, plans = committed
    _, value = pin_value(text, PDINV, "S1", "rise_capacitance")
    path = write_copy(tmp_path, with_value(text, PDINV, "S1", "rise_capacitance", 2 * value))
    _, failures = verdict(path, plans, measured)
    assert len(failures) == 1
    assert failures[0].startswith(f"{TT} {PDINV} S1 rise: Liberty ")
    assert failures[0].endswith("+100.0 %")


def test_swapped_d_edges_fail(committed, measured, tmp_path):
    text, plans = committed
    _, rise = pin_value(text, LATCH, "D", "rise_capacitance")
    _, fall = pin_value(text, LATCH, "D", "fall_capacitance")
    text = with_value(text, LATCH, "D", "rise_capacitance", fall)
    text = with_value(text, LATCH, "D", "fall_capacitance", rise)
    _, failures = verdict(write_copy(tmp_path, text), plans, measured)
    assert [failure.split(":")[0] for failure in failures] == [f"{TT} {LATCH} D rise",
                                                               f"{TT} {LATCH} D fall"]


def test_d_as_its_whole_charge_fails(committed, measured, tmp_path):
    text, plans = committed
    for edge in capacitance.EDGES:
        whole = measured[TT, LATCH, "D", edge].whole
        text = with_value(text, LATCH, "D", f"{edge}_capacitance", whole)
    _, failures = verdict(write_copy(tmp_path, text), plans, measured)
    assert len(failures) == 2


def test_a_missing_figure_fails(committed, measured):
    _, plans = committed
    figures = dict(measured)
    del figures[TT, PDINV, "S0", "fall"]
    _, failures = verdict(LIBERTY, plans, figures)
    assert failures == [f"{TT} {PDINV} S0 fall: no ammeter figure"]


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
    row = capacitance.Row(TT, "cell", "A", "rise", share * 0.002, 0.002)
    assert row.passed is passed
    assert (capacitance.judge([row]) == []) is passed


# LIBERTY READING

def test_a_missing_liberty_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(AlstaveError, match="Liberty missing"):
        capacitance.read_liberty(capacitance.liberty_path(tmp_path, TT), TT)
    assert capacitance.main(lib_dir=tmp_path, runs=tmp_path / "runs") == 1
    assert "Liberty missing" in capsys.readouterr().err


def test_a_liberty_without_a_pin_fails(committed, tmp_path):
    text, _ = committed
    start = text.index(f'cell ("{PDINV}")')
    start = text.index('pin ("S2")', start)
    end = text.index('pin ("Y")', start)
    liberty = capacitance.read_liberty(write_copy(tmp_path, text[:start] + text[end:]), TT)
    _, failures = capacitance.chosen_pins(liberty, built_cells(LIBRARY))
    assert failures == [f"{PDINV} S2: not in the Liberty"]


def test_a_liberty_without_a_cell_fails(committed, tmp_path):
    text, _ = committed
    text = text.replace(f'cell ("{PDINV}")', 'cell ("alstave_jm__nocell_1")')
    liberty = capacitance.read_liberty(write_copy(tmp_path, text), TT)
    _, failures = capacitance.chosen_pins(liberty, built_cells(LIBRARY))
    assert failures == [f"{PDINV}: not in the Liberty",
                        "alstave_jm__nocell_1: in the Liberty but not a built cell of the registry"]


@pytest.mark.parametrize("value, message", [
    ("0.0015x", "not a number"), ("-0.0015", "is -0.0015"), ("nan", "is nan")])
def test_a_garbled_value_fails(committed, tmp_path, value, message):
    text, _ = committed
    path = write_copy(tmp_path, with_value(text, PDINV, "S1", "fall_capacitance", value))
    with pytest.raises(AlstaveError, match=message):
        capacitance.read_liberty(path, TT)


def test_a_value_missing_from_its_pin_fails(committed, tmp_path):
    text, _ = committed
    (begin, end), _ = pin_value(text, PDINV, "S1", "fall_capacitance")
    line_start = text.rindex("\n", 0, begin)
    path = write_copy(tmp_path, text[:line_start] + text[text.index("\n", end):])
    with pytest.raises(AlstaveError, match="0 fall_capacitance attributes"):
        capacitance.read_liberty(path, TT)


def test_unbalanced_braces_fail(committed, tmp_path):
    text, _ = committed
    path = write_copy(tmp_path, text[:text.rindex("}")])
    with pytest.raises(AlstaveError, match="unbalanced braces"):
        capacitance.read_liberty(path, TT)


# CORNER LOOP
# These cases stand a stub in for ngspice: each pin measures its committed Liberty value at the
# run's corner, off by the error given.

@pytest.fixture(scope="module")
def committed_corners():
    return {corner: capacitance.read_liberty(capacitance.liberty_path(ROOT / "lib", corner), corner)
            for corner in CORNERS}


def stub_ammeter(monkeypatch, libraries, errors=None, failing=()):
    """Replace run_plan; errors in percent by (corner, cell, pin, edge), and every run at a
    corner in failing raises. The runs are listed as (corner, cell, pin, run folder)."""
    errors = errors or {}
    made = []

    def run_plan(plan, corner, run_dir, root):
        made.append((corner.name, plan.cell, plan.pin, Path(run_dir)))
        if corner.name in failing:
            raise SpiceError(run_dir, "stub run failed")
        inputs = libraries[corner.name][plan.cell].inputs[plan.pin]
        return {edge: capacitance.Figure(
                    value / (1 + errors.get((corner.name, plan.cell, plan.pin, edge), 0.0) / 100))
                for edge, value in inputs.items()}

    monkeypatch.setattr(capacitance, "run_plan", run_plan)
    return made


def copied_libraries(folder):
    for corner in CORNERS:
        shutil.copy(capacitance.liberty_path(ROOT / "lib", corner), folder)
    return folder


def table(out):
    """(corner, cell, pin, edge, error %, failed) of every row of the printed table."""
    lines = out.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("corner "))
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("worst:"):
            break
        words = line.split()
        failed = words[-1] == "FAIL"
        rows.append((*words[:4], float(words[-2] if failed else words[-1]), failed))
    return rows


def run_main(folder, capsys, **options):
    code = capacitance.main(lib_dir=folder, jobs=2, runs=folder / "runs", **options)
    out, err = capsys.readouterr()
    failures = [line.removeprefix("capacitance: ") for line in err.splitlines()]
    return code, out, failures


def test_the_limits_file_has_the_four_corners():
    assert tuple(corner.name for corner in capacitance.load_corners(LIMITS)) == CORNERS


def test_every_pin_is_run_and_judged_at_every_corner(committed_corners, tmp_path, capsys,
                                                     monkeypatch):
    monkeypatch.chdir(ROOT)
    made = stub_ammeter(monkeypatch, committed_corners)
    code, out, failures = run_main(copied_libraries(tmp_path), capsys)
    assert (code, failures) == (0, [])
    pins = {(cell.name, pin) for cell in built_cells(LIBRARY) for pin in cell.inputs}
    assert sorted(run[:3] for run in made) == sorted(
        (corner, *pin) for corner in CORNERS for pin in pins)
    assert all(folder == tmp_path / "runs" / corner / cell / pin
               for corner, cell, pin, folder in made)
    rows = table(out)
    assert [row[0] for row in rows] == [corner for corner in CORNERS for _ in range(2 * len(pins))]
    assert "not run" not in out


@pytest.mark.parametrize("corner", [SS, FF_N55])
def test_a_corner_without_its_liberty_fails_and_the_others_are_judged(
        committed_corners, tmp_path, capsys, monkeypatch, corner):
    monkeypatch.chdir(ROOT)
    made = stub_ammeter(monkeypatch, committed_corners)
    folder = copied_libraries(tmp_path)
    path = capacitance.liberty_path(folder, corner)
    path.unlink()
    code, out, failures = run_main(folder, capsys)
    assert code == 1
    assert failures == [f"{corner}: Liberty missing: {path}"]
    others = [name for name in CORNERS if name != corner]
    assert sorted({run[0] for run in made}) == sorted(others)
    assert sorted({row[0] for row in table(out)}) == sorted(others)


@pytest.mark.parametrize("garble, message", [
    pytest.param(lambda text: with_value(text, PDINV, "S1", "fall_capacitance", "0.0015x"),
                 "not a number", id="value"),
    pytest.param(lambda text: text[:text.rindex("}")], "unbalanced braces", id="braces"),
    pytest.param(lambda text: LIBERTY.read_text(), f"library is {LIBRARY}__{TT}", id="tt_copy"),
])
def test_a_garbled_liberty_at_one_corner_fails(committed_corners, tmp_path, capsys, monkeypatch,
                                               garble, message):
    monkeypatch.chdir(ROOT)
    made = stub_ammeter(monkeypatch, committed_corners)
    folder = copied_libraries(tmp_path)
    path = capacitance.liberty_path(folder, FF_N40)
    path.write_text(garble(path.read_text()))
    code, out, failures = run_main(folder, capsys)
    assert code == 1
    assert len(failures) == 1
    assert failures[0].startswith(f"{FF_N40}: ") and message in failures[0]
    assert FF_N40 not in {run[0] for run in made}
    assert {row[0] for row in table(out)} == {TT, SS, FF_N55}


def test_a_built_cell_missing_at_one_corner_fails(committed_corners, tmp_path, capsys,
                                                  monkeypatch):
    monkeypatch.chdir(ROOT)
    stub_ammeter(monkeypatch, committed_corners)
    folder = copied_libraries(tmp_path)
    path = capacitance.liberty_path(folder, FF_N55)
    path.write_text(path.read_text().replace(f'cell ("{PDINV}")', 'cell ("alstave_jm__nocell_1")'))
    code, out, failures = run_main(folder, capsys)
    assert code == 1
    assert failures == [f"{FF_N55} {PDINV}: not in the Liberty",
                        f"{FF_N55} alstave_jm__nocell_1: in the Liberty but not a built cell of "
                        f"the registry"]
    rows = table(out)
    assert [row for row in rows if row[0] == FF_N55 and row[1] == PDINV] == []
    assert {row[0] for row in rows} == set(CORNERS)


def test_a_corner_without_any_run_fails(committed_corners, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    stub_ammeter(monkeypatch, committed_corners, failing=(SS,))
    code, out, failures = run_main(copied_libraries(tmp_path), capsys)
    assert code == 1
    assert f"{SS}: no pin compared" in failures
    assert all(failure.startswith(f"{SS} ") or failure.startswith(f"{SS}:")
               for failure in failures)
    assert SS not in {row[0] for row in table(out)}


@pytest.mark.parametrize("offset_pct, passed", [(-0.01, True), (0.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_and_just_past_the_tolerance_at_the_slow_corner(
        committed_corners, tmp_path, capsys, monkeypatch, offset_pct, passed, sign):
    monkeypatch.chdir(ROOT)
    error = sign * (capacitance.TOLERANCE_PCT + offset_pct)
    stub_ammeter(monkeypatch, committed_corners, {(SS, PDINV, "S1", "rise"): error})
    code, out, failures = run_main(copied_libraries(tmp_path), capsys)
    assert code == (0 if passed else 1)
    assert f"worst: {SS} {PDINV} S1 rise {error:+.2f} %" in out
    row = next(row for row in table(out) if row[:4] == (SS, PDINV, "S1", "rise"))
    assert row[4:] == (round(error, 2), not passed)
    if passed:
        assert failures == []
    else:
        assert len(failures) == 1
        assert failures[0].startswith(f"{SS} {PDINV} S1 rise: Liberty ")


def error_row(corner, error_pct):
    return capacitance.Row(corner, PDINV, "A", "rise", (1 + error_pct / 100) * 0.002, 0.002)


@pytest.mark.parametrize("first, second, expected", [
    ((TT, 0.3), (SS, -0.4), SS), ((SS, -0.4), (TT, 0.3), SS),
    ((FF_N40, -0.2), (FF_N55, 0.45), FF_N55), ((FF_N55, 0.45), (FF_N40, -0.2), FF_N55),
    ((TT, -0.3), (FF_N40, 0.1), TT), ((FF_N40, 0.1), (TT, -0.3), TT),
])
def test_the_worst_row_is_the_largest_error_over_the_corners(first, second, expected):
    assert capacitance.worst([error_row(*first), error_row(*second)]).corner == expected


def test_no_rows_have_no_worst():
    with pytest.raises(AlstaveError, match="no pin compared"):
        capacitance.worst([])


def test_the_corner_option_runs_only_the_corners_named(committed_corners, tmp_path,
                                                      monkeypatch):
    monkeypatch.chdir(ROOT)
    made = stub_ammeter(monkeypatch, committed_corners)
    folder = copied_libraries(tmp_path)
    result = CliRunner().invoke(cli, ["check", "capacitance", "--corner", FF_N40, "--corner", SS,
                                      "--lib-dir", str(folder), "--jobs", "2"])
    assert result.exit_code == 0, result.output
    assert {run[0] for run in made} == {SS, FF_N40}
    assert {row[0] for row in table(result.output)} == {SS, FF_N40}
    assert f"not run, left out by --corner: {TT}, {FF_N55}" in result.output


def test_an_unknown_corner_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    code, _, failures = run_main(tmp_path, capsys, corners=["nocorner"])
    assert code == 1
    assert failures == ["corner not in the limits file: nocorner"]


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
