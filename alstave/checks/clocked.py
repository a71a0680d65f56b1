import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from alstave import AlstaveError, kit, spice
from alstave.characterise.latch import BAND, DEGRADE_PCT, degraded, in_band
from alstave.checks.gatelevel import (LIBRARY, OUTPUT_LOAD_PF, POINT_LINE, PORT_CELL, Design, Point,
                                      TimedPath, cell_counts, check_path, corner_status,
                                      ensure_netlists, point_net, read_design, search, short,
                                      side_levels, spice_instances, spice_nodes, written_libraries)
from alstave.checks.mapping import run_yosys
from alstave.checks.timing import (EDGES, INPUT_SLEW_NS, LIMIT_PCT, STEPS_PER_STAGE, collect,
                                   run_script, timed_call, worst)
from alstave.checks.timing import Row as PathRow
from alstave.corners import load_corners, select
from alstave.library import KIT_CELLS, KIT_PREFIX
from alstave.pending import PENDING, read_pending
from alstave.waveform import RAMP

SCRIPT = Path("yosys/therm_readout.tcl")
RTL = Path("rtl/therm_readout.v")
TOP = "therm_readout"
CLOCK = "clk"
STA_SCRIPT = Path("sta/therm_readout.tcl")
RUNS = Path("build/runs/clocked")

FLOP = KIT_PREFIX + "dfxtp_1"
CLOCK_PIN, DATA_PIN, STATE_PIN = "CLK", "D", "Q"

STA_PERIOD_NS = 10.0  # any period will do, as the whole path is the period less the slack
ROUNDING_NS = 1e-5  # of three figures printed to 1e-6 ns

# SEARCH
# Periods are in units of OpenSTA's whole path. The reference period is also
# the spacing of the preparing edges, so every node settles between them.
# The bracket holds every answer within LIMIT_PCT. The error is taken over the ngspice
# figure, so the long end is just past 1/0.9 and not 1.1. Capture at the short end is an
# error of +11.1 % or more and a miss at the long end one below -10.07 %. The trial at
# OpenSTA's own period splits the bracket first, and 6 halvings then leave at most
# 0.112/64 = 0.00175 of the path.
SHORT_END = 0.9
LONG_END = 1.112
BISECTION_STEPS = 6  # after the split at OpenSTA's period
SETTLE = 3.0
MIN_SETTLE_NS = 2.0
HOLD_MARGIN_NS = 0.2  # from a clock edge to the start of the next input ramp, past any hold

PATH_LINE = re.compile(r"ALSTAVE path end=(?P<edge>rise|fall) points=(?P<points>\d+)")
CHECK_LINE = re.compile(r"ALSTAVE check setup=(?P<setup>\S+) period=(?P<period>\S+) "
                        r"slack=(?P<slack>\S+)")
NONE_LINE = re.compile(r"ALSTAVE none end=(?P<edge>rise|fall)")


@dataclass(frozen=True)
class Row(PathRow):
    clock_to_q_ns: float
    logic_ns: float
    setup_ns: float
    run_dir: str
    seconds: float
    beyond: tuple = ()  # ends of the bracket that fail, when spice_ns is an end
    missing_ns: float = None  # last missing period of the search

    @property
    def missing_pct(self):
        return (self.sta_ns - self.missing_ns) / self.missing_ns * 100

    @property
    def undecided(self):
        """The least period lies above missing_ns, so its error may pass the bound even
        where spice_ns is within it."""
        return self.missing_ns is not None and self.missing_pct > LIMIT_PCT

    @property
    def passed(self):
        return not self.beyond and not self.undecided and super().passed


# OPENSTA

@dataclass(frozen=True)
class ClockedPath:
    edge: str  # at the capture register's D
    points: tuple  # the launch clock pin, the launch Q, the logic, the capture D
    setup_ns: float
    period_ns: float
    slack_ns: float

    @property
    def launch(self):
        return self.points[0].pin.rpartition("/")[0]

    @property
    def capture(self):
        return self.points[-1].pin.rpartition("/")[0]

    @property
    def clock_to_q_ns(self):
        return self.points[1].arrival - self.points[0].arrival

    @property
    def logic_ns(self):
        return self.points[-1].arrival - self.points[1].arrival

    @property
    def whole_ns(self):
        return self.points[-1].arrival + self.setup_ns

    def data_path(self):
        """The logic from the launch Q to the capture D, as a port-to-port path of the logic
        between the registers."""
        first, last = self.points[1], self.points[-1]
        ends = (Point(first.pin, PORT_CELL, first.edge, first.arrival),
                Point(last.pin, PORT_CELL, last.edge, last.arrival))
        return TimedPath(first.edge, ends[:1] + self.points[2:-1] + ends[1:])

    def describe(self):
        return f"{self.edge} path from {self.points[0].pin} to {self.points[-1].pin}"


def _number(text, name, line, where):
    try:
        value = float(text)
    except ValueError:
        raise AlstaveError(f"{where}: {name} is not a number: {line}") from None
    if not math.isfinite(value):
        raise AlstaveError(f"{where}: {name} is {text}: {line}")
    return value


def _register_pin(point, pin, where):
    instance, _, name = point.pin.rpartition("/")
    if point.cell != FLOP or name != pin or not instance:
        raise AlstaveError(f"{where}: point {point.pin} ({point.cell}) is not the {pin} pin "
                           f"of a {FLOP.removeprefix(KIT_PREFIX)}")
    return instance


def _check_clocked(path, where):
    points = path.points
    launch = _register_pin(points[0], CLOCK_PIN, where)
    if _register_pin(points[1], STATE_PIN, where) != launch:
        raise AlstaveError(f"{where}: {points[1].pin} is not the output of {launch}")
    _register_pin(points[-1], DATA_PIN, where)
    if points[0].edge != "rise":
        raise AlstaveError(f"{where}: the launch clock {points[0].pin} makes a {points[0].edge}")
    if points[0].arrival != 0:
        raise AlstaveError(f"{where}: the launch clock reaches {points[0].pin} at "
                           f"{points[0].arrival} ns, not at the ideal edge")
    if points[-1].edge != path.edge:
        raise AlstaveError(f"{where}: {path.edge} path ends with a {points[-1].edge}")
    check_path(path.data_path(), where)
    if abs(path.whole_ns - (path.period_ns - path.slack_ns)) > ROUNDING_NS:
        raise AlstaveError(f"{where}: arrival {points[-1].arrival} ns and setup "
                           f"{path.setup_ns} ns do not add up to the period "
                           f"{path.period_ns} ns less the slack {path.slack_ns} ns")


def parse_sta(text, where="OpenSTA"):
    """The worst register-to-register path and the same pins with the other edge at the
    capture D, by that edge, and the edges that OpenSTA has no such path for."""
    blocks = []
    none = []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        header = PATH_LINE.fullmatch(line)
        point = POINT_LINE.fullmatch(line)
        check = CHECK_LINE.fullmatch(line)
        missing = NONE_LINE.fullmatch(line)
        if header and not none:
            blocks.append({"edge": header["edge"], "count": int(header["points"]), "points": [],
                           "check": None})
        elif point and blocks and blocks[-1]["check"] is None:
            arrival = _number(point["arrival"], "arrival", line, where)
            if arrival < 0:
                raise AlstaveError(f"{where}: arrival is {point['arrival']}: {line}")
            blocks[-1]["points"].append(Point(point["pin"], point["cell"], point["edge"],
                                                     arrival))
        elif check and blocks and blocks[-1]["check"] is None:
            blocks[-1]["check"] = [_number(check[name], name, line, where)
                                   for name in ("setup", "period", "slack")]
        elif missing and len(blocks) == 1 and not none:
            none.append(missing["edge"])
        else:
            raise AlstaveError(f"{where}: line not understood: {line}")

    if len(blocks) + len(none) != 2 or not blocks:
        raise AlstaveError(f"{where}: {len(blocks)} paths reported, expected the worst path "
                           f"and its other edge at the capture D")
    paths = []
    for block in blocks:
        if len(block["points"]) != block["count"]:
            raise AlstaveError(f"{where}: {block['edge']} path has {len(block['points'])} of its "
                               f"{block['count']} points")
        if block["check"] is None:
            raise AlstaveError(f"{where}: {block['edge']} path has no setup check line")
        if block["count"] < 5:
            raise AlstaveError(f"{where}: {block['edge']} path has {block['count']} points")
        path = ClockedPath(block["edge"], tuple(block["points"]), *block["check"])
        _check_clocked(path, where)
        paths.append(path)

    first = paths[0]
    other = paths[1] if len(paths) == 2 else None
    edges = [path.edge for path in paths] + none
    if edges[0] == edges[1]:
        raise AlstaveError(f"{where}: both paths end with a {edges[0]}")
    if other is not None:
        if [point.pin for point in other.points] != [point.pin for point in first.points]:
            raise AlstaveError(f"{where}: the {other.edge} path leaves the pins of the worst path")
        if other.whole_ns > first.whole_ns + ROUNDING_NS:
            raise AlstaveError(f"{where}: the {other.edge} path ({other.whole_ns:.6f} ns) is "
                               f"longer than the worst path ({first.whole_ns:.6f} ns)")
    return {path.edge: path for path in paths}, none


def run_sta(liberty, netlist, run_dir):
    variables = {"liberty": Path(liberty), "netlist": Path(netlist), "top": TOP, "clock": CLOCK,
                 "period": STA_PERIOD_NS, "slew": INPUT_SLEW_NS, "output_load": OUTPUT_LOAD_PF}
    output = run_script(STA_SCRIPT, variables, run_dir)
    return parse_sta(output, f"OpenSTA (run folder {run_dir})")


# MAPPED NETLIST

@dataclass(frozen=True)
class Readout:
    design: Design  # every register and gate
    logic: Design  # the gates, with register outputs as inputs and register D as outputs
    registers: dict  # name to Instance


def read_readout(path, library_cells, top=TOP):
    """The mapped readout, checked to be registers on one clock with logic between them."""
    design = read_design(path, library_cells, top)
    where = Path(path)
    if CLOCK not in design.inputs:
        raise AlstaveError(f"{where}: no clock port {CLOCK}")
    clock = design.inputs[CLOCK]
    registers = {name: instance for name, instance in design.instances.items()
                 if KIT_CELLS[instance.cell].flop or KIT_CELLS[instance.cell].latch}
    others = sorted({instance.cell for instance in registers.values() if instance.cell != FLOP})
    if others:
        raise AlstaveError(f"{where}: storage cells other than {FLOP}: {', '.join(others)}")
    data_ports = [name for name in design.inputs if name != CLOCK]
    expected = len(data_ports) + len(design.outputs)
    if len(registers) != expected:
        raise AlstaveError(f"{where}: {len(registers)} registers, expected one on each of the "
                           f"{expected} data port bits")
    gates = {name: instance for name, instance in design.instances.items()
             if name not in registers}

    # CLOCK NET
    for name, instance in design.instances.items():
        for pin, net in instance.pins.items():
            if (net == clock) != (name in registers and pin == CLOCK_PIN):
                raise AlstaveError(f"{where}: {name}/{pin} is on the clock net" if net == clock
                                   else f"{where}: {name}/{pin} is not clocked by {CLOCK}")

    # LOGIC BETWEEN REGISTERS
    read = {instance.pins[pin] for instance in gates.values()
            for pin in KIT_CELLS[instance.cell].inputs}
    driven = {instance.pins[pin] for instance in gates.values()
              for pin in KIT_CELLS[instance.cell].outputs}
    ports = {net: name for name, net in design.inputs.items()}
    loaded = sorted((list(design.inputs).index(ports[instance.pins[DATA_PIN]])
                     if instance.pins[DATA_PIN] in ports else len(design.inputs), name)
                    for name, instance in registers.items())
    inputs = {f"{name}/{STATE_PIN}": registers[name].pins[STATE_PIN] for _, name in loaded
              if registers[name].pins[STATE_PIN] in read}
    outputs = {f"{name}/{DATA_PIN}": instance.pins[DATA_PIN]
               for name, instance in registers.items() if instance.pins[DATA_PIN] not in ports}
    for name, instance in gates.items():
        for pin in KIT_CELLS[instance.cell].inputs:
            net = instance.pins[pin]
            if net not in driven and net not in inputs.values() and net not in ("0", "1"):
                raise AlstaveError(f"{where}: {name}/{pin} is not driven by a register or gate")
    held = {instance.pins[STATE_PIN] for instance in registers.values()}
    for name, net in design.outputs.items():
        if net not in held:
            raise AlstaveError(f"{where}: output {name} is not driven by a register")
    if not inputs or not outputs:
        raise AlstaveError(f"{where}: no logic between registers")
    return Readout(design, Design(inputs, outputs, gates), registers)


def map_readout(liberty, library_cells, run_dir):
    return read_readout(run_yosys(liberty, run_dir, SCRIPT, RTL), library_cells)


# SENSITISATION

@dataclass(frozen=True)
class Words:
    before: dict  # input port to level
    after: dict


def words(readout, path, vector):
    """Port levels before and after the move that makes the launch register switch, with the
    side registers loaded from the side vector."""
    design = readout.design
    data = path.data_path()
    ports = {net: name for name, net in design.inputs.items()}
    levels = side_levels(readout.logic, data, vector)
    before, after = {}, {}
    for name in design.inputs:
        if name != CLOCK:
            before[name] = after[name] = 0
    for pin, level in list(levels.items()) + [(data.start, None)]:
        register = readout.registers[pin.rpartition("/")[0]]
        port = ports.get(register.pins[DATA_PIN])
        if port is None:
            raise AlstaveError(f"register {register.name} on the path's logic is not loaded "
                               f"from an input port, so its level can't be set")
        if level is None:
            rising = data.edge == "rise"
            before[port], after[port] = int(not rising), int(rising)
        else:
            before[port] = after[port] = level
    return Words(before, after)


def word_text(levels, name="t"):
    bits = sorted((int(port[len(name) + 1:-1]), level) for port, level in levels.items()
                  if port.startswith(f"{name}["))
    return "".join(str(level) for _, level in reversed(bits))


def sensitise(readout, paths):
    """The side vector of every edge's path, by edge; a path that no vector sensitises fails."""
    vectors = {}
    refused = []
    for edge, path in paths.items():
        try:
            vectors[edge] = search(readout.logic, path.data_path())
        except AlstaveError as error:
            refused.append(f"{path.describe()}: {error}")
    if refused:
        raise AlstaveError("; ".join(refused))
    return vectors


# SEQUENCE

@dataclass(frozen=True)
class Timeline:
    period: float
    clock: tuple  # (time, share of the supply) points
    prepare: tuple  # 50 % points of the preparing clock edges
    change: float  # 50 % point of the inputs' move to the after word
    launch: float
    capture: float
    held: tuple  # the capture Q must keep its old level over this window
    keep: tuple  # and stand at its new level over this one
    stop: float
    lead: float  # from the start of a clock edge to its 50 % point

    @property
    def launch_start(self):
        return self.launch - self.lead

    @property
    def capture_start(self):
        return self.capture - self.lead


def timeline(period, settle, slew=INPUT_SLEW_NS, shape=RAMP):
    """Two preparing clock edges with the before word, the move to the after word, the launch
    edge and the capture edge a period later, all in ns at 50 % points. The clock is high for
    half of every period."""
    span = shape.span * slew
    if not period > 2 * span:
        raise AlstaveError(f"period {period:.6g} ns refused: the clock's rise and fall take "
                           f"{span:.6g} ns each")
    change_gap = settle / 4
    if not change_gap - span / 2 > HOLD_MARGIN_NS + span / 2:
        raise AlstaveError(f"settling time {settle:.6g} ns refused: the inputs would move "
                           f"within {HOLD_MARGIN_NS} ns of a clock edge")
    first = span + settle / 2
    prepare = (first, first + settle)
    launch = prepare[1] + settle
    capture = launch + period
    edges = []
    for rise, high in [(prepare[0], settle / 2), (prepare[1], settle / 2), (launch, period / 2)]:
        edges += [(rise, 0, 1), (rise + high, 1, 0)]
    edges.append((capture, 0, 1))
    clock = [(0.0, 0.0)]
    for middle, start, end in edges:
        clock += shape.edge(middle, slew, start, end)
    keep = (capture + settle / 2, capture + settle * 3 / 4)
    return Timeline(period, tuple(clock), prepare, prepare[1] + change_gap, launch, capture,
                    (launch - shape.middle * slew, capture), keep, keep[1], shape.middle * slew)


def input_points(before, after, change, slew=INPUT_SLEW_NS, shape=RAMP):
    if before == after:
        return [(0.0, float(before)), (change, float(before))]
    return [(0.0, float(before))] + shape.edge(change, slew, float(before), float(after))


# NGSPICE

@dataclass(frozen=True)
class Trial:
    period: float
    held: tuple  # low and high of the capture Q
    keep: tuple
    delay: float  # capture clock to Q in ns, or None where Q did not cross


def read_trial(record, run_dir, vdd, new_level):
    """Levels of the capture Q and its clock-to-Q delay from a trial's record.

    Q must keep its old level up to the capture edge; anything else is a race through the
    launch edge and stops the run."""
    values = {name: spice.number(record, name, run_dir)
              for name in ("period_ns", "held_low", "held_high", "keep_low", "keep_high")}
    held = (values["held_low"], values["held_high"])
    keep = (values["keep_low"], values["keep_high"])
    if not in_band(*held, not new_level, vdd):
        raise spice.SpiceError(run_dir, f"{record.key}: the capture register left its old level "
                                        f"between the launch and capture edges "
                                        f"({held[0]:.3f} V to {held[1]:.3f} V)")
    delay = None
    if in_band(*keep, new_level, vdd):
        delay = spice.number(record, "delay", run_dir) * 1e9
        if not delay > 0:
            raise spice.SpiceError(run_dir, f"{record.key}: clock to Q is {delay} ns")
    return Trial(values["period_ns"], held, keep, delay)


def captured(trial, reference):
    """Q stood at its new level over the window, no more than DEGRADE_PCT later than the
    reference clock to Q."""
    return trial.delay is not None and not degraded(trial.delay, reference)


def beyond(short, long, reference):
    """The ends that fail: a short end that captures and a long end that misses."""
    ends = []
    if captured(short, reference):
        ends.append("short")
    if not captured(long, reference):
        ends.append("long")
    return tuple(ends)


def check_at_sta(trial, run_dir):
    """At OpenSTA's whole path the capture register must take the new level at all."""
    if trial.delay is None:
        raise AlstaveError(f"at OpenSTA's whole path of {trial.period:.4f} ns the capture "
                           f"register never reaches its new level (Q {trial.keep[0]:.3f} V to "
                           f"{trial.keep[1]:.3f} V over the window), so OpenSTA promises a "
                           f"period that the transistors miss (run folder {run_dir})")


def bisect(missing, capturing, trial, steps=BISECTION_STEPS, first=None):
    """The last missing and the least capturing period after a fixed number of splits, the
    first at the period given and the others halvings. trial(step, period) says whether a
    period captures."""
    for step in range(steps):
        middle = first if step == 0 and first is not None else (missing + capturing) / 2
        if trial(step, middle):
            capturing = middle
        else:
            missing = middle
    return missing, capturing


@dataclass(frozen=True)
class EdgePlan:
    corner: str
    edge: str
    process: str
    vdd: float
    temp: float
    new_level: int
    sta_ns: float
    settle: float
    step: float
    context: dict  # of the deck, but for the trials


@dataclass(frozen=True)
class EdgeResult:
    spice_ns: float  # least capturing period, or the failing end
    missing_ns: float  # last missing period, or None at a failing end
    reference_ns: float
    at_sta: Trial
    run_dir: Path  # of the edge, with the bracket session in bracket/
    beyond: tuple = ()


def simulated(readout, path, level):
    """The instances that ngspice runs, and the Q nets of the registers that it does not, with
    their levels. A register off the path whose Q stays still is a source at its level, and an
    output register off the path is left out unless its D loads a path net, because together
    they hold most of the devices."""
    design = readout.design
    ports = {net: name for name, net in design.inputs.items()}
    path_nets = {point_net(design, point) for point in path.points}
    kept, held = {}, []
    for name, instance in design.instances.items():
        data = instance.pins.get(DATA_PIN)
        if name not in readout.registers or name in (path.launch, path.capture):
            kept[name] = instance
        elif data in ports and level.before[ports[data]] == level.after[ports[data]]:
            held.append((instance.pins[STATE_PIN], level.before[ports[data]]))
        elif data in path_nets or data in ports:
            kept[name] = instance
    return Design(design.inputs, design.outputs, kept), held


def edge_plan(corner, readout, path, vector, root=Path(".")):
    design = readout.design
    nodes = spice_nodes(design, "")
    level = words(readout, path, vector)
    reduced, held = simulated(readout, path, level)
    instances = spice_instances(reduced, "", nodes, root)
    netlists = sorted({str(KIT_CELLS[instance.cell].netlist(root).resolve())
                       for instance in reduced.instances.values()})
    driven = {net for instance in reduced.instances.values()
              for pin, net in instance.pins.items() if pin in KIT_CELLS[instance.cell].outputs}
    settle = max(SETTLE * path.whole_ns, MIN_SETTLE_NS)
    change = timeline(settle, settle).change
    cells = len(path.data_path().stages) + 2
    step = min(RAMP.span * INPUT_SLEW_NS, path.whole_ns / cells) / STEPS_PER_STAGE
    capture = readout.registers[path.capture]
    watch = [{"node": nodes[point_net(design, point)], "high": point.edge == "rise"}
             for point in path.points[1::2]]
    context = {
        "corner": corner.name, "edge": path.edge, "capture_instance": path.capture,
        "models": kit.model_lines(corner.process), "netlists": netlists,
        "temp": corner.temp, "vdd": corner.vdd, "middle": corner.vdd / 2,
        "instances": instances, "load_pf": OUTPUT_LOAD_PF, "clock": nodes[design.inputs[CLOCK]],
        "outputs": [nodes[net] for net in dict.fromkeys(design.outputs.values())
                    if net not in ("0", "1") and net in driven],
        "inputs": [{"node": nodes[design.inputs[name]],
                    "points": [(time, share * corner.vdd) for time, share in
                               input_points(level.before[name], level.after[name], change)]}
                   for name in level.before]
                  + [{"node": nodes[net],
                      "points": [(time, share * corner.vdd)
                                 for time, share in input_points(held_level, held_level, change)]}
                     for net, held_level in held],
        "capture": nodes[capture.pins[STATE_PIN]], "new_level": int(path.edge == "rise"),
        "watch": watch, "words": (word_text(level.before), word_text(level.after)),
    }
    return EdgePlan(corner.name, path.edge, corner.process, corner.vdd, corner.temp,
                    int(path.edge == "rise"), path.whole_ns, settle, step, context)


def render_deck(plan, trials, purpose):
    entries = []
    for name, period, watched in trials:
        line = timeline(period, plan.settle)
        entries.append({
            "key": f"{plan.corner}.{plan.edge}.{name}", "period": period, "stop": line.stop,
            "clock": [(time, share * plan.vdd) for time, share in line.clock],
            "held": line.held, "keep": line.keep, "launch_start": line.launch_start,
            "capture_start": line.capture_start - 1e-3,
            "watch": plan.context["watch"] if watched else [],
        })
    return spice.render("clocked_path.sp.j2", purpose=purpose, trials=entries, step=plan.step,
                        **plan.context)


def run_trials(plan, trials, run_dir, purpose):
    """Trials of one ngspice session, by name."""
    log = spice.run(render_deck(plan, trials, purpose), run_dir)
    records = spice.parse(log, run_dir)
    keys = [f"{plan.corner}.{plan.edge}.{name}" for name, _, _ in trials]
    found = {}
    for (name, _, _), record in zip(trials, spice.require(records, keys, run_dir)):
        spice.check_temperature(record, plan.temp, run_dir)
        found[name] = (record, read_trial(record, run_dir, plan.vdd, plan.new_level))
    return found


def _check_levels(record, watch, middle, run_dir):
    """Every node of the path stands on the side of the middle that its edge needs, at the
    launch edge and at the capture edge of the reference trial."""
    for index, node in enumerate(watch):
        before = spice.number(record, f"before{index}", run_dir)
        after = spice.number(record, f"after{index}", run_dir)
        if (before < middle) != node["high"] or (after > middle) != node["high"]:
            direction = "rise" if node["high"] else "fall"
            raise spice.SpiceError(run_dir, f"{record.key}: node {node['node']} did not "
                                            f"{direction} ({before:.3f} V to {after:.3f} V)")


def run_edge(plan, run_dir):
    """The least capturing period in ngspice for one corner and edge."""
    run_dir = Path(run_dir)
    bracket_dir = run_dir / "bracket"
    trials = [("reference", plan.settle, True), ("short", SHORT_END * plan.sta_ns, False),
              ("long", LONG_END * plan.sta_ns, False), ("sta", plan.sta_ns, False)]
    found = run_trials(plan, trials, bracket_dir, "bracket")
    record, reference = found["reference"]
    _check_levels(record, plan.context["watch"], plan.vdd / 2, bracket_dir)
    if reference.delay is None:
        raise AlstaveError(f"the reference trial of {plan.settle:.4f} ns does not capture "
                           f"(run folder {bracket_dir})")
    short, long, at_sta = found["short"][1], found["long"][1], found["sta"][1]
    failed = beyond(short, long, reference.delay)
    if failed:
        end = short if "short" in failed else long
        return EdgeResult(end.period, None, reference.delay, at_sta, run_dir, failed)

    # The first split takes the bracket session's trial at OpenSTA's period.
    def trial(step, period):
        if step == 0:
            return captured(at_sta, reference.delay)
        step_dir = run_dir / f"bisect_{step:02d}"
        result = run_trials(plan, [("step", period, False)], step_dir, f"bisection step {step}")
        return captured(result["step"][1], reference.delay)

    missing, least = bisect(short.period, long.period, trial, BISECTION_STEPS + 1, at_sta.period)
    return EdgeResult(least, missing, reference.delay, at_sta, run_dir)


# CHECK

def time_corner(corner, liberty, library_cells, run_dir):
    """Map, time and sensitise the readout at one corner."""
    run_dir = Path(run_dir)
    if FLOP not in library_cells:
        raise AlstaveError(f"{FLOP} not in {liberty}, so the registers can't be mapped")
    readout = map_readout(liberty, library_cells, run_dir / "yosys")
    paths, none = run_sta(liberty, run_dir / "yosys" / "mapped.v", run_dir / "sta")
    return readout, paths, none, sensitise(readout, paths)


def compare(timed, results):
    rows = []
    for name, (_, paths, _, _) in timed.items():
        for edge in EDGES:
            if (name, edge) in results:
                path = paths[edge]
                result, seconds = results[name, edge]
                rows.append(Row(name, edge, path.whole_ns, result.spice_ns, path.clock_to_q_ns,
                                path.logic_ns, path.setup_ns, str(result.run_dir), seconds,
                                result.beyond, result.missing_ns))
    return rows


def error_text(row):
    """The error, or at a failing end of the bracket the bound that it lies beyond."""
    if not row.beyond:
        return f"{row.error_pct:+.2f}"
    return f"{'>=' if 'short' in row.beyond else '<'}{row.error_pct:+.2f}"


def spice_text(row):
    if not row.beyond:
        return f"{row.spice_ns:.4f}"
    return f"{'<=' if 'short' in row.beyond else '>'}{row.spice_ns:.4f}"


def end_failure(row):
    """What the failing ends of a row's bracket mean, with their periods."""
    parts = []
    if "short" in row.beyond:
        parts.append(f"captures at the short end {SHORT_END * row.sta_ns:.4f} ns, so it is "
                     f"faster than OpenSTA by more than {LIMIT_PCT:g} %")
    if "long" in row.beyond:
        meaning = (f"is slower than OpenSTA by more than {LIMIT_PCT:g} %" if not parts
                   else "loses the capture at a longer period")
        parts.append(f"misses at the long end {LONG_END * row.sta_ns:.4f} ns, so it {meaning}")
    return (f"{row.corner} {row.edge}: ngspice {' and '.join(parts)} (bracket {SHORT_END:g} "
            f"to {LONG_END:g} of OpenSTA's {row.sta_ns:.4f} ns, run folder {row.run_dir})")


def failure(row):
    if row.beyond:
        return end_failure(row)
    if abs(row.error_pct) > LIMIT_PCT:
        return (f"{row.corner} {row.edge}: OpenSTA {row.sta_ns:.4f} ns against ngspice "
                f"{row.spice_ns:.4f} ns is {row.error_pct:+.2f} %, past {LIMIT_PCT:g} % "
                f"(run folder {row.run_dir})")
    return (f"{row.corner} {row.edge}: OpenSTA {row.sta_ns:.4f} ns against ngspice "
            f"{row.spice_ns:.4f} ns is {row.error_pct:+.2f} %, but ngspice misses at "
            f"{row.missing_ns:.4f} ns, {row.missing_pct:+.2f} %, so the search can't tell "
            f"whether the least period is within {LIMIT_PCT:g} % (run folder {row.run_dir})")


def judge(rows):
    return [failure(row) for row in rows if not row.passed]


def report(rows):
    lines = [f"{'corner':<14} {'edge':<5} {'clk-Q ns':>8} {'logic ns':>8} {'setup ns':>8} "
             f"{'STA ns':>8} {'ngspice ns':>10} {'error %':>8} {'time s':>7}"]
    for row in rows:
        lines.append(f"{row.corner:<14} {row.edge:<5} {row.clock_to_q_ns:8.4f} "
                     f"{row.logic_ns:8.4f} {row.setup_ns:8.4f} {row.sta_ns:8.4f} "
                     f"{spice_text(row):>10} {error_text(row):>8} {row.seconds:7.1f}"
                     f"{'' if row.passed else '  FAIL'}")
    return "\n".join(lines)


def uncompared(timed, rows):
    """A failure for every path that OpenSTA timed and ngspice did not."""
    compared = {(row.corner, row.edge) for row in rows}
    return [f"{name}: {edge} path not compared" for name, (_, paths, _, _) in timed.items()
            for edge in paths if (name, edge) not in compared]


def main(lib_dir="lib", corners=None, jobs=None):
    try:
        chosen = select(load_corners(LIBRARY.limits), corners)
        pending_rows, problems = read_pending(PENDING)
    except AlstaveError as error:
        print(f"clocked: {error}", file=sys.stderr)
        return 1
    jobs = max(1, jobs or os.cpu_count() or 1)
    written, not_timed, failures = corner_status([corner.name for corner in chosen],
                                                        lib_dir, pending_rows)
    failures += problems
    notes, times = [], []

    libraries = written_libraries(chosen, written, lib_dir, failures)

    with ProcessPoolExecutor(max_workers=jobs) as pool:
        # YOSYS, OPENSTA AND SENSITISATION
        corner_jobs = {name: pool.submit(timed_call, time_corner, corner, liberty, cells, RUNS / name)
                       for name, (corner, liberty, cells) in libraries.items()}
        timed = collect(corner_jobs, failures, times, "map and time")
        for name, (readout, paths, none, vectors) in timed.items():
            counts = ", ".join(f"{count} {short(cell)}"
                               for cell, count in cell_counts(readout.design).items())
            notes.append(f"{name}: Yosys mapped {counts}")
            for edge, path in paths.items():
                route = " ".join(stage.instance for stage in path.data_path().stages)
                notes.append(f"{name} {edge}: {path.points[0].pin} to {path.points[-1].pin} "
                             f"through {route}")
            notes += [f"{name}: OpenSTA has no {edge} path at D through the same pins"
                      for edge in none]

        # NGSPICE, ONE JOB PER CORNER AND EDGE
        edge_jobs = {}
        try:
            ensure_netlists([readout.design for readout, _, _, _ in timed.values()],
                                   RUNS / "extract")
        except AlstaveError as error:
            failures.append(f"netlists: {error}")
            timed = {}
        for name, (readout, paths, _, vectors) in timed.items():
            for edge, path in paths.items():
                try:
                    plan = edge_plan(libraries[name][0], readout, path, vectors[edge])
                except AlstaveError as error:
                    failures.append(f"{name} {edge}: {error}")
                    continue
                before, after = plan.context["words"]
                notes.append(f"{name} {edge}: t moves from {before} to {after}")
                edge_jobs[name, edge] = pool.submit(timed_call, run_edge, plan,
                                                    RUNS / name / f"ngspice_{edge}")
        results = {}
        for key, job in edge_jobs.items():
            try:
                results[key] = job.result()
                result = results[key][0]
                at_sta = (f"{result.at_sta.delay:.4f} ns" if result.at_sta.delay is not None
                          else "no capture")
                found = ("" if result.missing_ns is None else
                         f", misses at {result.missing_ns:.4f} ns and captures at "
                         f"{result.spice_ns:.4f} ns")
                notes.append(f"{key[0]} {key[1]}: reference clock to Q {result.reference_ns:.4f} "
                             f"ns, at OpenSTA's whole path {at_sta}{found}, run folder "
                             f"{result.run_dir}")
                check_at_sta(result.at_sta, result.run_dir / "bracket")
            except AlstaveError as error:
                failures.append(f"{key[0]} {key[1]}: {error}")

    # COMPARISON
    rows = compare(timed, results)
    if rows:
        print(report(rows))
    for name, reason in not_timed.items():
        print(f"{name:<14} not timed, no Liberty: {reason}")
    if rows:
        row = worst(rows)
        print(f"worst: {row.corner} {row.edge} {error_text(row)} % (limit {LIMIT_PCT:g} %, "
              f"clock and input slew {INPUT_SLEW_NS:g} ns, load {OUTPUT_LOAD_PF:g} pF on every "
              f"output, capture within {DEGRADE_PCT:g} % of the reference clock to Q and "
              f"{BAND * 100:g} % of the supply)")
    for note in notes:
        print(note)
    if times:
        print("times: " + ", ".join(times + [f"ngspice {row.corner} {row.edge} "
                                             f"{row.seconds:.1f} s" for row in rows]))
    failures += uncompared(timed, rows) + judge(rows)
    if not rows:
        failures.append("no path compared")
    for failure in failures:
        print(f"clocked: {failure}", file=sys.stderr)
    return 1 if failures else 0
