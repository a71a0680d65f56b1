import json
import re
from collections import Counter
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

import numpy as np

from alstave import AlstaveError, logic
from alstave.liberty_cells import liberty_cells
from alstave.library import KIT_CELLS, KIT_PREFIX, KIT_REFERENCE, extract, get_library, read_subckt
from alstave.pending import PENDING

LIBRARY = get_library(KIT_REFERENCE)
CONFIG = Path("signoff/kit_reference.toml")

MAX_SIDE_INPUTS = 20  # the search visits every side vector

OUTPUT_LOAD_PF = 0.005  # on every output, in OpenSTA and in ngspice

POINT_LINE = re.compile(r"ALSTAVE point pin=(?P<pin>\S+) cell=(?P<cell>\S+) "
                        r"edge=(?P<edge>rise|fall) arrival=(?P<arrival>\S+)")
PORT_CELL = "port"


def short(cell):
    return cell.removeprefix(KIT_PREFIX)


# MAPPED NETLIST

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict  # pin to net


@dataclass(frozen=True)
class Design:
    inputs: dict  # port bit to net, in port order
    outputs: dict
    instances: dict  # name to Instance, each after the drivers of its inputs


def _port_bits(name, port, where):
    bits = port.get("bits")
    if not isinstance(bits, list) or not bits:
        raise AlstaveError(f"{where}: port {name} has no bits")
    if port.get("upto"):
        raise AlstaveError(f"{where}: port {name} is declared low to high")
    if len(bits) == 1 and "offset" not in port:
        return [(name, bits[0])]
    offset = int(port.get("offset", 0))
    return [(f"{name}[{offset + index}]", bit) for index, bit in enumerate(bits)]


def _net(bit, where):
    if isinstance(bit, int) or bit in ("0", "1"):
        return bit
    raise AlstaveError(f"{where}: undriven or unknown bit {bit!r}")


def _ordered(instances, drivers, primary, where):
    """Instances in an order where every input's driver comes first."""
    placed = set(primary) | {"0", "1"}
    waiting = dict(instances)
    ordered = {}
    for _ in range(len(instances) + 1):
        ready = [instance for instance in waiting.values()
                 if all(instance.pins[pin] in placed for pin in KIT_CELLS[instance.cell].inputs)]
        if not ready:
            break
        for instance in ready:
            ordered[instance.name] = instance
            del waiting[instance.name]
            placed.update(instance.pins[pin] for pin in KIT_CELLS[instance.cell].outputs)
    if waiting:
        stuck = sorted(waiting)[0]
        undriven = [pin for pin in KIT_CELLS[waiting[stuck].cell].inputs
                    if waiting[stuck].pins[pin] not in drivers | placed]
        reason = f"input {undriven[0]} is undriven" if undriven else "it sits in a loop"
        raise AlstaveError(f"{where}: instance {stuck} cannot be ordered, {reason}")
    return ordered


def read_design(mapped, library_cells, top):
    """The mapped netlist, checked to use only kit reference cells of the corner's Liberty."""
    mapped = Path(mapped)
    try:
        module = json.loads(mapped.read_text())["modules"][top]
        ports = module["ports"]
        cells = module["cells"]
        types = {name: cell["type"] for name, cell in cells.items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise AlstaveError(f"{mapped}: not a Yosys netlist with module {top}: {error!r}") from None

    if not cells:
        raise AlstaveError(f"{mapped}: the mapped netlist has no cells")
    foreign = sorted({cell for cell in types.values()
                      if cell not in library_cells or cell not in KIT_CELLS})
    if foreign:
        raise AlstaveError(f"{mapped}: cells outside the library: {', '.join(foreign)}")

    # PORTS
    inputs, outputs = {}, {}
    for name, port in ports.items():
        direction = port.get("direction")
        if direction not in ("input", "output"):
            raise AlstaveError(f"{mapped}: port {name} has direction {direction!r}")
        for bit_name, bit in _port_bits(name, port, mapped):
            (inputs if direction == "input" else outputs)[bit_name] = _net(bit, mapped)
    if not inputs or not outputs:
        raise AlstaveError(f"{mapped}: the design needs inputs and outputs")

    # INSTANCES
    instances = {}
    drivers = {}
    for name, entry in cells.items():
        cell = KIT_CELLS[entry["type"]]
        connections = entry.get("connections", {})
        if set(connections) != set(cell.pins):
            raise AlstaveError(f"{mapped}: instance {name} connects {sorted(connections)}, "
                               f"not the pins of {cell.name}")
        pins = {}
        for pin, bits in connections.items():
            if len(bits) != 1:
                raise AlstaveError(f"{mapped}: pin {name}/{pin} has {len(bits)} bits")
            pins[pin] = _net(bits[0], mapped)
        for pin in cell.outputs:
            if pins[pin] in drivers or pins[pin] in inputs.values() or pins[pin] in ("0", "1"):
                raise AlstaveError(f"{mapped}: net of {name}/{pin} has another driver")
            drivers[pins[pin]] = name
        instances[name] = Instance(name, cell.name, pins)

    primary = set(inputs.values())
    for name, net in outputs.items():
        if net not in drivers and net not in primary and net not in ("0", "1"):
            raise AlstaveError(f"{mapped}: output {name} is undriven")
    ordered = _ordered(instances, set(drivers), primary, mapped)
    return Design(inputs, outputs, ordered)


def cell_counts(design):
    return dict(sorted(Counter(instance.cell for instance in design.instances.values()).items()))


# OPENSTA PATHS

@dataclass(frozen=True)
class Point:
    pin: str
    cell: str
    edge: str
    arrival: float


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    pin: str
    output: str
    pin_edge: str
    output_edge: str

    @property
    def sense(self):
        return "positive_unate" if self.pin_edge == self.output_edge else "negative_unate"


@dataclass(frozen=True)
class TimedPath:
    edge: str  # of the start input
    points: tuple

    @property
    def start(self):
        return self.points[0].pin

    @property
    def end(self):
        return self.points[-1].pin

    @property
    def delay_ns(self):
        return self.points[-1].arrival

    @property
    def stages(self):
        return [Stage(enter.pin.rsplit("/", 1)[0], enter.cell, enter.pin.rsplit("/", 1)[1],
                      leave.pin.rsplit("/", 1)[1], enter.edge, leave.edge)
                for enter, leave in zip(self.points[1:-1:2], self.points[2:-1:2])]

    def route(self):
        through = " ".join(stage.instance for stage in self.stages)
        return f"from {self.start} to {self.end} through {through}"

    def describe(self):
        return f"{self.edge} path {self.route()}"


def check_path(path, where):
    points = path.points
    if points[0].edge != path.edge:
        raise AlstaveError(f"{where}: {path.edge} path starts with a {points[0].edge}")
    if points[0].cell != PORT_CELL or points[-1].cell != PORT_CELL:
        raise AlstaveError(f"{where}: {path.edge} path does not run from a port to a port")
    if len(points) < 4 or len(points) % 2:
        raise AlstaveError(f"{where}: {path.edge} path has {len(points)} points")
    for enter, leave in zip(points[1:-1:2], points[2:-1:2]):
        enter_instance, _, enter_pin = enter.pin.rpartition("/")
        leave_instance, _, leave_pin = leave.pin.rpartition("/")
        if (not enter_instance or enter_instance != leave_instance or enter.cell != leave.cell
                or enter.cell == PORT_CELL or not enter_pin or not leave_pin):
            raise AlstaveError(f"{where}: {path.edge} path points {enter.pin} and {leave.pin} "
                               f"are not the input and output of one instance")
    if not path.delay_ns > 0:
        raise AlstaveError(f"{where}: {path.edge} path ends at {path.delay_ns}")


# SENSITISATION
# Levels are packed 64 side vectors to a word. A net's level under a switching
# start input is held on two rails, whether it can be 0 and whether it can be 1,
# so a net that can glitch shows both.

def _pack(bits):
    bits = np.asarray(bits, dtype=bool)
    padded = np.zeros(-(-len(bits) // 64) * 64, dtype=bool)
    padded[:len(bits)] = bits
    return np.packbits(padded, bitorder="little").view("<u8")


def _unpack(words, count):
    return np.unpackbits(words.view(np.uint8), bitorder="little")[:count].astype(bool)


def _rails(tree, levels, ones):
    kind = tree[0]
    if kind == "pin":
        return levels[tree[1]]
    if kind == "const":
        return (~ones & ones, ones) if tree[1] else (ones, ~ones & ones)
    if kind == "not":
        low, high = _rails(tree[1], levels, ones)
        return high, low
    (left_low, left_high), (right_low, right_high) = (_rails(tree[1], levels, ones),
                                                      _rails(tree[2], levels, ones))
    if kind == "and":
        return left_low | right_low, left_high & right_high
    if kind == "or":
        return left_low & right_low, left_high | right_high
    return ((left_low & right_low) | (left_high & right_high),
            (left_low & right_high) | (left_high & right_low))


def _level(tree, levels, ones):
    """Packed value of a function whose inputs are all settled."""
    return _rails(tree, {pin: (~level, level) for pin, level in levels.items()}, ones)[1]


def simulate(design, inputs, ones):
    """Two-rail levels of every net from those of the inputs."""
    zeros = ~ones & ones
    rails = dict(inputs) | {"0": (ones, zeros), "1": (zeros, ones)}
    for instance in design.instances.values():
        cell = KIT_CELLS[instance.cell]
        pins = {pin: rails[instance.pins[pin]] for pin in cell.inputs}
        for pin, function in cell.outputs.items():
            rails[instance.pins[pin]] = _rails(logic.parse(function), pins, ones)
    return rails


def side_inputs(design, path):
    if path.start not in design.inputs:
        raise AlstaveError(f"path start {path.start} is not an input of the design")
    sides = [name for name in design.inputs if name != path.start]
    if len(sides) > MAX_SIDE_INPUTS:
        raise AlstaveError(f"{len(sides)} side inputs are too many to search")
    return sides


def path_stages(design, path):
    """The path's stages, checked against the connections of the mapped netlist."""
    net = design.inputs.get(path.start)
    if net is None:
        raise AlstaveError(f"path start {path.start} is not an input of the design")
    stages = path.stages
    for stage in stages:
        instance = design.instances.get(stage.instance)
        if instance is None or instance.cell != stage.cell:
            raise AlstaveError(f"path instance {stage.instance} ({stage.cell}) is not in the "
                               f"mapped netlist")
        cell = KIT_CELLS[instance.cell]
        if stage.pin not in cell.inputs or stage.output not in cell.outputs:
            raise AlstaveError(f"path runs {stage.instance} from {stage.pin} to {stage.output}, "
                               f"which {cell.name} lacks")
        if instance.pins[stage.pin] != net:
            raise AlstaveError(f"path enters {stage.instance}/{stage.pin} from another net")
        net = instance.pins[stage.output]
    if design.outputs.get(path.end) != net:
        raise AlstaveError(f"path ends at {path.end}, which {stages[-1].instance} does not drive")
    return stages


def check_vectors(design, path, vectors):
    """Every reason to refuse each of the side vectors for the path, as (reason, packed mask)
    in path order. Bit k of a vector is the level of the k-th side input."""
    stages = path_stages(design, path)
    sides = side_inputs(design, path)
    vectors = np.asarray(vectors, dtype=np.int64).reshape(-1)
    if len(vectors) == 0 or vectors.min() < 0 or vectors.max() >= 2 ** len(sides):
        raise AlstaveError(f"side vectors must lie in 0 to {2 ** len(sides) - 1}")

    ones = _pack(np.ones(len(vectors), dtype=bool))
    zeros = ~ones & ones
    levels = {design.inputs[name]: _pack((vectors >> index) & 1)
              for index, name in enumerate(sides)}
    settled = {net: (~level & ones, level) for net, level in levels.items()}
    start = design.inputs[path.start]
    rising = path.edge == "rise"
    before = simulate(design, settled | {start: (ones, zeros) if rising else (zeros, ones)}, ones)
    after = simulate(design, settled | {start: (zeros, ones) if rising else (ones, zeros)}, ones)
    switching = simulate(design, settled | {start: (ones, ones)}, ones)

    found = []
    for stage in stages:
        instance = design.instances[stage.instance]
        cell = KIT_CELLS[instance.cell]
        where = f"{stage.instance} ({short(cell.name)})"
        others = [pin for pin in cell.inputs if pin != stage.pin]

        # SIDE INPUTS STATIC
        for pin in others:
            low, high = switching[instance.pins[pin]]
            found.append((f"side input {pin} of {where} is not static while "
                          f"{path.start} switches", low & high))

        # ARC THROUGH THE GATE
        held = {pin: before[instance.pins[pin]][1] for pin in others}
        tree = logic.parse(cell.outputs[stage.output])
        low = _level(tree, held | {stage.pin: zeros}, ones)
        high = _level(tree, held | {stage.pin: ones}, ones)
        if others:
            found.append((f"side input {' and '.join(others)} of {where} holds a controlling "
                          f"value", ~(low ^ high) & ones))
        positive = stage.sense == "positive_unate"
        found.append((f"{where} passes {stage.pin} to {stage.output} "
                      f"{'inverted' if positive else 'unchanged'}, against the {stage.sense} "
                      f"arc that OpenSTA timed", (low & ~high) if positive else (high & ~low)))
        arcs = [arc for arc in cell.arcs
                if (arc.related, arc.pin, arc.sense) == (stage.pin, stage.output, stage.sense)]
        allowed = zeros
        for arc in arcs:
            allowed = allowed | (_level(logic.parse(arc.when), held, ones) if arc.when else ones)
        found.append((f"side levels of {where} meet the when of no {stage.sense} arc from "
                      f"{stage.pin} to {stage.output}", ~allowed & ones))

    # EDGES AS TIMED
    for point in path.points:
        net = point_net(design, point)
        rise = point.edge == "rise"
        wrong_before = before[net][1] if rise else before[net][0]
        wrong_after = after[net][0] if rise else after[net][1]
        found.append((f"{point.pin} does not {point.edge}", (wrong_before | wrong_after) & ones))
    return found


def point_net(design, point):
    if point.cell == PORT_CELL:
        return design.inputs.get(point.pin, design.outputs.get(point.pin))
    instance, _, pin = point.pin.rpartition("/")
    return design.instances[instance].pins[pin]


def check_vector(design, path, vector):
    """Refuse a side vector that does not carry the path's edges through its pins."""
    for reason, mask in check_vectors(design, path, [vector]):
        if _unpack(mask, 1)[0]:
            raise AlstaveError(f"{path.describe()}: side vector "
                               f"{vector_text(design, path, vector)} refused: {reason}")


def search(design, path):
    """The lowest-numbered side vector that sensitises the path."""
    count = 2 ** len(side_inputs(design, path))
    left = np.ones(count, dtype=bool)
    for reason, mask in check_vectors(design, path, np.arange(count)):
        left &= ~_unpack(mask, count)
        if not left.any():
            raise AlstaveError(f"no side vector sensitises the {path.describe()} "
                               f"({path.delay_ns:.4f} ns in OpenSTA), so it is not timed; the "
                               f"last vectors were refused because {reason}")
    vector = int(np.argmax(left))
    check_vector(design, path, vector)
    return vector


def side_levels(design, path, vector):
    return {name: (vector >> index) & 1 for index, name in enumerate(side_inputs(design, path))}


def vector_text(design, path, vector):
    """Input levels, last input first, with x at the start input."""
    levels = side_levels(design, path, vector)
    return "".join("x" if name == path.start else str(levels[name])
                   for name in reversed(list(design.inputs)))


# NGSPICE NETLIST

def _node(name):
    return re.sub(r"\W", "_", name).strip("_")


def spice_nodes(design, prefix):
    """ngspice node of every net."""
    nodes = {"0": "0", "1": "vpwr"}
    for name, net in list(design.inputs.items()) + list(design.outputs.items()):
        nodes.setdefault(net, f"{prefix}{_node(name)}")
    for instance in design.instances.values():
        for net in instance.pins.values():
            nodes.setdefault(net, f"{prefix}n{net}")
    return nodes


def spice_instances(design, prefix, nodes, root=Path(".")):
    supplies = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
    lines = []
    for instance in design.instances.values():
        cell = KIT_CELLS[instance.cell]
        ports = read_subckt(cell, root)
        connected = {pin: nodes[net] for pin, net in instance.pins.items()} | supplies
        unknown = [port for port in ports if port not in connected]
        if unknown:
            raise AlstaveError(f"{cell.netlist(root)}: port {unknown[0]} of {cell.name} is not "
                               f"a pin or supply")
        lines.append({"name": f"{prefix}{_node(instance.name)}", "cell": cell.name,
                      "nodes": [connected[port] for port in ports]})
    return lines


def ensure_netlists(designs, run_dir):
    """Extract the netlists of the used kit cells that build/extracted lacks."""
    used = {instance.cell for design in designs for instance in design.instances.values()}
    missing = [KIT_CELLS[name] for name in sorted(used) if not KIT_CELLS[name].netlist().is_file()]
    if missing:
        extract(missing, CONFIG, run_dir)
    for name in sorted(used):
        read_subckt(KIT_CELLS[name])


# LEFT-OUT CORNERS
# A kit corner whose tables miss the kit median has no Liberty and so no model
# to time. Its path is reported as not timed only under its own pending row with
# the measured median; a wildcard or a stale row fails.

MEDIAN = re.compile(r"\bmedian\b[^;()]*?\d+(?:\.\d+)?\s*(?:percent|%)")


def left_out_key(corner):
    return f"{LIBRARY.config}:liberty:{corner}/present"


def _covers(row, key):
    name, check, item = key.split(":", 2)
    if row.check != check or not fnmatchcase(name, row.name):
        return False
    return not row.item or fnmatchcase(item, row.item)


def corner_status(names, lib_dir, rows):
    """Split the corners into those with a Liberty to time and those left out, each left-out
    one with its pending reason, and list what fails."""
    written, not_timed, failures = [], {}, []
    for name in names:
        liberty = LIBRARY.liberty(lib_dir, name)
        key = left_out_key(name)
        exact = [row for row in rows if row.key == key]
        wide = [row.key for row in rows if row.key != key and _covers(row, key)]
        if liberty.exists():
            written.append(name)
            for stale in [row.key for row in exact] + wide:
                failures.append(f"{name}: {stale} in {PENDING} stands beside the written "
                                f"Liberty {liberty}")
        elif not exact:
            through = f"; {', '.join(wide)} can't stand in for it" if wide else ""
            failures.append(f"{name}: Liberty missing: {liberty}, and {PENDING} has no row "
                            f"{key}{through}")
        elif not MEDIAN.search(exact[0].reason):
            failures.append(f"{name}: Liberty missing: {liberty}, and the reason of {key} in "
                            f"{PENDING} gives no measured median with its unit")
        else:
            not_timed[name] = exact[0].reason
            failures += [f"{name}: {row} in {PENDING} also covers the left-out corner"
                         for row in wide]
    if not written:
        failures.append("no corner has a Liberty, so no path is timed")
    return written, not_timed, failures


def written_libraries(chosen, written, lib_dir, failures):
    """Corner, Liberty path and cells of every chosen corner whose Liberty is written; a file
    that can't be read is added to failures."""
    libraries = {}
    for corner in chosen:
        if corner.name not in written:
            continue
        liberty = LIBRARY.liberty(lib_dir, corner.name)
        try:
            cells = liberty_cells(liberty, f"{LIBRARY.name}__{corner.name}")
        except AlstaveError as error:
            failures.append(f"{corner.name}: {error}")
            continue
        libraries[corner.name] = (corner, liberty, cells)
    return libraries
