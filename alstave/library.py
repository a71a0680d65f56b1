import re
from dataclasses import dataclass, field
from pathlib import Path

from alstave import AlstaveError

LIBRARY = "alstave_jm"
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")
CELL_DIR = Path("cells")

# one row of the sky130_fd_sc_hd placement grid: 0.46 um sites, 2.72 um rows
SITE_UM = 0.46
ROW_UM = 2.72


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str
    kind: str = "combinational"
    when: str = ""


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: dict
    arcs: tuple
    kit_twin: str  # kit cell whose index points the grid starts from
    sites: int  # estimated width until the cell is drawn
    built: bool = True
    role: str = ""

    @property
    def pins(self):
        return tuple(self.inputs) + tuple(self.outputs)

    @property
    def area(self):
        return round(self.sites * SITE_UM * ROW_UM, 4)

    def netlist(self, root=Path(".")):
        return Path(root) / CELL_DIR / f"{self.name}.spice"


def _inverter(name, twin, sites, role):
    return Cell(name=name, inputs=("A",), outputs={"Y": "(!A)"},
                arcs=(Arc("A", "Y", "negative_unate"),), kit_twin=twin, sites=sites,
                role=role)


CELLS = {
    cell.name: cell
    for cell in (
        _inverter("alstave_jm__dlinv_1", "sky130_fd_sc_hd__inv_1", 3, "delay-line stage, unit size"),
        _inverter("alstave_jm__dlinv_2", "sky130_fd_sc_hd__inv_2", 4,
                  "delay-line stage, twice the width"),
        Cell("alstave_jm__pdinv_1", ("A", "S0", "S1", "S2"), {"Y": "(!A)"}, (), "", 0, False,
             "chain input stage with programmable delay"),
        Cell("alstave_jm__dynlatch_1", ("D", "GATE_N"), {"Q_N": ""}, (), "", 0, False,
             "tap sampler"),
        Cell("alstave_jm__thermenc_1", ("A", "P"), {"T": "(A^P)"}, (), "", 0, False,
             "thermometer bit"),
    )
}


def get_cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise AlstaveError(f"unknown cell {name!r}; {LIBRARY} has {', '.join(CELLS)}") from None


def built_cells():
    return [cell for cell in CELLS.values() if cell.built]


def read_subckt(cell, root=Path(".")):
    """Check that the cell's netlist defines its subcircuit with every pin it needs."""
    path = cell.netlist(root)
    if not path.is_file():
        raise AlstaveError(f"{cell.name}: netlist missing: {path}")
    text = path.read_text()
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell.name:
            ports = [word for word in words[2:] if "=" not in word]
            missing = [pin for pin in cell.pins + SUPPLY_PINS if pin not in ports]
            if missing:
                raise AlstaveError(f"{path}: subcircuit {cell.name} lacks pin "
                                   f"{', '.join(missing)}")
            return ports
    raise AlstaveError(f"{path}: no .subckt {cell.name}")

# Estimated D-pin load of one dynlatch_1 while transparent: the transmission
# gate's diffusion and channel plus its storage node. It stands in for the
# sampler on every tap until dynlatch_1 is built and characterised.
SAMPLER_LOAD_PF = 0.003
