import ast
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "layout"
PACKAGE = "alstave"

# LAYOUT
# Folders from the top down. A module may import its own folder and the folders below it.
# The command line sits with the build driver at the top, and the shared modules at the
# bottom import nothing but each other.
ORDER = ("flow", "checks", "monitor", "views", "characterise", "")
TOP_MODULES = {"cli": "flow"}  # alstave/cli.py
CHECKS = {"paths", "mapped", "clocked", "capacitance", "constraints", "loads"}  # share only helpers


def module_files(root):
    """Dotted name of every module under the package folder root, with its file."""
    modules = {}
    for path in sorted(Path(root).rglob("*.py")):
        parts = path.relative_to(Path(root).parent).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        modules[".".join(parts)] = path
    return modules


def folder_of(path, root):
    """Layout folder of a module's file; None for one outside the layout."""
    parts = Path(path).relative_to(root).parts
    if len(parts) == 1:
        return TOP_MODULES.get(Path(parts[0]).stem, "")
    return parts[0] if parts[0] in ORDER else None


def imported(tree, module, is_package, known):
    """(line, dotted module) of every import of the package in a module, wherever it stands."""
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [(node.lineno, alias.name) for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = module.split(".")[:len(module.split(".")) - node.level + is_package]
                base = ".".join(anchor + ([base] if base else []))
            for alias in node.names:
                child = f"{base}.{alias.name}"
                found.append((node.lineno, child if child in known else base))
    return [(line, name) for line, name in found
            if name == PACKAGE or name.startswith(PACKAGE + ".")]


def wrong_imports(root):
    """Every import of the package that runs against the layout, and every module that can't
    be read or lies outside it."""
    modules = module_files(root)
    problems = []
    for module, path in modules.items():
        where = path.relative_to(Path(root).parent)
        folder = folder_of(path, root)
        if folder is None:
            problems.append(f"{where}: lies in no folder of the layout")
            continue
        try:
            tree = ast.parse(path.read_text(), str(where))
        except (SyntaxError, UnicodeDecodeError) as error:
            problems.append(f"{where}: can't be read: {error}")
            continue
        for line, name in imported(tree, module, path.name == "__init__.py", modules):
            if name not in modules:
                problems.append(f"{where}:{line}: imports {name}, which is no module of the "
                                f"package")
                continue
            target = folder_of(modules[name], root)
            if target is None:
                continue  # reported with the module itself
            if ORDER.index(target) < ORDER.index(folder):
                problems.append(f"{where}:{line}: imports {name}, above it in the layout "
                                f"({target or PACKAGE}/ over {folder or PACKAGE}/)")
            elif (folder == target == "checks" and name != module
                  and module.split(".")[-1] in CHECKS and name.split(".")[-1] in CHECKS):
                problems.append(f"{where}:{line}: imports {name}, another check; what both "
                                f"use belongs in a shared module of checks/")
    return problems


def copy_of_package(tmp_path, *patches):
    shutil.copytree(REPO / PACKAGE, tmp_path / PACKAGE,
                    ignore=shutil.ignore_patterns("__pycache__"))
    for patch in patches:
        result = subprocess.run(["patch", "-p1", "--forward", "-i", str(CASES / patch)],
                                cwd=tmp_path, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path / PACKAGE


# THE PACKAGE AS COMMITTED

def test_package_imports_run_down_the_layout():
    assert wrong_imports(REPO / PACKAGE) == []


def test_every_folder_of_the_package_is_in_the_layout():
    folders = {path.name for path in (REPO / PACKAGE).iterdir()
               if path.is_dir() and (path / "__init__.py").is_file()}
    assert folders == set(ORDER) - {""}


def test_every_check_is_a_module_of_checks():
    modules = module_files(REPO / PACKAGE)
    assert {f"{PACKAGE}.checks.{name}" for name in CHECKS} <= set(modules)


# PLANTED WRONG IMPORTS

@pytest.mark.parametrize("patch, message", [
    ("shared_imports_build.patch",
     "alstave/kit.py:5: imports alstave.flow.build, above it in the layout "
     "(flow/ over alstave/)"),
    ("characteriser_imports_view.patch",
     "alstave/characterise/latch.py:9: imports alstave.views.liberty, above it in the layout "
     "(views/ over characterise/)"),
    ("check_imports_check.patch",
     "alstave/checks/constraints.py:10: imports alstave.checks.paths, another check"),
    ("import_in_function.patch",
     "alstave/waveform.py:101: imports alstave.checks.paths, above it in the layout"),
])
def test_planted_wrong_import_fails(tmp_path, patch, message):
    problems = wrong_imports(copy_of_package(tmp_path, patch))
    assert len(problems) == 1
    assert problems[0].startswith(message)


def test_relative_import_is_resolved(tmp_path):
    root = copy_of_package(tmp_path)
    (root / "kit.py").write_text((root / "kit.py").read_text() + "\nfrom .checks import paths\n")
    assert [problem.split(": ", 1)[1] for problem in wrong_imports(root)] == [
        "imports alstave.checks.paths, above it in the layout (checks/ over alstave/)"]


def test_module_that_does_not_parse_fails(tmp_path):
    root = copy_of_package(tmp_path)
    (root / "corners.py").write_text("def corners(:\n")
    problems = wrong_imports(root)
    assert len(problems) == 1 and problems[0].startswith("alstave/corners.py: can't be read")


def test_folder_outside_the_layout_fails(tmp_path):
    root = copy_of_package(tmp_path)
    (root / "studies").mkdir()
    (root / "studies" / "__init__.py").write_text("")
    (root / "studies" / "noise.py").write_text("from alstave import spice\n")
    assert wrong_imports(root) == ["alstave/studies/__init__.py: lies in no folder of the layout",
                                   "alstave/studies/noise.py: lies in no folder of the layout"]


def test_import_of_a_module_that_does_not_exist_fails(tmp_path):
    root = copy_of_package(tmp_path)
    (root / "logic.py").write_text((root / "logic.py").read_text() + "\nimport alstave.build\n")
    assert [problem.split(": ", 1)[1] for problem in wrong_imports(root)] == [
        "imports alstave.build, which is no module of the package"]
