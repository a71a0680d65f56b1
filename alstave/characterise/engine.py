import csv
import math
import resource
from dataclasses import dataclass, field, replace
from pathlib import Path

from alstave import AlstaveError, kitlib, logic, waveform
from alstave.characterise import grid, settings
from alstave.kit import kit_liberty, kit_liberty_at, model_lines
from alstave.library import INPUT_STAGE, get_cell, read_subckt
from alstave.spice import SpiceError, check_temperature, number, parse, render, require, run

EXTENSIONS = 3
MAX_LOAD_STEPS = 6
DELAY_START_NS = 0.05
SETTLED_FRACTION = 0.02  # output within 2 % of its rail when the transient stops
SIGNOFF_FACTOR = 2  # signoff's bound between grid points over our own refinement bound


@dataclass(frozen=True)
class Request:
    kind: str  # delay, pincap or leakage
    corner: str
    pin: str = ""
    output: str = ""
    input_edge: str = ""  # rise or fall of the input pin
    output_edge: str = ""
    slew: float = 0.0  # ns, 20-80 %
    load: float = 0.0  # pF
    stop: float = 0.0  # ns
    state: tuple = ()  # (pin, level) of every input that holds still
    to_middle: bool = False  # input charge counted to the input's 50 % point, not to the stop


@dataclass
class Measurement:
    delay: float = math.nan  # ns
    transition: float = math.nan  # ns
    supply_energy: float = math.nan  # pJ drawn from VPWR
    output_swing: float = math.nan  # V, output at the stop time less output at the start
    input_charge: float = math.nan  # pC drawn from the input's source
    leakage: float = math.nan  # nW


@dataclass
class ArcTables:
    related: str
    pin: str
    sense: str
    when: str
    index_1: list
    index_2: list
    cell_rise: list
    cell_fall: list
    rise_transition: list
    fall_transition: list
    rise_power: list
    fall_power: list
    kind: str = "combinational"  # timing_type


@dataclass
class CellCorner:
    cell: str
    corner: str
    arcs: list = field(default_factory=list)
    pin_capacitance: dict = field(default_factory=dict)  # pin: (rise, fall) in pF
    leakage: list = field(default_factory=list)  # (when, nW)
    max_capacitance: dict = field(default_factory=dict)
    worst_between: tuple = ()  # (error ns, allowed ns, table, slew, load) after refinement
    misses: list = field(default_factory=list)
    table_entries: int = 0
    constraints: list = field(default_factory=list)  # setup, hold and pulse width tables
    input_power: dict = field(default_factory=dict)  # pin: (slews, rise energy, fall energy)

    @property
    def passed(self):
        return not self.misses


def _inverse_edge(edge):
    return "fall" if edge == "rise" else "rise"


def _states(cell):
    """Every combination of input levels, as tuples of (pin, 0 or 1)."""
    states = [()]
    for pin in cell.inputs:
        states = [state + ((pin, level),) for state in states for level in (0, 1)]
    return states


def when_text(state):
    return " & ".join(pin if level else f"!{pin}" for pin, level in state)


def past_signoff_bound(error, allowed):
    return error > SIGNOFF_FACTOR * allowed


def signoff_misses(misses):
    """Texts of the misses past signoff's bound, the largest share of its bound first."""
    texts = []
    for error, allowed, name, _, _, x, y in sorted(
            misses, key=lambda miss: (-miss[0] / miss[1], miss[2], miss[5], miss[6])):
        if past_signoff_bound(error, allowed):
            texts.append(f"{name} at slew {x:.4g} ns, load {y:.4g} pF: {error * 1000:.2f} ps "
                         f"off, bound {SIGNOFF_FACTOR * allowed * 1000:.2f} ps")
    return texts


class Characteriser:
    """Characterises one cell at the corners of one process, one ngspice session at a time."""

    def __init__(self, cell_name, corners, run_root, root=Path("."), shape=None):
        self.cell = get_cell(cell_name)
        self.corners = {corner.name: corner for corner in corners}
        processes = {corner.process for corner in corners}
        if len(processes) != 1:
            raise AlstaveError("one characterisation covers the corners of one process")
        self.process = processes.pop()
        self.root = Path(root)
        self.ports = read_subckt(self.cell, self.root)
        # the kit reference keeps the kit's ramp, because its tables are compared with the kit's
        if shape is None and not self.cell.kit:
            shape = waveform.load(self.root / waveform.CHAIN_EDGE)
        self.shape = shape or waveform.RAMP
        self.tap_slews = waveform.tap_slews(self.root / waveform.CHAIN_EDGE) if self.cell.shielded else {}
        self.run_root = Path(run_root)
        self.sessions = 0
        self.transients = 0
        self.cpu_seconds = 0.0
        self.cache = {}
        self.transition_model = {}
        self.leakage = {}
        self.side_states = {}  # (corner, arc, input edge): chosen state where several sensitise

    # SESSIONS

    def _nodes(self):
        nodes = []
        for port in self.ports:
            if port in ("VPWR", "VPB"):
                nodes.append("vpwr")
            elif port in ("VGND", "VNB"):
                nodes.append("vgnd")
            else:
                nodes.append(port.lower())
        return nodes

    def _template_record(self, key, request):
        corner = self.corners[request.corner]
        vdd = corner.vdd
        record = {"key": key, "sides": [(pin.lower(), level * vdd) for pin, level in request.state]}
        if request.kind == "leakage":
            record["template"] = "leakage.sp.j2"
            return record
        start, end = (0.0, vdd) if request.input_edge == "rise" else (vdd, 0.0)
        middle = DELAY_START_NS + self.shape.middle * request.slew
        wave = [(0.0, start)] + self.shape.edge(middle, request.slew, start, end)
        rising = request.output_edge == "rise"
        record.update(
            template="delay.sp.j2" if request.kind == "delay" else "pincap.sp.j2",
            pin=request.pin.lower(),
            output=request.output.lower(),
            start=start,
            end=end,
            delay_start=DELAY_START_NS * 1e-9,
            wave=[(time * 1e-9, level) for time, level in wave],
            charge_end=(middle if request.to_middle else request.stop) * 1e-9,
            load=request.load * 1e-12,
            stop=request.stop * 1e-9,
            step=self._step(request) * 1e-9,
            middle=vdd / 2,
            input_edge=request.input_edge,
            output_edge=request.output_edge,
            slew_from=(0.2 if rising else 0.8) * vdd,
            slew_to=(0.8 if rising else 0.2) * vdd,
        )
        return record

    def _extra_lines(self, requests):
        return []

    def _step(self, request):
        expected = self._expected_transition(request)
        return min(max(min(request.slew * self.shape.span, expected) / 40, 0.0001), 0.01)

    def _session(self, purpose, requests):
        self.sessions += 1
        run_dir = self.run_root / f"{self.sessions:02d}_{purpose}"
        keys = {request: f"r{number_:04d}" for number_, request in enumerate(requests)}
        conditions = []
        for corner in self.corners.values():
            records = [self._template_record(keys[request], request)
                       for request in requests if request.corner == corner.name]
            if records:
                conditions.append({"vdd": corner.vdd, "temp": corner.temp, "records": records})
        deck = render(
            "session.sp.j2",
            cell=self.cell.name,
            process=self.process,
            purpose=purpose.replace("_", " "),
            models=model_lines(self.process),
            netlist=self.cell.netlist(self.root).resolve(),
            conditions=conditions,
            inputs=[pin.lower() for pin in self.cell.inputs],
            outputs=[pin.lower() for pin in self.cell.outputs],
            ports=self._nodes(),
            extra=self._extra_lines(requests),
        )
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = run(deck, run_dir)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.transients += sum(request.kind != "leakage" for request in requests)
        records = parse(log, run_dir)
        require(records, [keys[request] for request in requests], run_dir)
        for request in requests:
            check_temperature(records[keys[request]], self.corners[request.corner].temp, run_dir)
        return run_dir, {request: records[keys[request]] for request in requests}

    def _settled(self, request, record, run_dir):
        vdd = self.corners[request.corner].vdd
        end = number(record, "outend", run_dir, strict=False)
        target = vdd if request.output_edge == "rise" else 0.0
        return abs(end - target) <= SETTLED_FRACTION * vdd

    def _longer(self, request):
        """The same transient with twice the time after its input edge starts."""
        return replace(request, stop=DELAY_START_NS + 2 * (request.stop - DELAY_START_NS))

    def _read(self, request, record, run_dir):
        vdd = self.corners[request.corner].vdd
        result = Measurement()
        if request.kind == "leakage":
            result.leakage = number(record, "supply_power", run_dir) * 1e9
            return result
        charge = number(record, "input_charge", run_dir)
        drawn = -charge if request.input_edge == "rise" else charge
        if drawn <= 0:
            raise SpiceError(run_dir, f"{request.pin} {request.input_edge}: input charge has the "
                             f"wrong sign ({charge:.4g} C)")
        result.input_charge = drawn * 1e12
        if request.kind == "pincap":
            return result
        result.delay = number(record, "delay", run_dir) * 1e9
        result.transition = (number(record, "slew_end", run_dir)
                             - number(record, "slew_start", run_dir)) * 1e9
        result.supply_energy = -number(record, "supply_charge", run_dir) * vdd * 1e12
        result.output_swing = number(record, "outend", run_dir) - number(record, "outstart", run_dir)
        # a delay can be negative under a slow input edge and a light load; a transition can't
        if result.transition <= 0:
            raise SpiceError(run_dir, f"{request.pin} {request.input_edge} slew {request.slew} "
                             f"load {request.load}: transition {result.transition:.4g} ns")
        return result

    def simulate(self, purpose, requests):
        """Measure every request, extending the stop time of a transient whose output has not settled."""
        wanted = [request for request in dict.fromkeys(requests) if request not in self.cache]
        pending = [(request, request) for request in wanted]
        for attempt in range(EXTENSIONS + 1):
            if not pending:
                break
            name = purpose if attempt == 0 else f"{purpose}_extension{attempt}"
            run_dir, records = self._session(name, [actual for _, actual in pending])
            self._write_csv(run_dir, records)
            unsettled = []
            for original, actual in pending:
                record = records[actual]
                if actual.kind != "leakage" and not self._settled(actual, record, run_dir):
                    unsettled.append((original, self._longer(actual)))
                    continue
                self.cache[original] = self._read(actual, record, run_dir)
            pending = unsettled
        if pending:
            request = pending[0][1]
            raise SpiceError(run_dir, f"{self.cell.name} {request.corner}: output {request.output} "
                             f"has not settled after {EXTENSIONS} extensions (slew {request.slew} ns,"
                             f" load {request.load} pF, stop {request.stop:.4g} ns)")
        return {request: self.cache[request] for request in requests}

    def _write_csv(self, run_dir, records):
        with open(run_dir / "results.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["kind", "corner", "pin", "input_edge", "slew_ns", "load_pf", "stop_ns",
                             "values"])
            for request, record in records.items():
                writer.writerow([request.kind, request.corner, request.pin, request.input_edge,
                                 request.slew, request.load, request.stop,
                                 " ".join(f"{k}={v}" for k, v in record.values.items())])

    # REQUESTS

    def _expected_transition(self, request):
        model = self.transition_model.get((request.corner, request.output_edge))
        if model is None:
            return 1.5
        intercept, slope = model
        return max(intercept + slope * request.load, 0.005)

    def _stop(self, corner, output_edge, slew, load):
        probe = Request("delay", corner, output_edge=output_edge, load=load)
        return DELAY_START_NS + slew * self.shape.span + 5 * self._expected_transition(probe) + 0.05

    def candidate_states(self, arc):
        function = self.cell.outputs[arc.pin]
        states = logic.sensitising_states(function, self.cell.inputs, arc.related, arc.sense,
                                          arc.when)
        if not states:
            raise AlstaveError(f"{self.cell.name}: no side state lets {arc.related} through to "
                               f"{arc.pin} as {arc.sense}" + (f" when {arc.when}" if arc.when else ""))
        return states

    def _side_state(self, corner, arc, input_edge):
        states = self.candidate_states(arc)
        if len(states) == 1:
            return states[0]
        try:
            return self.side_states[(corner, arc, input_edge)]
        except KeyError:
            raise AlstaveError(f"{self.cell.name} {corner}: side state of {arc.related} to "
                               f"{arc.pin} not chosen yet") from None

    def delay_request(self, corner, arc, input_edge, slew, load, state=None):
        output_edge = input_edge if arc.sense == "positive_unate" else _inverse_edge(input_edge)
        if state is None:
            state = self._side_state(corner, arc, input_edge)
        return Request("delay", corner, arc.related, arc.pin, input_edge, output_edge,
                       round(slew, 9), round(load, 9),
                       round(self._stop(corner, output_edge, slew, load), 6), tuple(state))

    def choose_side_states(self, slews, loads):
        """Where several side states sensitise an arc, the slowest, at the middle of the grid."""
        requests = {}
        for corner in self.corners:
            x = slews[corner][len(slews[corner]) // 2]
            y = loads[corner][len(loads[corner]) // 2]
            for arc in self.cell.arcs:
                states = self.candidate_states(arc)
                if len(states) < 2:
                    continue
                for edge in ("rise", "fall"):
                    requests[(corner, arc, edge)] = {
                        state: self.delay_request(corner, arc, edge, x, y, state)
                        for state in states}
        if not requests:
            return
        measured = self.simulate("side_states", [request for group in requests.values()
                                                 for request in group.values()])
        for key, group in requests.items():
            self.side_states[key] = logic.slowest(
                {state: measured[request].delay for state, request in group.items()})

    def grid_requests(self, corner, index_1, index_2, points=None):
        requests = []
        points = points or [(x, y) for x in index_1 for y in index_2]
        for arc in self.cell.arcs:
            for x, y in points:
                for edge in ("rise", "fall"):
                    requests.append(self.delay_request(corner, arc, edge, x, y))
        return requests

    # METHOD

    def find_max_loads(self, slews, kit_loads):
        """Load at which the slower output edge reaches max_transition at each corner, by secant steps."""
        arc = self.cell.arcs[0]
        state = self.candidate_states(arc)[0]
        searching = {corner: [kit_loads[corner][-1] / 2, kit_loads[corner][-1]]
                     for corner in self.corners}
        seen = {corner: {} for corner in self.corners}
        found = {}
        for step in range(MAX_LOAD_STEPS):
            requests = {(corner, load): [self.delay_request(corner, arc, edge, slews[corner][0], load,
                                                            state)
                                         for edge in ("rise", "fall")]
                        for corner, loads in searching.items() for load in loads}
            measured = self.simulate(f"max_load_{step}",
                                     [request for group in requests.values() for request in group])
            for (corner, load), group in requests.items():
                seen[corner][load] = {request.output_edge: measured[request].transition
                                      for request in group}
            for corner in list(searching):
                load, close = self._secant(corner, seen[corner])
                if close:
                    found[corner] = load
                    del searching[corner]
                else:
                    searching[corner] = [load]
            if not searching:
                return found
        raise AlstaveError(f"{self.cell.name} {', '.join(searching)}: no load within 1 % of "
                           f"max_transition after {MAX_LOAD_STEPS} steps (run folders under "
                           f"{self.run_root})")

    def _secant(self, corner, seen):
        """The next load to try, or the load seen closest to max_transition when it is close enough."""
        points = sorted(seen)
        for edge in ("rise", "fall"):
            low, high = points[0], points[-1]
            slope = (seen[high][edge] - seen[low][edge]) / (high - low)
            self.transition_model[(corner, edge)] = (seen[low][edge] - slope * low, slope)
        worst = {load: max(values.values()) for load, values in seen.items()}
        best = min(worst, key=lambda load: abs(worst[load] - grid.MAX_TRANSITION_NS))
        if abs(worst[best] - grid.MAX_TRANSITION_NS) <= 0.01 * grid.MAX_TRANSITION_NS:
            return best, True
        below = [load for load in points if worst[load] < grid.MAX_TRANSITION_NS]
        above = [load for load in points if worst[load] >= grid.MAX_TRANSITION_NS]
        if below and above:
            low, high = max(below), min(above)
        else:
            low, high = sorted(sorted(points,
                                      key=lambda load: abs(worst[load] - grid.MAX_TRANSITION_NS))[:2])
        slope = (worst[high] - worst[low]) / (high - low)
        if slope <= 0:
            raise AlstaveError(f"{self.cell.name} {corner}: output slew does not grow with load")
        return low + (grid.MAX_TRANSITION_NS - worst[low]) / slope, False

    def static_figures(self, slews, loads):
        """Leakage of every input state and pin capacitance of every input, at each corner."""
        leak_requests, pin_requests = {}, {}
        for corner in self.corners:
            for state in _states(self.cell):
                leak_requests[(corner, state)] = Request("leakage", corner, state=state)
            for pin in self.cell.inputs:
                for edge in ("rise", "fall"):
                    pin_requests[(corner, pin, edge)] = self.pin_request(
                        corner, pin, edge, slews[corner], loads[corner])
        measured = self.simulate("static", list(leak_requests.values())
                                 + list(pin_requests.values()))
        for (corner, state), request in leak_requests.items():
            self.leakage[(corner, tuple(sorted(state)))] = measured[request].leakage
        results = {corner: CellCorner(self.cell.name, corner) for corner in self.corners}
        for corner, result in results.items():
            result.leakage = [(when_text(state), self.leakage[(corner, tuple(sorted(state)))])
                              for state in _states(self.cell)]
            vdd = self.corners[corner].vdd
            for pin in self.cell.inputs:
                result.pin_capacitance[pin] = tuple(
                    self.capacitance(measured[pin_requests[(corner, pin, edge)]],
                                     pin_requests[(corner, pin, edge)])
                    for edge in ("rise", "fall"))
        return results

    def pin_request(self, corner, pin, edge, slews, loads):
        """The transient whose input charge gives a pin's capacitance for one input edge.

        A pin behind a transmission gate is measured at the chain's own tap slew, with the
        charge counted up to its 50 % point, because the stored charge that follows arrives
        after the driving tap has crossed its delay threshold.
        """
        if pin in self.cell.shielded:
            slew = self.tap_slews[corner][edge]
        else:
            slew = slews[min(2, len(slews) - 1)]
        arc = next((arc for arc in self.cell.arcs if arc.related == pin), None)
        if arc is None:
            return self.quiet_request(corner, pin, edge, slew, loads[1])
        request = self.delay_request(corner, arc, edge, slew, loads[1])
        return replace(request, kind="pincap", to_middle=pin in self.cell.shielded)

    def quiet_request(self, corner, pin, edge, slew, load):
        """An edge on a pin with no arc, such as a select, with every other input low."""
        state = tuple((other, 0) for other in self.cell.inputs if other != pin)
        output = next(iter(self.cell.outputs))
        level = logic.evaluate(self.cell.outputs[output], dict(state, **{pin: 0}))
        if level != logic.evaluate(self.cell.outputs[output], dict(state, **{pin: 1})):
            raise AlstaveError(f"{self.cell.name}: {pin} has no arc but moves {output}")
        output_edge = "rise" if level else "fall"
        return Request("pincap", corner, pin, output, edge, output_edge, round(slew, 9),
                       round(load, 9), round(self._stop(corner, output_edge, slew, load), 6), state)

    def capacitance(self, measurement, request):
        """Input charge over the swing, or over half of it when counted to the 50 % point."""
        vdd = self.corners[request.corner].vdd
        return measurement.input_charge / (vdd / 2 if request.to_middle else vdd)

    def index_points(self, corner):
        """The kit's slew and load points for this cell at a corner."""
        if self.cell.kit:
            return kitlib.cell_index(kit_liberty_at(corner), self.cell.kit_twin)
        return kitlib.cell_index(kit_liberty(self.process), self.cell.kit_twin)

    def characterise(self):
        kit_index = {corner: self.index_points(corner) for corner in self.corners}
        start_loads = {corner: loads for corner, (_, loads) in kit_index.items()}
        if self.cell.kit:
            # the kit's own grid, uncapped, so that signoff compares at the kit's points
            slews = {corner: list(kit_index[corner][0]) for corner in self.corners}
            max_loads = self.find_max_loads(slews, start_loads)
            loads = {corner: list(kit_index[corner][1]) for corner in self.corners}
        else:
            slews = {corner: grid.slew_axis(kit_index[corner][0]) for corner in self.corners}
            max_loads = self.find_max_loads(slews, start_loads)
            loads = {corner: grid.load_axis(kit_index[corner][1], max_loads[corner])
                     for corner in self.corners}
        self.choose_side_states(slews, loads)
        results = self.static_figures(slews, loads)

        # grid, then points between grid points until they agree
        refining = set(self.corners)
        errors = {}
        for round_ in range(grid.MAX_REFINE_ROUNDS + 1):
            requests, probes = [], {}
            for corner in sorted(refining):
                requests += self.grid_requests(corner, slews[corner], loads[corner])
                probes[corner] = [(x, y) for _, _, x, y in grid.probe_points(slews[corner],
                                                                           loads[corner])]
                requests += self.grid_requests(corner, slews[corner], loads[corner], probes[corner])
            self.simulate(f"grid_{round_}", requests)
            for corner in sorted(refining):
                errors[corner] = self._between_errors(corner, slews[corner], loads[corner],
                                                      probes[corner])
                misses = grid.misses(errors[corner])
                if not misses:
                    refining.discard(corner)
                elif round_ < grid.MAX_REFINE_ROUNDS:
                    slews[corner], loads[corner] = grid.refine(slews[corner], loads[corner], misses)
            if not refining:
                break

        for corner, result in results.items():
            result.arcs = [self._arc_tables(corner, arc, slews[corner], loads[corner])
                           for arc in self.cell.arcs]
            result.max_capacitance = {pin: min(max_loads[corner], loads[corner][-1])
                                      for pin in self.cell.outputs}
            result.table_entries = len(slews[corner]) * len(loads[corner]) * len(self.cell.arcs) * 2
            error, allowed, name, _, _, x, y = errors[corner][0]
            result.worst_between = (error, allowed, name, x, y)
            result.misses = signoff_misses(grid.misses(errors[corner]))
            if self.cell.name == INPUT_STAGE:
                # a setting whose delay does not grow would make two settings alike
                result.misses += settings.falling_steps(result.arcs)
        return results

    def retable(self, axes):
        """Tables on fixed axes, with the grid and one round of between-point probes and no
        refinement, for each corner.

        axes maps a corner to its slews, loads and max_capacitance. The load search still
        runs, because its transition model sets the stop times, but its load is not used.
        """
        slews = {corner: list(axes[corner][0]) for corner in self.corners}
        loads = {corner: list(axes[corner][1]) for corner in self.corners}
        self.find_max_loads(slews, loads)
        self.choose_side_states(slews, loads)
        results = self.static_figures(slews, loads)
        requests, probes = [], {}
        for corner in sorted(self.corners):
            requests += self.grid_requests(corner, slews[corner], loads[corner])
            probes[corner] = [(x, y) for _, _, x, y in grid.probe_points(slews[corner],
                                                                       loads[corner])]
            requests += self.grid_requests(corner, slews[corner], loads[corner], probes[corner])
        self.simulate("grid", requests)
        for corner, result in results.items():
            errors = self._between_errors(corner, slews[corner], loads[corner], probes[corner])
            result.arcs = [self._arc_tables(corner, arc, slews[corner], loads[corner])
                           for arc in self.cell.arcs]
            result.max_capacitance = {pin: axes[corner][2] for pin in self.cell.outputs}
            result.table_entries = len(slews[corner]) * len(loads[corner]) * len(self.cell.arcs) * 2
            error, allowed, name, _, _, x, y = errors[0]
            result.worst_between = (error, allowed, name, x, y)
            result.misses = signoff_misses(grid.misses(errors))
        return results

    def _between_errors(self, corner, index_1, index_2, probes):
        errors = []
        for arc in self.cell.arcs:
            tables = self._arc_tables(corner, arc, index_1, index_2)
            measured = {(x, y): self._named_figures(corner, arc, x, y) for x, y in probes}
            named = {name: getattr(tables, name) for name in
                     ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
            errors += grid.between_errors(index_1, index_2, named, measured)
        errors.sort(key=lambda error: -error[0] / error[1])
        return errors

    def _energy(self, measurement, request):
        corner = self.corners[request.corner]
        window = request.stop - DELAY_START_NS
        final = dict(request.state)
        final[request.pin] = 1 if request.input_edge == "rise" else 0
        leak = self.leakage[(request.corner, tuple(sorted(final.items())))]
        energy = measurement.supply_energy - leak * window * 1e-6  # nW times ns in pJ
        # the load's share is what VPWR gave it by the stop time, which can fall short of C VDD^2
        # by the 2 % left of the swing on a large load
        if request.output_edge == "rise":
            energy -= request.load * corner.vdd * measurement.output_swing
        return energy

    def _named_figures(self, corner, arc, x, y):
        figures = {}
        for input_edge in ("rise", "fall"):
            request = self.delay_request(corner, arc, input_edge, x, y)
            measurement = self.cache[request]
            edge = request.output_edge
            figures[f"cell_{edge}"] = measurement.delay
            figures[f"{edge}_transition"] = measurement.transition
        return figures

    def _arc_tables(self, corner, arc, index_1, index_2):
        tables = {}
        for input_edge in ("rise", "fall"):
            delay, transition, power = [], [], []
            output_edge = None
            for x in index_1:
                delay_row, transition_row, power_row = [], [], []
                for y in index_2:
                    request = self.delay_request(corner, arc, input_edge, x, y)
                    output_edge = request.output_edge
                    measurement = self.cache[request]
                    delay_row.append(measurement.delay)
                    transition_row.append(measurement.transition)
                    power_row.append(self._energy(measurement, request))
                delay.append(delay_row)
                transition.append(transition_row)
                power.append(power_row)
            tables[f"cell_{output_edge}"] = delay
            tables[f"{output_edge}_transition"] = transition
            tables[f"{output_edge}_power"] = power
        return ArcTables(arc.related, arc.pin, arc.sense, arc.when, list(index_1), list(index_2),
                         **tables, kind=arc.kind)


def characterise(cell_name, corners, run_root, root=Path(".")):
    return Characteriser(cell_name, corners, run_root, root).characterise()
