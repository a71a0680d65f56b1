import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from alstave import AlstaveError, kit, kitlib, spice, waveform
from alstave.characterise.engine import Characteriser
from alstave.corners import by_process
from alstave.library import CHAIN_STAGE, SAMPLER, get_cell, read_subckt

EDGES = ("rise", "fall")
ENABLE = "GATE_N"
CLOSE_NS = 0.5  # the enable starts to rise
CLOSE_RAMP_NS = 0.05
EDGE_START_NS = 1.5
STEPS_PER_SLEW = 100
LOAD_PF = 0.0005  # on the output, which holds still
RAILS = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}


def _ports(cell, pin, edge):
    nodes = {pin: f"{pin.lower()}_{edge}", ENABLE: ENABLE.lower()} | RAILS
    return [nodes.get(port, f"{port.lower()}_{edge}") for port in read_subckt(cell)]


def point(corner, slews, shape):
    """Stimulus of one corner: the enable closes, then the pin makes both chain tap edges."""
    vdd = corner.vdd
    drives, middles = {}, {}
    for edge in EDGES:
        start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        middles[edge] = EDGE_START_NS + shape.middle * slews[edge]
        drives[edge] = [(0.0, start)] + shape.edge(middles[edge], slews[edge], start, end)
    longest = max(slews.values())
    return {"corner": corner.name, "vdd": vdd, "temp": corner.temp,
            "enable": [(0.0, 0.0), (CLOSE_NS, 0.0), (CLOSE_NS + CLOSE_RAMP_NS, vdd)],
            "drives": drives, "middles": middles, "edge_start": EDGE_START_NS,
            "stop": EDGE_START_NS + shape.span * longest + 0.1,
            "step": min(slews.values()) / STEPS_PER_SLEW}


def render_deck(process, points, pin="D", cell_name=SAMPLER):
    cell = get_cell(cell_name)
    outputs = [port.lower() for port in cell.outputs]
    return spice.render("closed_input.sp.j2", cell=cell.name, pin=pin.lower(), process=process,
                        models=kit.model_lines(process), netlist=cell.netlist().resolve(),
                        enable=ENABLE.lower(), edges=EDGES, outputs=outputs, load=LOAD_PF * 1e-12,
                        ports={edge: _ports(cell, pin, edge) for edge in EDGES}, points=points)


def capacitance(record, vdd, run_dir):
    """Rise and fall capacitance in pF: the charge to the pin's 50 percent point over half
    the swing, drawn from the source on a rise and returned to it on a fall."""
    found = {}
    for edge in EDGES:
        charge = spice.number(record, f"charge_{edge}", run_dir)
        drawn = charge if edge == "rise" else -charge
        if drawn <= 0:
            raise spice.SpiceError(run_dir, f"{record.key} {edge}: input charge has the wrong "
                                            f"sign ({charge:.4g} C)")
        found[edge] = drawn / (vdd / 2) * 1e12
    return found


def run_session(process, points, run_dir):
    log = spice.run(render_deck(process, points), run_dir)
    records = spice.parse(log, run_dir)
    found = {}
    for plan, record in zip(points, spice.require(records, [plan["corner"] for plan in points],
                                                  run_dir)):
        spice.check_temperature(record, plan["temp"], run_dir)
        found[plan["corner"]] = capacitance(record, plan["vdd"], run_dir)
    return found


def stage_axes(liberty, cell=CHAIN_STAGE):
    """Slews, loads and max_capacitance of a cell in a Liberty file, which the closed tables
    keep."""
    slews, loads = kitlib.cell_index(liberty, cell)
    output = next(iter(get_cell(cell).outputs))
    return slews, loads, kitlib.max_capacitance(liberty, cell, output)


def retable(process, corners, axes, run_dir, root=Path(".")):
    """The chain stage's tables at the corners of one process with the closed line's tap edge
    at its input, on the axes of the open view, by corner."""
    shape = waveform.load(Path(root) / waveform.CLOSED_CHAIN_EDGE)
    characteriser = Characteriser(CHAIN_STAGE, corners, run_dir, root, shape=shape)
    return characteriser.retable({corner.name: axes[corner.name] for corner in corners})


def _sessions(corners, root):
    path = Path(root) / waveform.CLOSED_CHAIN_EDGE
    slews = waveform.tap_slews(path)
    shape = waveform.load(path)
    missing = [corner.name for corner in corners if corner.name not in slews]
    if missing:
        raise AlstaveError(f"{waveform.CLOSED_CHAIN_EDGE}: no tap slews at {', '.join(missing)}")
    return {process: [point(corner, slews[corner.name], shape) for corner in group]
            for process, group in by_process(corners).items()}


def measure(corners, run_root, jobs=None, root=Path(".")):
    """Closed-latch capacitance of D at each corner, by corner and edge, one session a process."""
    return figures(corners, {}, run_root, jobs, root)[0]


def figures(corners, liberties, run_root, jobs=None, root=Path(".")):
    """The closed D capacitance by corner and edge, and the chain stage tabled again with the
    closed line's edge, as a CellCorner by corner, for each corner whose open view liberties
    names. One pool runs both."""
    groups = _sessions(corners, root)
    axes = {name: stage_axes(liberty) for name, liberty in liberties.items()}
    tabled = [corner for corner in corners if corner.name in axes]
    found, tables = {}, {}
    with ProcessPoolExecutor(max_workers=max(1, jobs or os.cpu_count() or 1)) as pool:
        # the tables take the longest, so they start first
        stage_jobs = [pool.submit(retable, process, group, axes,
                                  Path(run_root) / CHAIN_STAGE / process, root)
                      for process, group in by_process(tabled).items()]
        submitted = [pool.submit(run_session, process, points, Path(run_root) / process)
                     for process, points in groups.items()]
        for job in submitted:
            found.update(job.result())
        for job in stage_jobs:
            tables.update(job.result())
    return found, tables
