import shutil
from dataclasses import replace
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from click.testing import CliRunner

from alstave import AlstaveError, waveform
from alstave.characterise import engine as characterising
from alstave.characterise.engine import (EXTENSIONS, ArcTables, CellCorner, Characteriser, Request,
                                         past_signoff_bound, signoff_misses)
from alstave.cli import main
from alstave.corners import written_corners
from alstave.corners import load_corners, select
from alstave.flow import build as building
from alstave.library import get_cell
from alstave.spice import Record, SpiceError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "characterise"


def project(tmp_path, netlist=None):
    (tmp_path / "cells").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "lib").mkdir()
    for name in ("jm_cells.limits.toml", "jm_cells.toml"):
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff")
    shutil.copy(ROOT / "lib" / "chain_edge.json", tmp_path / "lib")
    for path in (ROOT / "cells").glob("*.spice"):
        shutil.copy(path, tmp_path / "cells")
    if netlist:
        shutil.copy(netlist, tmp_path / "cells" / "alstave_jm__dlinv_1.spice")
    return tmp_path


def build(tmp_path, monkeypatch, *arguments):
    monkeypatch.chdir(tmp_path)
    result = CliRunner().invoke(main, ["build", "--out", "out", "--runs", "runs", *arguments])
    return result


@pytest.mark.parametrize("arguments, message", [
    (["--cell", "alstave_jm__nocell"], "unknown cell 'alstave_jm__nocell'"),
    (["--cell", "alstave_jm__thermenc_1"], "not built yet"),
    (["--corner", "tt_100C_1v80"], "corner not in the limits file: tt_100C_1v80"),
    (["--limits", str(CASES / "nokit.limits.toml")], "unknown kit 'nokit'"),
    (["--limits", "signoff/missing.limits.toml"], "limits file missing"),
])
def test_bad_input_stops_and_writes_nothing(tmp_path, monkeypatch, arguments, message):
    result = build(project(tmp_path), monkeypatch, *arguments)
    assert result.exit_code != 0
    assert message in result.output
    assert not (tmp_path / "out").exists() and not (tmp_path / "runs").exists()


def test_netlist_without_a_pin_stops_and_writes_nothing(tmp_path, monkeypatch):
    result = build(project(tmp_path, CASES / "no_pin" / "alstave_jm__dlinv_1.spice"), monkeypatch,
                   "--cell", "alstave_jm__dlinv_1")
    assert result.exit_code != 0
    assert "lacks pin Y" in result.output
    assert not (tmp_path / "out").exists() and not (tmp_path / "runs").exists()


def test_output_that_never_settles_stops_after_the_extensions(tmp_path):
    root = project(tmp_path, CASES / "stuck" / "alstave_jm__dlinv_1.spice")
    corners = select(load_corners(root / "signoff" / "jm_cells.limits.toml"), ["tt_025C_1v80"])
    characteriser = Characteriser("alstave_jm__dlinv_1", corners, tmp_path / "runs", root)
    characteriser.transition_model[("tt_025C_1v80", "rise")] = (0.01, 8.0)
    arc = get_cell("alstave_jm__dlinv_1").arcs[0]
    request = characteriser.delay_request("tt_025C_1v80", arc, "fall", 0.05, 0.002)
    with pytest.raises(SpiceError) as error:
        characteriser.simulate("grid", [request])
    assert "has not settled after 3 extensions" in str(error.value)
    assert error.value.run_dir.name == f"{EXTENSIONS + 1:02d}_grid_extension{EXTENSIONS}"
    assert error.value.run_dir.is_dir()
    assert characteriser.sessions == EXTENSIONS + 1


def secant(seen):
    corners = select(load_corners(ROOT / "signoff" / "jm_cells.limits.toml"), ["tt_025C_1v80"])
    characteriser = Characteriser("alstave_jm__dlinv_1", corners, Path("unused"), ROOT)
    return characteriser._secant("tt_025C_1v80", seen)


@pytest.mark.parametrize("rise, fall", [(1.8, 1.5), (1.5, 1.8)])
def test_max_load_follows_the_slower_edge_in_either_order(rise, fall):
    seen = {0.1: {"rise": rise - 0.6, "fall": fall - 0.6}, 0.2: {"rise": rise, "fall": fall}}
    load, close = secant(seen)
    assert not close
    assert load == pytest.approx(0.1 + 0.3 / 6)


@pytest.mark.parametrize("worst, close", [(1.514, True), (1.516, False), (1.486, True),
                                          (1.484, False)])
def test_max_load_is_accepted_within_one_percent_only(worst, close):
    seen = {0.1: {"rise": 0.9, "fall": 0.8}, 0.2: {"rise": worst, "fall": 1.0}}
    load, found = secant(seen)
    assert found is close
    assert (load == 0.2) is close


# CORNERS WRITTEN BY DEFAULT

def test_corner_without_a_lib_is_not_written_by_default(tmp_path):
    config = tmp_path / "kit_reference.toml"
    config.write_text('[[corner]]\nname = "tt_025C_1v80"\nlib = ["lib/a.lib"]\n\n'
                      '[[corner]]\nname = "ff_n40C_1v95"\n\n'
                      '[[corner]]\nname = "ss_100C_1v60"\nlib = ["lib/b.lib"]\n')
    assert written_corners(config) == ["tt_025C_1v80", "ss_100C_1v60"]


@pytest.mark.parametrize("text, message", [(None, "configuration missing"),
                                           ("[[corner]\nname = 1", "kit_reference.toml")])
def test_missing_or_garbled_configuration_fails(tmp_path, text, message):
    config = tmp_path / "kit_reference.toml"
    if text is not None:
        config.write_text(text)
    with pytest.raises(AlstaveError, match=message):
        written_corners(config)


# SETTLING

@pytest.mark.parametrize("short, settled", [(0.0201, False), (0.0199, True)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_output_within_two_percent_of_its_rail_is_settled(edge, short, settled):
    corners = select(load_corners(ROOT / "signoff" / "jm_cells.limits.toml"), ["tt_025C_1v80"])
    characteriser = Characteriser("alstave_jm__dlinv_1", corners, Path("unused"), ROOT)
    end = 1.8 * (1 - short) if edge == "rise" else 1.8 * short
    request = Request("delay", "tt_025C_1v80", "A", "Y", "fall" if edge == "rise" else "rise", edge)
    record = Record("r0000", {"outend": f"{end:.6g}"})
    assert characteriser._settled(request, record, Path("unused")) is settled


# CELLS LEFT OUT

@pytest.mark.parametrize("error_ps, past", [(1.99, False), (2.01, True)])
def test_signoff_bound_is_twice_our_own(error_ps, past):
    assert past_signoff_bound(error_ps / 1000, 0.001) is past


def miss(name, error_ps, slew, load):
    return (error_ps / 1000, 0.001, name, "both", (0, 0), slew, load)


def test_every_miss_past_signoff_is_listed_worst_first():
    smaller = miss("cell_fall", 2.5, 0.2, 0.02)
    larger = miss("cell_rise", 4.0, 0.1, 0.01)
    inside = miss("rise_transition", 1.9, 0.3, 0.03)
    for order in ([smaller, larger, inside], [inside, larger, smaller]):
        assert signoff_misses(order) == [
            "cell_rise at slew 0.1 ns, load 0.01 pF: 4.00 ps off, bound 2.00 ps",
            "cell_fall at slew 0.2 ns, load 0.02 pF: 2.50 ps off, bound 2.00 ps"]


# CORNER WITHOUT A PASSING CELL

class FakeCharacteriser:
    """Stands in for ngspice: every cell fails at ss_125C_1v62 and passes elsewhere."""

    def __init__(self, cell_name, corners, run_root, root):
        self.cell = get_cell(cell_name)
        self.corners = corners
        self.sessions = self.transients = 1
        self.cpu_seconds = 1.0

    def characterise(self):
        grid = [[0.1, 0.2], [0.3, 0.4]]
        results = {}
        for corner in self.corners:
            arcs = [ArcTables(arc.related, arc.pin, arc.sense, arc.when, [0.01, 0.1],
                              [0.001, 0.01], *([grid] * 6)) for arc in self.cell.arcs]
            misses = ["cell_rise at slew 0.1 ns, load 0.01 pF: 4.00 ps off, bound 2.00 ps"]
            results[corner.name] = CellCorner(
                self.cell.name, corner.name, arcs=arcs,
                pin_capacitance={pin: (0.002, 0.002) for pin in self.cell.inputs},
                leakage=[("A", 0.01), ("!A", 0.01)],
                max_capacitance={pin: 0.07 for pin in self.cell.outputs},
                worst_between=(0.004, 0.001, "cell_rise", 0.1, 0.01),
                misses=misses if corner.name == "ss_125C_1v62" else [], table_entries=8)
        return results


def test_corner_without_a_passing_cell_loses_its_old_liberty(tmp_path, monkeypatch):
    cells = [get_cell("alstave_jm__dlinv_1"), get_cell("alstave_jm__dlinv_2")]
    corners = load_corners(ROOT / "signoff" / "jm_cells.limits.toml")
    monkeypatch.setattr(building, "plan", lambda *arguments: (cells, corners))
    monkeypatch.setattr(building, "Characteriser", FakeCharacteriser)
    monkeypatch.setattr(building, "ProcessPoolExecutor", ThreadPoolExecutor)
    old = tmp_path / "out" / "alstave_jm__ss_125C_1v62.lib"
    old.parent.mkdir()
    (tmp_path / "lib").mkdir()
    shutil.copy(ROOT / "lib" / "chain_edge.json", tmp_path / "lib")
    old.write_text("library (alstave_jm__ss_125C_1v62) {\n}\n")

    result = build(tmp_path, monkeypatch)
    assert result.exit_code != 0
    assert "pending row: jm_cells:liberty:ss_125C_1v62/present" in result.output
    assert not old.exists()
    assert sorted(path.name for path in old.parent.iterdir()) == [
        f"alstave_jm__{corner}.lib" for corner in ("ff_n40C_1v98", "ff_n55C_1v98",
                                                   "tt_025C_1v80")]


# PIN BEHIND A RESISTANCE

def rc_charge(shape, slew, vdd, until):
    """Charge into 0.5 fF at the pin and 2 fF behind 10 kohm, by small explicit steps."""
    steps = 200000
    start = 0.05e-9
    points = [(start + time * slew, share * vdd) for time, share in shape.points]
    step = (until - start) / steps
    stored, charge = 0.0, 0.0
    for index in range(steps):
        moment = start + (index + 0.5) * step
        level = next((low + (high - low) * (moment - t0) / (t1 - t0)
                      for (t0, low), (t1, high) in zip(points, points[1:]) if t0 <= moment <= t1),
                     vdd)
        current = (level - stored) / 10e3
        stored += current * step / 2e-15
        charge += current * step
    pin = 0.5e-15 * (vdd / 2 if until < points[-1][0] else vdd)
    return pin + charge


@pytest.mark.parametrize("shielded", [True, False])
def test_shielded_pin_counts_charge_to_the_middle_of_its_tap_edge(tmp_path, monkeypatch, shielded):
    root = project(tmp_path, CASES / "rc_pin" / "alstave_jm__dlinv_1.spice")
    cell = replace(get_cell("alstave_jm__dlinv_1"), shielded=("A",) if shielded else ())
    monkeypatch.setattr(characterising, "get_cell", lambda name: cell)
    corners = select(load_corners(root / "signoff" / "jm_cells.limits.toml"), ["tt_025C_1v80"])
    characteriser = Characteriser(cell.name, corners, tmp_path / "runs", root)
    slews, loads = [0.01, 0.02, 0.05], [0.0005, 0.001]
    request = characteriser.pin_request("tt_025C_1v80", "A", "rise", slews, loads)
    measured = characteriser.simulate("static", [request])[request]
    farads = characteriser.capacitance(measured, request) * 1e-12

    shape = waveform.load(root / waveform.CHAIN_EDGE)
    if shielded:
        slew = waveform.tap_slews(root / waveform.CHAIN_EDGE)["tt_025C_1v80"]["rise"] * 1e-9
        middle = 0.05e-9 + shape.middle * slew
        expected = rc_charge(shape, slew, 1.8, middle) / 0.9
        # about 1.4 fF: the stored charge is still arriving at the 50 % point
        assert 1.0e-15 < expected < 2.0e-15
    else:
        expected = 2.5e-15
    assert farads == pytest.approx(expected, rel=0.01)
