import re
import shutil
import subprocess
from pathlib import Path

import pytest

from alstave import AlstaveError
from alstave.characterise.engine import Characteriser
from alstave.corners import load_corners, select
from alstave.kit import model_lines
from alstave.library import extract
from alstave.library import EXTRACTED_DIR, get_cell, read_subckt
from alstave.spice import SPICEINIT

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "cases" / "kit_figures"
CELL = "sky130_fd_sc_hd__inv_1"
CORNER = "tt_025C_1v80"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]  # order the deck connects

# An operating point against the average of a settled transient, each with
# its own ammeter. A factor of 2 or the two input states swapped (they differ
# about fifty times over) land far outside.
LEAKAGE_TOLERANCE = 0.01


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A root with the extracted inv_1 and the kit reference corners."""
    root = tmp_path_factory.mktemp("kit")
    (root / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "kit_reference.limits.toml", root / "signoff")
    cell = get_cell(CELL)
    extract([cell], ROOT / "signoff" / "kit_reference.toml", root / "extract",
            root / EXTRACTED_DIR)
    if read_subckt(cell, root) != PORTS:
        raise AlstaveError(f"{cell.netlist(root)}: ports differ from {PORTS}")
    return root


@pytest.fixture(scope="module")
def corner(project):
    return select(load_corners(project / "signoff" / "kit_reference.limits.toml"), [CORNER])[0]


@pytest.fixture(scope="module")
def engine(project, corner):
    characteriser = Characteriser(CELL, [corner], project / "engine", project)
    slews, loads = {CORNER: [0.01, 0.05, 0.1]}, {CORNER: [0.001, 0.005]}
    result = characteriser.static_figures(slews, loads)[CORNER]
    return dict(result.leakage)


def printed(log, name):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if match is None:
        raise AlstaveError(f"{name} not printed")
    return float(match.group(1))


@pytest.fixture(scope="module")
def second(project, corner):
    run_dir = project / "second"
    run_dir.mkdir()
    setup = model_lines(corner.process) + [
        f".include {get_cell(CELL).netlist(project).resolve()}",
        f".temp {corner.temp:g}",
        ".option gmin=1e-15",
        f".param vdd={corner.vdd:.9g}",
    ]
    (run_dir / "setup.spice").write_text("\n".join(setup) + "\n")
    shutil.copy(DECKS / "leakage.sp", run_dir / "deck.sp")
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "deck.sp"], cwd=run_dir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / "ngspice.log").write_text(log)
    if result.returncode != 0 or re.search(r"\berror\b|failed", log, re.IGNORECASE):
        raise AlstaveError(f"{run_dir}: ngspice failed")
    return {"!A": -printed(log, "low_current") * corner.vdd * 1e9,
            "A": -printed(log, "high_current") * corner.vdd * 1e9}


@pytest.mark.parametrize("state", ["A", "!A"])
def test_inv_1_leakage_matches_a_settled_transient(engine, second, state):
    assert abs(engine[state] - second[state]) <= LEAKAGE_TOLERANCE * abs(second[state]), (
        f"leakage when {state}: engine {engine[state]:.6g} nW, transient {second[state]:.6g} nW")


def test_inv_1_leakage_states_lie_apart(second):
    one, two = second["A"], second["!A"]
    assert abs(one - two) > LEAKAGE_TOLERANCE * (abs(one) + abs(two))
