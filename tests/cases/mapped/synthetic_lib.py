"""Writes kit_reference__tt_025C_1v80.lib beside it: the kit reference cells with flat tables,
so that a path's arrival in OpenSTA is the sum of its cells' delays."""

import sys
from pathlib import Path

from alstave.characterise.engine import ArcTables, CellCorner
from alstave.corners import load_corners, select
from alstave.library import KIT_CELLS, KIT_PREFIX, KIT_REFERENCE
from alstave.views.liberty import render_library

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
OUTPUT = HERE / "kit_reference__tt_025C_1v80.lib"
COMMAND = "python tests/cases/mapped/synthetic_lib.py"

SLEWS = [0.01, 1.01]
LOADS = [0.001, 0.1]
TRANSITION = 0.05
PIN_CAPACITANCE = 0.002

# cell_rise and cell_fall in ns, by cell and by arc sense where a cell has both
DELAYS = {
    "inv_1": (0.02, 0.03),
    "inv_2": (0.015, 0.02),
    "clkinv_1": (0.02, 0.03),
    "buf_1": (0.05, 0.06),
    "clkbuf_1": (0.05, 0.06),
    "nand2_1": (0.03, 0.04),
    "nor2_1": (0.05, 0.03),
    ("xor2_1", "positive_unate"): (0.07, 0.06),
    ("xor2_1", "negative_unate"): (0.08, 0.07),
    "dlxtn_1": (0.3, 0.25),
    "dfxtp_1": (0.3, 0.28),
}


def flat(value):
    return [[value] * len(LOADS) for _ in SLEWS]


def result(cell):
    short = cell.name.removeprefix(KIT_PREFIX)
    arcs = []
    for arc in cell.arcs:
        rise, fall = DELAYS.get(short) or DELAYS[(short, arc.sense)]
        arcs.append(ArcTables(arc.related, arc.pin, arc.sense, arc.when, SLEWS, LOADS,
                              flat(rise), flat(fall), flat(TRANSITION), flat(TRANSITION),
                              flat(0.0), flat(0.0), kind=arc.kind))
    return CellCorner(cell.name, "tt_025C_1v80", arcs=arcs,
                      pin_capacitance={pin: (PIN_CAPACITANCE, PIN_CAPACITANCE)
                                       for pin in cell.inputs},
                      leakage=[("1", 0.0)],
                      max_capacitance={pin: LOADS[-1] for pin in cell.outputs})


def text():
    corner = select(load_corners(ROOT / "signoff" / "kit_reference.limits.toml"),
                    ["tt_025C_1v80"])[0]
    written = render_library(corner, [result(cell) for cell in KIT_CELLS.values()], COMMAND,
                             KIT_REFERENCE)
    return written.replace("from ngspice runs on the sky130_fd_pr models",
                           "synthetic flat tables for the mapped-design tests, not from ngspice", 1)


if __name__ == "__main__":
    OUTPUT.write_text(text())
    sys.exit(0)
