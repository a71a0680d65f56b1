import argparse
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from alstave import AlstaveError, kit, spice
from alstave.corners import load_corners
from alstave.library import SAMPLER_LOAD_PF, get_cell

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFETS = (PFET, "sky130_fd_pr__pfet_01v8_hvt")
SIZING_CORNER = "tt_025C_1v80"
RUNS = Path("build/runs/sizing")

# nfet width of each cell and the pfet bracket, as multiples of that width
NFET_UM = {"alstave_jm__dlinv_1": 0.42, "alstave_jm__dlinv_2": 0.84}
BRACKET = (1.0, 8.0)  # wide enough for either pfet
STEPS = 10
GRID_UM = 0.01

# CHAIN AND STIMULUS
STAGES = 7
MEASURED = 4  # far enough in that its input edge is the chain's own
EDGE_START_NS = 0.1
RAMP_NS = 0.05
EDGE_BACK_NS = 3.0
STOP_NS = 6.0
STEP_NS = 0.002


@dataclass(frozen=True)
class Figures:
    cell: str
    corner: str
    nfet_um: float
    pfet_um: float
    rise: float  # output rising, seconds
    fall: float

    @property
    def ratio(self):
        return self.rise / self.fall

    @property
    def stage(self):
        return (self.rise + self.fall) / 2

    @property
    def lsb(self):
        return self.stage / 2


def snap(width):
    return round(round(width / GRID_UM) * GRID_UM, 2)


def bisect(measure, bracket, steps=STEPS):
    """Pfet width at which rise minus fall delay crosses zero.

    measure(widths, name) runs one session and returns the rise-minus-fall
    delay for each width and the session's run folder. The bracket ends
    share the first session. The crossing is interpolated between the
    last two widths that straddle it.
    """
    low, high = bracket
    if low == high:
        raise AlstaveError(f"empty bracket at {low} um")
    differences, run_dir = measure([low, high], "ends")
    if len(differences) != 2:
        raise AlstaveError(f"bracket ends gave {len(differences)} results (run folder {run_dir})")
    low_difference, high_difference = differences
    if low_difference == 0:
        return low
    if high_difference == 0:
        return high
    if (low_difference > 0) == (high_difference > 0):
        raise AlstaveError(
            f"rise minus fall delay has the same sign at {low} um ({low_difference:.4g} s)"
            f" and {high} um ({high_difference:.4g} s), no crossing in the bracket"
            f" (run folder {run_dir})")

    for step in range(steps):
        middle = (low + high) / 2
        results, run_dir = measure([middle], f"step{step + 1}")
        if len(results) != 1:
            raise AlstaveError(f"step {step + 1} gave {len(results)} results (run folder {run_dir})")
        difference = results[0]
        if difference == 0:
            return middle
        if (difference > 0) == (low_difference > 0):
            low, low_difference = middle, difference
        else:
            high, high_difference = middle, difference

    return low + (high - low) * low_difference / (low_difference - high_difference)


def render(process, corners, chains, pfet=PFET):
    return spice.render(
        "sizing_chain.sp.j2", process=process, models=kit.model_lines(process),
        corners=corners, chains=chains, pfet=pfet, stages=STAGES, measured=MEASURED,
        load_pf=SAMPLER_LOAD_PF, edge_start=EDGE_START_NS, ramp=RAMP_NS,
        edge_back=EDGE_BACK_NS, step=STEP_NS, stop=STOP_NS)


def simulate(process, corners, chains, run_dir, pfet=PFET):
    """Rise and fall delay of the measured stage of each chain at each corner."""
    log = spice.run(render(process, corners, chains, pfet), run_dir)
    records = spice.parse(log, run_dir)
    keys = [f"{chain['key']}.{corner.name}" for chain in chains for corner in corners]
    results = {}
    for key, record in zip(keys, spice.require(records, keys, run_dir)):
        rise = spice.number(record, "rise", run_dir)
        fall = spice.number(record, "fall", run_dir)
        if rise <= 0 or fall <= 0:
            raise spice.SpiceError(run_dir, f"{key}: delay not positive")
        results[key] = (rise, fall)
    return results


def size_pfet(cell_name, corner, runs=RUNS, pfet=PFET, steps=STEPS):
    nfet = NFET_UM[cell_name]
    folder = Path(runs) / cell_name

    def measure(widths, name):
        chains = [{"key": f"c{index}", "wn": nfet, "wp": width}
                  for index, width in enumerate(widths)]
        run_dir = folder / name
        results = simulate(corner.process, [corner], chains, run_dir, pfet)
        return [results[f"c{index}.{corner.name}"][0] - results[f"c{index}.{corner.name}"][1]
                for index in range(len(widths))], run_dir

    bracket = (BRACKET[0] * nfet, BRACKET[1] * nfet)
    return bisect(measure, bracket, steps)


def characterise(sizes, corners, runs=RUNS, pfet=PFET):
    """Figures of every sized cell at every corner, one session per process."""
    keys = {cell_name: f"c{index}" for index, cell_name in enumerate(sizes)}
    chains = [{"key": keys[name], "wn": nfet, "wp": pfet_um}
              for name, (nfet, pfet_um) in sizes.items()]
    order = {corner.name: index for index, corner in enumerate(corners)}
    figures = []
    processes = []
    for corner in corners:
        if corner.process not in processes:
            processes.append(corner.process)
    for process in processes:
        group = [corner for corner in corners if corner.process == process]
        results = simulate(process, group, chains, Path(runs) / "corners" / process, pfet)
        for name, (nfet, pfet_um) in sizes.items():
            for corner in group:
                rise, fall = results[f"{keys[name]}.{corner.name}"]
                figures.append(Figures(name, corner.name, nfet, pfet_um, rise, fall))
    return sorted(figures, key=lambda item: (order[item.corner], list(sizes).index(item.cell)))


def run_sizing(cell_names=tuple(NFET_UM), runs=RUNS, pfet=PFET, steps=STEPS):
    """Size every cell at the sizing corner, then measure it at every locked corner."""
    corners = load_corners()
    typical = [corner for corner in corners if corner.name == SIZING_CORNER]
    if not typical:
        raise AlstaveError(f"sizing corner {SIZING_CORNER} is not in the limits file")
    sizes = {}
    for name in cell_names:
        get_cell(name)
        if name not in NFET_UM:
            raise AlstaveError(f"{name} is not a delay-line stage")
        sizes[name] = (NFET_UM[name], snap(size_pfet(name, typical[0], runs, pfet, steps)))
    ordered = typical + [corner for corner in corners if corner.name != SIZING_CORNER]
    return sizes, characterise(sizes, ordered, runs, pfet)


def netlist_sizes(cell_name, root=Path(".")):
    """nfet and pfet width and the pfet model of a cell's netlist."""
    path = get_cell(cell_name).netlist(root)
    if not path.is_file():
        raise AlstaveError(f"{cell_name}: netlist missing: {path}")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("XM"):
            continue
        width = re.search(r"\bw=([0-9.]+)", line, re.IGNORECASE)
        if width is None:
            raise AlstaveError(f"{path}: device without width: {line.strip()}")
        kind = "n" if words[5] == NFET else "p"
        found[kind] = (float(width.group(1)), words[5])
    if set(found) != {"n", "p"}:
        raise AlstaveError(f"{path}: expected one nfet and one pfet")
    return found["n"][0], found["p"][0], found["p"][1]


def ngspice_version():
    text = subprocess.run([spice.ngspice(), "-v"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-\S+", text)
    if match is None:
        raise AlstaveError("ngspice -v gave no version")
    return match.group(0)


def table(figures):
    header = ("cell", "corner", "nfet W um", "pfet W um", "rise ps", "fall ps",
              "rise/fall", "t ps", "LSB ps")
    rows = [header]
    for item in figures:
        rows.append((item.cell, item.corner, f"{item.nfet_um:.2f}", f"{item.pfet_um:.2f}",
                     f"{item.rise * 1e12:.1f}", f"{item.fall * 1e12:.1f}", f"{item.ratio:.3f}",
                     f"{item.stage * 1e12:.1f}", f"{item.lsb * 1e12:.1f}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
                     for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alstave.sizing")
    parser.add_argument("--pfet", choices=PFETS, default=PFET)
    options = parser.parse_args(argv)
    pfet = options.pfet
    try:
        sizes, figures = run_sizing(runs=RUNS / pfet, pfet=pfet)
        print(f"{ngspice_version()}, pfet {pfet}, sampler load {SAMPLER_LOAD_PF} pF per tap,"
              f" stage {MEASURED} of {STAGES}, sized at {SIZING_CORNER}")
        print(table(figures))
        for name, (nfet, pfet_um) in sizes.items():
            on_disk = netlist_sizes(name)
            state = "matches" if on_disk == (nfet, pfet_um, pfet) else "differs"
            print(f"{get_cell(name).netlist()}: {state}"
                  f" (nfet {on_disk[0]} um, pfet {on_disk[1]} um {on_disk[2]})")
    except AlstaveError as error:
        raise SystemExit(f"alstave.sizing: {error}")


if __name__ == "__main__":
    main()
