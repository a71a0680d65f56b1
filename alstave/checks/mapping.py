import json
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

from alstave import AlstaveError
from alstave.library import LIBRARY

SCRIPT = Path("yosys/delay_chain.tcl")
RTL = Path("rtl/delay_chain.v")
TOP = "delay_chain"
INVERTERS = 16

INVERSION = re.compile(r"!\w+|\w+'")  # once parentheses and spaces are gone


def is_inverter(functions):
    if len(functions) != 1:
        return False
    return INVERSION.fullmatch(re.sub(r"[()\s]", "", functions[0])) is not None


def run_yosys(liberty, run_dir, script=SCRIPT, rtl=RTL):
    """Map the RTL chain onto one Liberty in its own run folder; the mapped JSON netlist."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise AlstaveError("yosys not found on PATH")
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    for needed in (script, rtl, liberty):
        if not Path(needed).is_file():
            raise AlstaveError(f"mapping input missing: {needed}")

    environment = {"ALSTAVE_LIBERTY": str(Path(liberty).resolve()),
                   "ALSTAVE_RTL": str(Path(rtl).resolve())}
    with open(run_dir / "yosys.out", "w") as output:
        result = subprocess.run([yosys, "-q", "-l", "yosys.log", "-c", str(Path(script).resolve())],
                                cwd=run_dir, stdout=output, stderr=subprocess.STDOUT,
                                env={**os.environ, **environment})
    if result.returncode != 0:
        raise AlstaveError(f"yosys exited with {result.returncode} (run folder {run_dir})")
    mapped = run_dir / "mapped.json"
    if not mapped.is_file():
        raise AlstaveError(f"yosys wrote no mapped netlist (run folder {run_dir})")
    return mapped


def check_mapped(mapped, cells, top=TOP, inverters=INVERTERS):
    """Count the cells of a mapped netlist; anything but library inverters is an error."""
    mapped = Path(mapped)
    try:
        modules = json.loads(mapped.read_text())["modules"]
        instances = modules[top]["cells"]
        types = Counter(instance["type"] for instance in instances.values())
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise AlstaveError(f"{mapped}: not a Yosys netlist with module {top}: {error!r}") from None

    foreign = sorted(name for name in types
                     if name not in cells or not name.startswith(f"{LIBRARY}__"))
    if foreign:
        raise AlstaveError(f"{mapped}: cells outside the library: {', '.join(foreign)}")
    others = sorted(name for name in types if not is_inverter(cells[name]))
    if others:
        raise AlstaveError(f"{mapped}: cells that are not inverters: {', '.join(others)}")
    count = sum(types.values())
    if count != inverters:
        raise AlstaveError(f"{mapped}: {count} inverters, expected {inverters}")
    return dict(types)


def map_chain(liberty, cells, run_dir):
    return check_mapped(run_yosys(liberty, run_dir), cells)
