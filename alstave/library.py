import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from alstave import AlstaveError

LIBRARY = "alstave_jm"
KIT_REFERENCE = "kit_reference"
KIT_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")
CELL_DIR = Path("cells")
EXTRACTED_DIR = Path("build/extracted")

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
    side: tuple = ()  # (pin, level) of every other input, where the function can't choose them


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: dict
    arcs: tuple
    kit_twin: str  # kit cell whose index points the grid starts from
    sites: int  # width in placement sites; an estimate for cells not drawn yet
    built: bool = True
    role: str = ""
    library: str = LIBRARY
    latch: tuple = ()  # Liberty latch group: state, inverted state, data_in, enable
    flop: tuple = ()  # Liberty ff group: state, inverted state, next_state, clocked_on
    storage: str = ""  # node that holds a dynamic latch's state
    shielded: tuple = ()  # inputs that reach a node through a transmission gate
    dont_use: bool = False  # instantiated by name only, never picked by synthesis

    @property
    def pins(self):
        return tuple(self.inputs) + tuple(self.outputs)

    @property
    def area(self):
        return round(self.sites * SITE_UM * ROW_UM, 4)

    @property
    def kit(self):
        return self.library == KIT_REFERENCE

    def netlist(self, root=Path(".")):
        if self.kit:
            return Path(root) / EXTRACTED_DIR / f"{self.name}.spice"
        return Path(root) / CELL_DIR / f"{self.name}.spice"


# DELAY LINE
CHAIN_STAGE = "alstave_jm__dlinv_2"  # chosen by python -m alstave.monitor.sizing
SAMPLER = "alstave_jm__dynlatch_1"
INPUT_STAGE = "alstave_jm__pdinv_1"
SELECTS = ("S2", "S1", "S0")  # the setting's bits, most significant first
CHAIN_A_SETTING = 0
# chain B's setting that each process keeps over 1.62 to 1.98 V and -55 to 125 C
CHAIN_B_SETTING = {"tt": 4, "ss": 4, "ff": 4}


def setting_when(setting):
    """The Liberty condition of one S2 S1 S0 setting."""
    return "&".join(("" if (setting >> (len(SELECTS) - 1 - index)) & 1 else "!") + pin
                    for index, pin in enumerate(SELECTS))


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
        # no layout yet: the width is an estimate for its 23 devices with the loads folded
        Cell("alstave_jm__pdinv_1", ("A", "S0", "S1", "S2"), {"Y": "(!A)"},
             tuple(Arc("A", "Y", "negative_unate", when=setting_when(setting))
                   for setting in range(2 ** len(SELECTS))),
             "sky130_fd_sc_hd__inv_2", 14, role="chain input stage with programmable delay",
             dont_use=True),
        # no layout yet: the width is that of its six devices in one row with a shared gate contact
        Cell("alstave_jm__dynlatch_1", ("D", "GATE_N"), {"Q_N": "IQ_N"},
             (Arc("D", "Q_N", "negative_unate", side=(("GATE_N", 0),)),
              Arc("GATE_N", "Q_N", "non_unate", "falling_edge")),
             "sky130_fd_sc_hd__dlxtn_1", 5, role="tap sampler",
             latch=("IQ", "IQ_N", "D", "!GATE_N"), storage="store", shielded=("D",),
             dont_use=True),
        Cell("alstave_jm__thermenc_1", ("A", "P"), {"T": "(A^P)"}, (), "", 0, False,
             "thermometer bit"),
    )
}


# KIT REFERENCE SAMPLE
# Widths in sites are those of the kit's LEF.

def _kit(name, inputs, outputs, arcs, sites, **groups):
    return Cell(name=KIT_PREFIX + name, inputs=inputs, outputs=outputs, arcs=arcs,
                kit_twin=KIT_PREFIX + name, sites=sites, library=KIT_REFERENCE, **groups)


def _pair(output, sense):
    return (Arc("A", output, sense), Arc("B", output, sense))


KIT_CELLS = {
    cell.name: cell
    for cell in (
        _kit("inv_1", ("A",), {"Y": "(!A)"}, (Arc("A", "Y", "negative_unate"),), 3),
        _kit("inv_2", ("A",), {"Y": "(!A)"}, (Arc("A", "Y", "negative_unate"),), 3),
        _kit("clkinv_1", ("A",), {"Y": "(!A)"}, (Arc("A", "Y", "negative_unate"),), 3),
        _kit("buf_1", ("A",), {"X": "(A)"}, (Arc("A", "X", "positive_unate"),), 3),
        _kit("clkbuf_1", ("A",), {"X": "(A)"}, (Arc("A", "X", "positive_unate"),), 3),
        _kit("nand2_1", ("A", "B"), {"Y": "(!A) | (!B)"}, _pair("Y", "negative_unate"), 3),
        _kit("nor2_1", ("A", "B"), {"Y": "(!A&!B)"}, _pair("Y", "negative_unate"), 3),
        _kit("xor2_1", ("A", "B"), {"X": "(A&!B) | (!A&B)"},
             (Arc("A", "X", "positive_unate", when="!B"), Arc("A", "X", "negative_unate", when="B"),
              Arc("B", "X", "positive_unate", when="!A"), Arc("B", "X", "negative_unate", when="A")),
             7),
        _kit("dlxtn_1", ("D", "GATE_N"), {"Q": "IQ"},
             (Arc("D", "Q", "positive_unate", side=(("GATE_N", 0),)),
              Arc("GATE_N", "Q", "non_unate", "falling_edge")),
             12, latch=("IQ", "IQ_N", "D", "!GATE_N")),
        _kit("dfxtp_1", ("CLK", "D"), {"Q": "IQ"}, (Arc("CLK", "Q", "non_unate", "rising_edge"),),
             16, flop=("IQ", "IQ_N", "D", "CLK")),
    )
}


# LAUNCH COPY
# The kit gates that launch `in` from CK in the path check, a copy of the sampler clock path:
# a clkinv_4 carrying the GATE_N pins of one chain's samplers, then a clkinv_2 onto `in`.
# They are not characterised, so they stay out of the kit reference sample.
LAUNCH_CELLS = tuple(_kit(name, ("A",), {"Y": "(!A)"}, (Arc("A", "Y", "negative_unate"),), sites,
                          built=False)
                     for name, sites in (("clkinv_4", 7), ("clkinv_2", 4)))
LAUNCH_LOAD = 17  # GATE_N pins on the copy: one sampler per tap and one after pdinv_1


@dataclass(frozen=True)
class Library:
    name: str
    config: str  # signoff configuration that judges it
    sample: tuple  # (cell, corners) of the CI sample; no corners means all of them

    @property
    def limits(self):
        return Path("signoff") / f"{self.config}.limits.toml"

    @property
    def config_path(self):
        return Path("signoff") / f"{self.config}.toml"

    def liberty(self, folder, corner):
        return Path(folder) / f"{self.name}__{corner}.lib"


LIBRARIES = {
    LIBRARY: Library(LIBRARY, "jm_cells", (("alstave_jm__dlinv_1", ()),
                                           ("alstave_jm__dynlatch_1", ("tt_025C_1v80",)))),
    KIT_REFERENCE: Library(KIT_REFERENCE, "kit_reference",
                           ((KIT_PREFIX + "inv_1", ("tt_025C_1v80",)),
                            (KIT_PREFIX + "nand2_1", ("tt_025C_1v80",)))),
}


def get_library(name):
    try:
        return LIBRARIES[name]
    except KeyError:
        raise AlstaveError(f"unknown library {name!r}: {', '.join(LIBRARIES)}") from None


def get_cell(name):
    found = CELLS.get(name) or KIT_CELLS.get(name)
    if found is None:
        raise AlstaveError(f"unknown cell {name!r}; {LIBRARY} has {', '.join(CELLS)} and "
                           f"{KIT_REFERENCE} has {', '.join(KIT_CELLS)}")
    return found


def built_cells(library=LIBRARY):
    cells = KIT_CELLS if library == KIT_REFERENCE else CELLS
    return [cell for cell in cells.values() if cell.built]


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


def extract(cells, config, run_dir, to=EXTRACTED_DIR):
    """The kit cells' netlists from their layouts, by signoff's extraction, which signoff's own
    checks simulate too."""
    signoff = shutil.which("signoff")
    if signoff is None:
        raise AlstaveError("signoff not found on PATH; it extracts the kit cells")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    command = [signoff, "extract", str(config), *[cell.name for cell in cells], "--to", str(to),
               "--out", str(run_dir / "signoff")]
    with open(run_dir / "extract.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise AlstaveError(f"signoff extract exited with {result.returncode} "
                           f"(log {run_dir / 'extract.log'})")
