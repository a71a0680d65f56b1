import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

import numpy

from alstave import AlstaveError, kitlib, logic, spice, waveform
from alstave.characterise import grid
from alstave.corners import LIMITS, load_corners, select
from alstave.kit import kit_liberty, model_lines
from alstave.library import LIBRARY, built_cells, get_cell, read_subckt

RUNS = Path("build/runs/capacitance")
EDGES = ("rise", "fall")

# same definition by another deck and integrator, within 0.2 % at every corner; doubled is +100 %
TOLERANCE_PCT = 0.5

START_NS = 0.1
SETTLE_NS = 1.0  # from the end of the edge to the end of the window
SETTLED_SHARE = 0.01  # output within 1 % of the supply of its rail at the end of the window
STEP_NS = 0.0005  # largest time step, or a fiftieth of the fastest measured slew
CLOSE_SLEW_NS = 0.01
CLOSED_NS = 0.6  # a latch enable is held closed this long before its measured fall

COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)
LIBRARY_GROUP = re.compile(r"\blibrary\s*\(\s*\"?([^\"\s)]+)\"?\s*\)\s*\{")
CELL_GROUP = re.compile(r"\bcell\s*\(\s*\"?([^\"\s)]+)\"?\s*\)\s*\{")
PIN_GROUP = re.compile(r"\bpin\s*\(\s*\"?([^\"\s)]+)\"?\s*\)\s*\{")
ATTRIBUTE = re.compile(r"^\s*(\w+)\s*:\s*(.*?)\s*;\s*$", re.M)


# LIBERTY

@dataclass(frozen=True)
class LibertyCell:
    inputs: dict  # pin: {"rise": pF, "fall": pF}
    max_capacitance: dict  # output pin: pF


def liberty_path(lib_dir, corner):
    return Path(lib_dir) / f"{LIBRARY}__{corner}.lib"


def _groups(text, pattern, where):
    """(name, body) of every group that pattern opens in text, nested ones included."""
    found = []
    for match in pattern.finditer(text):
        end = kitlib.block_end(text, match.end(), where)
        found.append((match.group(1), text[match.end():end - 1]))
    return found


def _top_level(body):
    """A group's body without the groups nested in it."""
    kept, depth = [], 0
    for character in body:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif depth == 0:
            kept.append(character)
    return "".join(kept)


def _attribute(body, name, where):
    values = [value for key, value in ATTRIBUTE.findall(_top_level(body)) if key == name]
    if len(values) != 1:
        raise AlstaveError(f"{where}: {len(values)} {name} attributes, expected one")
    return values[0].strip('"')


def _capacitance(body, name, where):
    text = _attribute(body, name, where)
    try:
        value = float(text)
    except ValueError:
        raise AlstaveError(f"{where}: {name} is not a number: {text!r}") from None
    if not 0 < value < math.inf:
        raise AlstaveError(f"{where}: {name} is {text}")
    return value


def read_liberty(path, corner):
    """Input pin capacitances and output max_capacitance of every cell, by cell name."""
    path = Path(path)
    if not path.is_file():
        raise AlstaveError(f"Liberty missing: {path}")
    text = COMMENT.sub("", path.read_text(errors="replace"))
    match = LIBRARY_GROUP.search(text)
    if match is None:
        raise AlstaveError(f"{path}: no library group")
    if match.group(1) != f"{LIBRARY}__{corner}":
        raise AlstaveError(f"{path}: library is {match.group(1)}, expected {LIBRARY}__{corner}")
    kitlib.block_end(text, match.end(), path)

    cells = {}
    for name, body in _groups(text, CELL_GROUP, path):
        inputs, loads = {}, {}
        if name in cells:
            raise AlstaveError(f"{path}: cell {name} twice")
        for pin, pin_body in _groups(body, PIN_GROUP, f"{path}: {name}"):
            where = f"{path}: {name} pin {pin}"
            if pin in inputs or pin in loads:
                raise AlstaveError(f"{where}: twice")
            direction = _attribute(pin_body, "direction", where)
            if direction == "input":
                inputs[pin] = {edge: _capacitance(pin_body, f"{edge}_capacitance", where)
                               for edge in EDGES}
            elif direction == "output":
                loads[pin] = _capacitance(pin_body, "max_capacitance", where)
            else:
                raise AlstaveError(f"{where}: direction {direction}")
        cells[name] = LibertyCell(inputs, loads)
    if not cells:
        raise AlstaveError(f"{path}: no cells")
    return cells


def chosen_pins(liberty, registry):
    """(cell, pin) of every input to measure, and a failure for each cell or pin that the
    Liberty and the registry do not share."""
    pins, failures = [], []
    names = {cell.name for cell in registry}
    for cell in registry:
        if cell.name not in liberty:
            failures.append(f"{cell.name}: not in the Liberty")
            continue
        found = liberty[cell.name].inputs
        failures += [f"{cell.name} {pin}: not in the Liberty" for pin in cell.inputs
                     if pin not in found]
        failures += [f"{cell.name} {pin}: an input in the Liberty but not in the registry"
                     for pin in found if pin not in cell.inputs]
        pins += [(cell.name, pin) for pin in cell.inputs if pin in found]
    failures += [f"{name}: in the Liberty but not a built cell of the registry"
                 for name in liberty if name not in names]
    return pins, failures


# DEFINITIONS

@dataclass(frozen=True)
class Instance:
    """One copy of the cell in a deck, with the measured pin making one edge."""
    tag: str
    edge: str
    slew: float  # ns, 20-80 %
    levels: tuple  # (pin, level) of every other input
    load: float  # pF on each output
    final: tuple  # (output, level) that each output must settle at
    closed_first: bool = False  # a latch enable rises and is held before its measured fall

    @property
    def start(self):
        return START_NS + (CLOSED_NS if self.closed_first else 0.0)


@dataclass(frozen=True)
class Plan:
    cell: str
    pin: str
    to_middle: bool  # charge to the pin's own 50 % point over half the swing
    instances: tuple
    subckt: str = ""

    @property
    def name(self):
        return f"{self.cell} {self.pin}"


def grid_point(cell, process, max_load):
    """The engine's capacitance point: the third slew and the second load of the cell's grid."""
    slews, loads = kitlib.cell_index(kit_liberty(process), cell.kit_twin)
    slews = grid.slew_axis(slews)
    loads = grid.load_axis(loads, max_load)
    if len(loads) < 2:
        raise AlstaveError(f"{cell.name}: load axis {loads} has no second point")
    return slews[min(2, len(slews) - 1)], loads[1]


def _output_level(cell, output, levels):
    function = cell.outputs[output]
    if cell.latch and function in cell.latch[:2]:
        data = dict(levels)[cell.latch[2]]
        return data if function == cell.latch[0] else 1 - data
    return int(logic.evaluate(function, dict(levels)))


def _side_levels(cell, pin):
    """Levels of the other inputs while pin moves: the state its first arc names, or all low
    for a pin without an arc, which must then leave the output still."""
    arc = next((arc for arc in cell.arcs if arc.related == pin), None)
    if arc is None:
        levels = tuple((other, 0) for other in cell.inputs if other != pin)
        for output in cell.outputs:
            if len({_output_level(cell, output, levels + ((pin, level),))
                    for level in (0, 1)}) != 1:
                raise AlstaveError(f"{cell.name}: {pin} has no arc but moves {output}")
        return levels
    if arc.side:
        return tuple(arc.side)
    states = logic.sensitising_states(cell.outputs[arc.pin], cell.inputs, pin, arc.sense,
                                      arc.when)
    if len(states) != 1:
        raise AlstaveError(f"{cell.name} {pin}: {len(states)} side states sensitise its arc, "
                           f"and the Liberty does not say which the build took")
    return tuple(states[0])


def _final(cell, levels):
    return tuple((output, _output_level(cell, output, levels)) for output in cell.outputs)


def pin_plan(cell, pin, slew, load, tap_slews):
    """Instances of one pin, by the engine's definition of its capacitance."""
    if cell.latch and pin == cell.latch[3].lstrip("!"):
        # the enable moves with the data input at the stored level, so the output holds still
        data = cell.latch[2]
        instances = tuple(
            Instance(f"{edge}_s{stored}", edge, slew, ((data, stored),), 0.0,
                     _final(cell, ((data, stored),)), closed_first=edge == "fall")
            for edge in EDGES for stored in (0, 1))
        return Plan(cell.name, pin, False, instances, cell.name)
    levels = _side_levels(cell, pin)
    shielded = pin in cell.shielded
    instances = []
    for edge in EDGES:
        final = levels + ((pin, 1 if edge == "rise" else 0),)
        instances.append(Instance(edge, edge, tap_slews[edge] if shielded else slew, levels,
                                  load, _final(cell, final)))
    return Plan(cell.name, pin, shielded, tuple(instances), cell.name)


def _plan(liberty, cell_name, pin, corner, tap_slews):
    cell = get_cell(cell_name)
    loads = liberty[cell_name].max_capacitance
    if set(loads) != set(cell.outputs):
        raise AlstaveError(f"{cell_name}: Liberty outputs {sorted(loads)}, registry "
                           f"{sorted(cell.outputs)}")
    if len(set(loads.values())) != 1:
        raise AlstaveError(f"{cell_name}: outputs differ in max_capacitance: {loads}")
    slew, load = grid_point(cell, corner.process, next(iter(loads.values())))
    return pin_plan(cell, pin, slew, load, tap_slews)


def plans(liberty, pins, corner, root=Path(".")):
    """Plans of the pins, and a failure for each pin that has none."""
    tap_slews = waveform.tap_slews(Path(root) / waveform.CHAIN_EDGE)
    if corner.name not in tap_slews:
        raise AlstaveError(f"{waveform.CHAIN_EDGE}: no tap slews at {corner.name}")
    found, failures = [], []
    for cell_name, pin in pins:
        try:
            found.append(_plan(liberty, cell_name, pin, corner, tap_slews[corner.name]))
        except AlstaveError as error:
            failures.append(f"{cell_name} {pin}: {error}")
    return found, failures


# DECK

def _edge_points(shape, start, slew, begin, end):
    return shape.edge(start + shape.middle * slew, slew, begin, end)


def drive_points(instance, shape, vdd):
    """(time ns, level V) of the measured pin's source."""
    begin, end = (0.0, vdd) if instance.edge == "rise" else (vdd, 0.0)
    if not instance.closed_first:
        return [(0.0, begin)] + _edge_points(shape, instance.start, instance.slew, begin, end)
    if instance.edge != "fall":
        raise AlstaveError(f"{instance.tag}: only a falling enable is closed first")
    return ([(0.0, 0.0)] + _edge_points(shape, START_NS, CLOSE_SLEW_NS, 0.0, vdd)
            + _edge_points(shape, instance.start, instance.slew, vdd, 0.0))


def window(instance, shape):
    """Start and end in ns of the charge window of an instance."""
    return instance.start, instance.start + shape.span * instance.slew + SETTLE_NS


def columns(plan, cell):
    names = []
    for instance in plan.instances:
        names += [f"i(vsense_{instance.tag})", f"v({plan.pin.lower()}_{instance.tag})"]
        names += [f"v({output.lower()}_{instance.tag})" for output in cell.outputs]
    return names


def render_deck(plan, corner, shape, root=Path(".")):
    cell = get_cell(plan.cell)
    ports = read_subckt(cell, root)
    vdd = corner.vdd
    instances = []
    for instance in plan.instances:
        tag = instance.tag
        levels = dict(instance.levels)
        nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
        nodes |= {pin: f"{pin.lower()}_{tag}" for pin in cell.pins}
        missing = [pin for pin in cell.inputs if pin != plan.pin and pin not in levels]
        if missing:
            raise AlstaveError(f"{plan.name} {tag}: no level for {', '.join(missing)}")
        instances.append({
            "tag": tag,
            "node": nodes[plan.pin],
            "points": [(time * 1e-9, level) for time, level in drive_points(instance, shape, vdd)],
            "sides": [(nodes[pin], level * vdd) for pin, level in instance.levels],
            "ports": [nodes[port] for port in ports],
            "outputs": [nodes[pin] for pin in cell.outputs],
            "load": instance.load * 1e-12,
        })
    step = min([STEP_NS] + [instance.slew / 50 for instance in plan.instances])
    stop = max(window(instance, shape)[1] for instance in plan.instances) + 10 * step
    return spice.render("capacitance.sp.j2", cell=cell.name, pin=plan.pin,
                        subckt=plan.subckt or cell.name, models=model_lines(corner.process),
                        netlist=cell.netlist(root).resolve(), temp=corner.temp, vdd=vdd,
                        instances=instances, step=step * 1e-9, stop=stop * 1e-9,
                        columns=columns(plan, cell))


# WAVEFORMS

def read_waves(path, names):
    """Columns of a wrdata file by name; the header must be time and exactly names."""
    path = Path(path)
    if not path.is_file():
        raise AlstaveError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise AlstaveError(f"{path}: no samples")
    header = lines[0].split()
    if header != ["time"] + list(names):
        raise AlstaveError(f"{path}: columns {header}, expected time and {list(names)}")
    try:
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise AlstaveError(f"{path}: {error}") from None
    if data.shape[1] != len(header) or not numpy.isfinite(data).all():
        raise AlstaveError(f"{path}: samples do not fit the header or are not finite")
    if (numpy.diff(data[:, 0]) < 0).any():
        raise AlstaveError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(header)}


def integral(time, values, start, stop):
    """Trapezoid integral over [start, stop], the ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise AlstaveError(f"window {start:.4g} to {stop:.4g} s outside the run")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.concatenate(([numpy.interp(start, time, values)], values[inside],
                                 [numpy.interp(stop, time, values)]))
    return float(numpy.trapezoid(samples, points))


def crossing(time, values, level, rising, after):
    """First time after a moment that values pass level in the direction given."""
    late = time >= after
    beyond = late & ((values >= level) if rising else (values <= level))
    if not beyond.any():
        raise AlstaveError(f"waveform never reaches {level:.4g} after {after:.4g} s")
    index = int(numpy.argmax(beyond))
    if index == 0 or not late[index - 1]:
        return float(time[index])
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


# MEASUREMENT

@dataclass(frozen=True)
class Figure:
    value: float  # pF, by the pin's definition
    whole: float = math.nan  # pF, charge until settled over the swing, where that differs


def instance_figures(instance, waves, plan, cell, corner, shape):
    """Charge until settled over the swing and, for a pin counted to its middle, the charge to
    its 50 % point over half the swing, in pF."""
    vdd = corner.vdd
    tag = instance.tag
    time = waves["time"]
    current = waves[f"i(vsense_{tag})"]
    start, end = (moment * 1e-9 for moment in window(instance, shape))
    where = f"{plan.name} {tag}"
    for output, final in instance.final:
        level = float(numpy.interp(end, time, waves[f"v({output.lower()}_{tag})"]))
        if abs(level - final * vdd) > SETTLED_SHARE * vdd:
            raise AlstaveError(f"{where}: {output} at {level:.4g} V at the end of the window, "
                               f"not settled at {final * vdd:g} V")
    sign = 1 if instance.edge == "rise" else -1
    settled = sign * integral(time, current, start, end)
    if settled <= 0:
        raise AlstaveError(f"{where}: input charge has the wrong sign ({sign * settled:.4g} C)")
    figures = {"whole": settled / vdd * 1e12}
    if plan.to_middle:
        middle = crossing(time, waves[f"v({plan.pin.lower()}_{tag})"], vdd / 2,
                          instance.edge == "rise", start)
        charge = sign * integral(time, current, start, middle)
        if charge <= 0:
            raise AlstaveError(f"{where}: charge to the 50 % point has the wrong sign")
        figures["middle"] = charge / (vdd / 2) * 1e12
    return figures


def run_plan(plan, corner, run_dir, root=Path(".")):
    """Figures of one pin by edge from its own ngspice run."""
    cell = get_cell(plan.cell)
    shape = waveform.load(Path(root) / waveform.CHAIN_EDGE)
    log = spice.run(render_deck(plan, corner, shape, root), run_dir)
    errors = spice.error_lines(log.splitlines())
    if errors:
        raise spice.SpiceError(run_dir, f"ngspice error: {errors[0]}")
    temperatures = [float(value) for value in spice.TEMPERATURE.findall(log)]
    if not temperatures or any(abs(value - corner.temp) > 1e-6 for value in temperatures):
        raise spice.SpiceError(run_dir, f"analysis temperature {temperatures}, expected "
                                        f"{corner.temp:g} C")
    try:
        waves = read_waves(Path(run_dir) / "waves.txt", columns(plan, cell))
        by_edge = {edge: [instance_figures(instance, waves, plan, cell, corner, shape)
                          for instance in plan.instances if instance.edge == edge]
                   for edge in EDGES}
    except AlstaveError as error:
        raise spice.SpiceError(run_dir, str(error)) from None
    figures = {}
    for edge, found in by_edge.items():
        if not found:
            raise spice.SpiceError(run_dir, f"{plan.name}: no {edge} edge")
        whole = sum(figure["whole"] for figure in found) / len(found)
        if plan.to_middle:
            middle = sum(figure["middle"] for figure in found) / len(found)
            figures[edge] = Figure(middle, whole)
        else:
            figures[edge] = Figure(whole)
    return figures


def run_dir_of(corner, plan, runs=RUNS):
    return Path(runs) / corner.name / plan.cell / plan.pin


def measure(work, runs=RUNS, jobs=None, root=Path(".")):
    """Figures by (corner, cell, pin, edge), failures and run times of every (corner, plan)
    pair. Each plan is one single-threaded ngspice run, and the runs of every corner share
    the workers."""
    figures, failures, times = {}, [], []

    def timed(corner, plan):
        begin = monotonic()
        found = run_plan(plan, corner, run_dir_of(corner, plan, runs), root)
        return found, monotonic() - begin

    with ThreadPoolExecutor(max_workers=max(1, jobs or os.cpu_count() or 1)) as pool:
        submitted = [(corner, plan, pool.submit(timed, corner, plan)) for corner, plan in work]
        for corner, plan, job in submitted:
            try:
                found, seconds = job.result()
            except AlstaveError as error:
                failures.append(f"{corner.name} {plan.name}: {error}")
                continue
            times.append(f"{corner.name} {plan.name} {seconds:.1f} s")
            for edge, figure in found.items():
                figures[corner.name, plan.cell, plan.pin, edge] = figure
    return figures, failures, times


# COMPARISON

@dataclass(frozen=True)
class Row:
    corner: str
    cell: str
    pin: str
    edge: str
    liberty: float  # pF
    ammeter: float  # pF
    to_middle: bool = False

    @property
    def error_pct(self):
        return (self.liberty - self.ammeter) / self.ammeter * 100

    @property
    def passed(self):
        return abs(self.error_pct) <= TOLERANCE_PCT


def compare(corner, liberty, chosen, figures):
    """Rows of every planned pin and edge that was measured at a corner, and a failure for
    each one that was not."""
    rows, failures = [], []
    for plan in chosen:
        for edge in EDGES:
            figure = figures.get((corner, plan.cell, plan.pin, edge))
            if figure is None:
                failures.append(f"{corner} {plan.name} {edge}: no ammeter figure")
                continue
            rows.append(Row(corner, plan.cell, plan.pin, edge,
                            liberty[plan.cell].inputs[plan.pin][edge], figure.value,
                            plan.to_middle))
    return rows, failures


def judge(rows):
    return [f"{row.corner} {row.cell} {row.pin} {row.edge}: Liberty {row.liberty * 1000:.4g} fF "
            f"against ammeter {row.ammeter * 1000:.4g} fF, {row.error_pct:+.1f} %"
            for row in rows if not row.passed]


def worst(rows):
    """The row with the largest error in either direction."""
    if not rows:
        raise AlstaveError("no pin compared")
    return max(rows, key=lambda row: abs(row.error_pct))


def report(rows):
    lines = [f"{'corner':<14} {'cell':<24} {'pin':<7} {'edge':<5} {'charge to':<9} "
             f"{'Liberty fF':>10} {'ammeter fF':>10} {'error %':>8}"]
    for row in rows:
        lines.append(f"{row.corner:<14} {row.cell:<24} {row.pin:<7} {row.edge:<5} "
                     f"{'50 %' if row.to_middle else 'settled':<9} {row.liberty * 1000:10.4f} "
                     f"{row.ammeter * 1000:10.4f} {row.error_pct:+8.2f}"
                     f"{'' if row.passed else '  FAIL'}")
    return "\n".join(lines)


def whole_charges(work, figures):
    """Lines with the charge until settled of each pin counted to its middle, not compared."""
    lines = []
    for corner, plan in work:
        if not plan.to_middle:
            continue
        for edge in EDGES:
            figure = figures.get((corner.name, plan.cell, plan.pin, edge))
            if figure is not None:
                lines.append(f"{corner.name} {plan.name} {edge}: whole charge until settled "
                             f"over the swing {figure.whole * 1000:.4f} fF, not compared")
    return lines


def corner_of(name, limits=LIMITS):
    return select(load_corners(limits), [name])[0]


def corner_plans(corner, lib_dir, root=Path(".")):
    """Liberty and plans of one corner, and a failure for each cell or pin left unplanned."""
    liberty = read_liberty(liberty_path(lib_dir, corner.name), corner.name)
    pins, failures = chosen_pins(liberty, built_cells(LIBRARY))
    chosen, unplanned = plans(liberty, pins, corner, root)
    return liberty, chosen, [f"{corner.name} {failure}" for failure in failures + unplanned]


def main(lib_dir="lib", jobs=None, runs=RUNS, corners=None):
    try:
        every = load_corners(LIMITS)
        chosen_corners = select(every, corners)
    except AlstaveError as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 1

    # LIBERTY AND PLANS BY CORNER
    # a corner whose Liberty can't be read fails here, and the other corners are still run
    failures, planned, work = [], {}, []
    for corner in chosen_corners:
        try:
            liberty, chosen, unplanned = corner_plans(corner, lib_dir)
        except AlstaveError as error:
            failures.append(f"{corner.name}: {error}")
            continue
        failures += unplanned
        planned[corner.name] = (liberty, chosen)
        work += [(corner, plan) for plan in chosen]

    # NGSPICE
    figures, failed, times = measure(work, runs, jobs)
    failures += failed

    # COMPARISON
    rows = []
    for name, (liberty, chosen) in planned.items():
        found, missing = compare(name, liberty, chosen, figures)
        if not found:
            missing.append(f"{name}: no pin compared")
        rows += found
        failures += missing
    if rows:
        print(report(rows))
        row = worst(rows)
        print(f"worst: {row.corner} {row.cell} {row.pin} {row.edge} {row.error_pct:+.2f} % "
              f"(tolerance {TOLERANCE_PCT:g} %)")
    skipped = [corner.name for corner in every if corner not in chosen_corners]
    if skipped:
        print(f"not run, left out by --corner: {', '.join(skipped)}")
    for line in whole_charges(work, figures):
        print(line)
    if times:
        print("times: " + ", ".join(times))
    failures += judge(rows)
    if not rows:
        failures.append("no pin compared at any corner")
    for failure in failures:
        print(f"capacitance: {failure}", file=sys.stderr)
    return 1 if failures else 0
