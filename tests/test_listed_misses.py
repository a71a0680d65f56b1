import ast
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from alstave import AlstaveError
from alstave.pending import OWN_NAME, parse_row, read_pending

REPO = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "listed_misses"
CHECK = "xfail"
COLLECTED = 0, 5  # pytest's exit codes for tests collected and for none selected


def xfail_tests(root=REPO):
    """Node ids of every test under root/tests that carries the xfail mark."""
    result = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-m", CHECK,
                             "-p", "no:cacheprovider", "tests"],
                            cwd=root, capture_output=True, text=True)
    if result.returncode not in COLLECTED:
        raise AlstaveError(f"pytest could not collect the tests under {root} "
                           f"(exit {result.returncode}):\n{result.stdout}{result.stderr}")
    return [line.strip() for line in result.stdout.splitlines() if "::" in line]


def unlisted(rows, collected):
    """A test marked xfail without its own row, and a row that names no such test."""
    listed = [row.item for row in rows if row.own and row.check == CHECK]
    problems = [f"{test} is marked xfail and has no row {OWN_NAME}:{CHECK}:{test}"
                for test in collected if test not in listed]
    problems += [f"{OWN_NAME}:{CHECK}:{item} names no test marked xfail"
                 for item in listed if item not in collected]
    return problems


def rows_of(*keys):
    return [parse_row(line, f"{key}   the measured figure goes here")
            for line, key in enumerate(keys, 1)]


# THE SUITE AGAINST THE LIST

def test_every_xfail_test_has_its_row_and_every_row_its_test():
    rows, problems = read_pending(REPO / "signoff" / "pending")
    assert problems == []
    collected = xfail_tests()
    assert collected, "no test is marked xfail, so the rows under alstave:xfail are stale"
    assert unlisted(rows, collected) == []


def test_xfail_is_strict(request):
    assert request.config.getini("xfail_strict") is True
    for path in sorted(Path(__file__).parent.glob("test_*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Call) and getattr(node.func, "attr", None) == CHECK:
                assert all(keyword.arg != "strict" for keyword in node.keywords), (
                    f"{path.name}:{node.lineno} sets strict on an xfail")


# THE MATCHING

def test_xfail_test_without_a_row_fails():
    problems = unlisted(rows_of("alstave:xfail:tests/test_a.py::test_one"),
                        ["tests/test_a.py::test_one", "tests/test_a.py::test_two[rise]"])
    assert problems == ["tests/test_a.py::test_two[rise] is marked xfail and has no row "
                        "alstave:xfail:tests/test_a.py::test_two[rise]"]


def test_row_of_a_test_no_longer_marked_fails():
    problems = unlisted(rows_of("alstave:xfail:tests/test_a.py::test_one",
                                "alstave:xfail:tests/test_a.py::test_gone"),
                        ["tests/test_a.py::test_one"])
    assert problems == ["alstave:xfail:tests/test_a.py::test_gone names no test marked xfail"]


def test_wildcard_row_covers_no_test():
    problems = unlisted(rows_of("alstave:xfail:tests/test_a.py::*"),
                        ["tests/test_a.py::test_one"])
    assert len(problems) == 2


def test_rows_of_other_names_and_checks_are_not_read():
    rows = rows_of("jm_cells:xfail:tests/test_a.py::test_one",
                   "alstave:views:tests/test_a.py::test_one")
    assert unlisted(rows, ["tests/test_a.py::test_one"]) == [
        "tests/test_a.py::test_one is marked xfail and has no row "
        "alstave:xfail:tests/test_a.py::test_one"]


# SUITES ON COPIES

def suite(tmp_path, *names):
    shutil.copy(REPO / "pyproject.toml", tmp_path)
    folder = tmp_path / "tests"
    folder.mkdir()
    for name in names:
        shutil.copy(CASES / name, folder / f"test_{name}")
    return tmp_path


def test_xfail_test_that_passes_fails_the_run(tmp_path):
    root = suite(tmp_path, "passing_xfail.py")
    assert xfail_tests(root) == ["tests/test_passing_xfail.py::test_sum"]
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider"],
                            cwd=root, capture_output=True, text=True)
    assert result.returncode == 1
    assert "XPASS(strict)" in result.stdout


def test_suite_that_does_not_collect_fails(tmp_path):
    root = suite(tmp_path, "passing_xfail.py", "garbled.py")
    with pytest.raises(AlstaveError, match="could not collect"):
        xfail_tests(root)
