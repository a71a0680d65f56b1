import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from alstave.liberty_cells import liberty_cells
from alstave.library import CELLS

REPO = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "dont_use"
TYPICAL = REPO / "lib" / "alstave_jm__tt_025C_1v80.lib"
DONT_USE = {name for name, cell in CELLS.items() if cell.dont_use}
FLAG = re.compile(r"^\s*dont_use\s*:\s*true\s*;\s*$", re.M)


def flagged(path):
    text = path.read_text()
    found = set()
    for cell in liberty_cells(path):
        body = text[text.index(f'cell ("{cell}")'):]
        body = body[:body.index("\n    }\n")]
        if FLAG.search(body):
            found.add(cell)
    return found


def map_design(liberty, run_dir):
    run_dir.mkdir(parents=True)
    environment = {**os.environ, "ALSTAVE_LIBERTY": str(liberty),
                   "ALSTAVE_RTL": str(CASES / "latch_and_inverter.v")}
    result = subprocess.run([shutil.which("yosys"), "-q", "-l", "yosys.log", "-c",
                             str(CASES / "map.tcl")], cwd=run_dir, env=environment,
                            capture_output=True, text=True)
    return result.returncode, (run_dir / "yosys.log").read_text()


def cell_types(path):
    cells = json.loads(path.read_text())["modules"]["latch_and_inverter"]["cells"]
    return sorted(cell["type"] for cell in cells.values())


def test_registry_names_the_chain_cells():
    assert DONT_USE == {"alstave_jm__pdinv_1", "alstave_jm__dynlatch_1"}


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_125C_1v62", "ff_n40C_1v98",
                                    "ff_n55C_1v98"])
def test_committed_liberty_marks_exactly_those_cells(corner):
    assert flagged(REPO / "lib" / f"alstave_jm__{corner}.lib") == DONT_USE


def test_yosys_uses_neither_cell(tmp_path):
    code, log = map_design(TYPICAL, tmp_path / "run")
    assert code != 0 and "D latches are not supported" in log
    assert "alstave_jm__dynlatch_1" not in log.split("Executing DFFLIBMAP")[1]
    assert cell_types(tmp_path / "run" / "combinational.json") == [
        "$_DLATCH_N_", "alstave_jm__dlinv_1"]


# The same Liberty with its dont_use lines taken out maps the latch onto dynlatch_1,
# so the test above can fail. pdinv_1 is not picked either way: cellmatch matches
# single-input cells only, and ABC left it alone without the flag at an area of 0.1.
def test_without_the_flag_the_latch_is_mapped(tmp_path):
    copy = tmp_path / TYPICAL.name
    text, count = FLAG.subn("", TYPICAL.read_text())
    assert count == len(DONT_USE)
    copy.write_text(text)
    code, log = map_design(copy, tmp_path / "run")
    assert code == 0, log[-2000:]
    # dynlatch_1 gives Q_N, so an inverter of Yosys's own restores q
    assert cell_types(tmp_path / "run" / "mapped.json") == [
        "$_NOT_", "alstave_jm__dlinv_1", "alstave_jm__dynlatch_1"]
