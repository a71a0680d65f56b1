import shutil
from pathlib import Path

import pytest
from click.testing import CliRunner

from alstave.characterise import EXTENSIONS, Characteriser
from alstave.cli import main
from alstave.corners import load_corners, select
from alstave.library import get_cell
from alstave.spice import SpiceError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "characterise"


def project(tmp_path, netlist=None):
    (tmp_path / "cells").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "jm_cells.limits.toml", tmp_path / "signoff")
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
    (["--cell", "alstave_jm__pdinv_1"], "not built yet"),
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
