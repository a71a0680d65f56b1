import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest
from click.testing import CliRunner

from alstave import AlstaveError
from alstave.cli import main
from alstave.corners import left_out_corners
from alstave.corners import load_corners
from alstave.flow import build as building
from alstave.flow.build import write_corners
from alstave.flow.left_out import judge, reference_limit, write_config

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "left_out"
LIMITS = Path("signoff/kit_reference.limits.toml")
CORNER = "ff_n40C_1v95"
LIBERTY = Path("build/left_out/kit_reference__ff_n40C_1v95.lib")
REPORT = Path("build/left_out/signoff/ff_n40C_1v95/report.json")
ROW = "kit_reference:liberty:ff_n40C_1v95/present"
REAL_SIGNOFF = shutil.which("signoff")

# Stands in for signoff run: records its arguments, then writes the chosen report.
FAKE_SIGNOFF = """#!{python}
import os, shutil, sys
from pathlib import Path

arguments = sys.argv[1:]
with open(os.environ["FAKE_SIGNOFF_CALLS"], "a") as calls:
    calls.write(" ".join(arguments) + "\\n")
out = Path(arguments[arguments.index("--out") + 1])
shutil.rmtree(out, ignore_errors=True)
out.mkdir(parents=True)
if os.environ["FAKE_SIGNOFF_REPORT"]:
    shutil.copy(os.environ["FAKE_SIGNOFF_REPORT"], out / "report.json")
sys.exit(int(os.environ["FAKE_SIGNOFF_EXIT"]))
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    for name in ("kit_reference.limits.toml", "jm_cells.limits.toml", "jm_cells.toml"):
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff")
    shutil.copy(CASES / "one_left_out.toml", tmp_path / "signoff" / "kit_reference.toml")
    (tmp_path / "lib").mkdir()
    for path in (ROOT / "lib").glob("kit_reference__*.lib"):
        shutil.copy(path, tmp_path / "lib")
    (tmp_path / LIBERTY).parent.mkdir(parents=True)
    shutil.copy(CASES / LIBERTY.name, tmp_path / LIBERTY)

    fake = tmp_path / "bin" / "signoff"
    fake.parent.mkdir()
    fake.write_text(FAKE_SIGNOFF.format(python=sys.executable))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_SIGNOFF_CALLS", str(tmp_path / "signoff_calls"))
    fake_signoff(monkeypatch, None, 0)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def fake_signoff(monkeypatch, case, code=0):
    monkeypatch.setenv("FAKE_SIGNOFF_REPORT", str(CASES / f"{case}.json") if case else "")
    monkeypatch.setenv("FAKE_SIGNOFF_EXIT", str(code))


def signoff_calls(root):
    path = root / "signoff_calls"
    return path.read_text().splitlines() if path.exists() else []


def snapshot(folder):
    return {path.name: path.read_bytes() for path in sorted(folder.iterdir())}


# CORNER SELECTION

def test_left_out_corner_is_found_from_the_configuration(project):
    assert left_out_corners("signoff/kit_reference.toml", LIMITS) == [CORNER]
    assert left_out_corners(CASES / "all_written.toml", LIMITS) == []


def test_configuration_corner_missing_from_the_limits_fails(project):
    with pytest.raises(AlstaveError, match="corner not in .*: tt_100C_1v80"):
        left_out_corners(CASES / "unknown_corner.toml", LIMITS)


def test_limits_without_the_reference_bar_fail():
    with pytest.raises(AlstaveError, match="no number reference_extracted_pct"):
        reference_limit(CASES / "no_limit.limits.toml")


# JUDGING THE CORNER

def test_median_just_past_the_limit_leaves_lib_untouched(project, monkeypatch, capsys):
    fake_signoff(monkeypatch, "past", 1)
    before = snapshot(project / "lib")
    assert judge("kit_reference", CORNER, LIBERTY, Path("lib")) is False
    assert snapshot(project / "lib") == before
    out = capsys.readouterr().out
    assert "kit median 10.01 percent, limit 10 percent" in out
    assert f"\n{ROW}   left out: the kit median is 10.01 percent against 10\n" in out


@pytest.mark.parametrize("case", ["inside", "at_limit"])
def test_median_within_the_limit_copies_the_liberty_into_lib(project, monkeypatch, capsys, case):
    fake_signoff(monkeypatch, case)
    before = snapshot(project / "lib")
    assert judge("kit_reference", CORNER, LIBERTY, Path("lib")) is True
    after = snapshot(project / "lib")
    assert after.pop(LIBERTY.name) == (project / LIBERTY).read_bytes()
    assert after == before
    out = capsys.readouterr().out
    assert f"remove the row {ROW} from signoff/pending" in out
    assert f'restore lib = ["lib/{LIBERTY.name}"] for corner {CORNER}' in out


@pytest.mark.parametrize("case, code, message", [
    ("other_corner", 0, "no figure kit_median_error_ff_n40C_1v95_extracted_pct"),
    ("text_figure", 0, "is '9.99 %', not a percentage"),
    ("truncated", 0, "report.json: Unterminated string"),
    (None, 1, f"signoff wrote no report: {REPORT}"),
    ("inside", 2, "signoff exited with 2"),
    ("disagrees", 0, "signoff gives pass to a median of 10.01"),
    ("no_item", 0, "no reference item ff_n40C_1v95/extracted"),
])
def test_unreadable_report_or_failed_signoff_fails(project, monkeypatch, case, code, message):
    fake_signoff(monkeypatch, case, code)
    before = snapshot(project / "lib")
    with pytest.raises(AlstaveError, match=re.escape(message)) as error:
        judge("kit_reference", CORNER, LIBERTY, Path("lib"))
    assert "build/left_out/" in str(error.value)
    assert snapshot(project / "lib") == before


# MEASUREMENT CONFIGURATION

def test_configuration_lists_the_corner_its_lib_and_its_cells(project, monkeypatch):
    fake_signoff(monkeypatch, "past", 1)
    judge("kit_reference", CORNER, LIBERTY, Path("lib"))
    config = Path("build/left_out/kit_reference__ff_n40C_1v95.toml")
    text = config.read_text()
    assert text.startswith("# Generated by alstave build --library kit_reference")
    assert tomllib.loads(text) == {
        "include": str(LIMITS),
        "library": {"cells": ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]},
        "corner": [{"name": CORNER, "lib": [str(LIBERTY)]}],
    }
    assert signoff_calls(project) == [f"run {config} --only reference "
                                      f"--out {REPORT.parent} -j 1"]


def test_signoff_accepts_the_configuration(project):
    assert REAL_SIGNOFF, "signoff not found on PATH"
    config = write_config("kit_reference", CORNER, LIBERTY)
    result = subprocess.run([REAL_SIGNOFF, "validate", str(config)], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("liberty, message", [(CASES / "no_cell.lib", "no cells"),
                                              (Path("build/left_out/none.lib"),
                                               "Liberty missing")])
def test_liberty_without_cells_fails(project, liberty, message):
    with pytest.raises(AlstaveError, match=message):
        write_config("kit_reference", CORNER, liberty)


# BUILD COMMAND

def fake_build(monkeypatch):
    seen = {}

    def plan(library, cells, corners, limits=None, run_root=None):
        seen["corners"] = tuple(corners)
        return [], []

    def run_build(cells, corners, out_dir, run_root, jobs, command, root=Path("."),
                  library="alstave_jm", only=None, folders=None):
        seen["folders"] = dict(folders or {})
        written = []
        for corner, folder in seen["folders"].items():
            path = Path(folder) / f"{library}__{corner}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / LIBERTY.name, path)
            written.append(path)
        return written, [], [], []

    monkeypatch.setattr(building, "plan", plan)
    monkeypatch.setattr(building, "run_build", run_build)
    return seen


@pytest.mark.parametrize("case, code", [("past", 1), (None, 1)])
def test_full_kit_build_judges_the_left_out_corner(project, monkeypatch, case, code):
    seen = fake_build(monkeypatch)
    fake_signoff(monkeypatch, case, code)
    before = snapshot(project / "lib")
    result = CliRunner().invoke(main, ["build", "--library", "kit_reference"])
    assert seen == {"corners": ("tt_025C_1v80", "ss_100C_1v60", CORNER),
                    "folders": {CORNER: Path("build/left_out")}}
    assert len(signoff_calls(project)) == 1
    assert snapshot(project / "lib") == before
    if case:
        assert result.exit_code == 0, result.output
        assert f"{ROW}   left out: the kit median is 10.01 percent against 10" in result.output
    else:
        assert result.exit_code == 1
        assert f"signoff wrote no report: {REPORT}" in result.output


@pytest.mark.parametrize("config, arguments", [
    ("all_written.toml", ["--library", "kit_reference"]),
    ("one_left_out.toml", ["--library", "kit_reference", "--sample"]),
    ("one_left_out.toml", ["--library", "kit_reference", "--corner", "tt_025C_1v80"]),
    ("one_left_out.toml", ["--library", "kit_reference", "--cell", "sky130_fd_sc_hd__inv_1"]),
    ("one_left_out.toml", []),
])
def test_no_left_out_corner_runs_nothing_extra(project, monkeypatch, config, arguments):
    shutil.copy(CASES / config, project / "signoff" / "kit_reference.toml")
    seen = fake_build(monkeypatch)
    result = CliRunner().invoke(main, ["build", *arguments])
    assert result.exit_code == 0, result.output
    assert CORNER not in seen["corners"]
    assert seen["folders"] == {}
    assert signoff_calls(project) == []
    assert not Path("build/left_out/signoff").exists()


# LIBERTY FOLDERS

def kit_corners(*names):
    return [corner for corner in load_corners(ROOT / LIMITS) if corner.name in names]


def test_left_out_liberty_is_written_into_its_own_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(building, "render_library",
                        lambda corner, passed, command, library: f"{corner.name}\n")
    results = {"tt_025C_1v80": [SimpleNamespace(passed=True)],
               CORNER: [SimpleNamespace(passed=True)]}
    written, _ = write_corners(kit_corners("tt_025C_1v80", CORNER), results, tmp_path / "lib",
                               "alstave build", "kit_reference", {CORNER: tmp_path / "left_out"})
    assert written == [tmp_path / "lib" / "kit_reference__tt_025C_1v80.lib",
                       tmp_path / "left_out" / LIBERTY.name]
    assert not (tmp_path / "lib" / LIBERTY.name).exists()


def test_left_out_corner_with_no_passed_cell_keeps_lib(tmp_path):
    for folder in ("lib", "left_out"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / LIBERTY.name).write_text("old\n")
    written, left_out = write_corners(kit_corners(CORNER), {CORNER: [SimpleNamespace(passed=False)]},
                                      tmp_path / "lib", "alstave build", "kit_reference",
                                      {CORNER: tmp_path / "left_out"})
    assert written == [] and len(left_out) == 1
    assert (tmp_path / "lib" / LIBERTY.name).read_text() == "old\n"
    assert not (tmp_path / "left_out" / LIBERTY.name).exists()
