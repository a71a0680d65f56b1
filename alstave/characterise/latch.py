import math
from dataclasses import dataclass, field, replace

from alstave import AlstaveError, kitlib, waveform
from alstave.characterise import grid
from alstave.characterise.engine import DELAY_START_NS, CellCorner, Characteriser, Request
from alstave.kit import kit_liberty, kit_liberty_at
from alstave.spice import SpiceError, number

QUIET_NS = 0.1  # inputs hold still this long after the operating point
PREPARE_SLEW_NS = 0.01  # the edges that set a trial up, at the kit's smallest slew
PREPARE_NS = 0.3  # between preparing edges, for the store and Q_N to settle
SETTLE_NS = 0.5  # from the end of GATE_N's closing ramp to the start of the check window
KEEP_NS = 1.0  # length of the check window
BAND = 0.1  # Q_N within 10 % of the supply of its rail counts as there
DEGRADE_PCT = 10  # violation_delay_degrade_pct, as the kit writes it
# A static store's supply current settles over hundreds of microseconds, through nodes that
# only leakage charges, so a held state runs that long in steps that grow to a twentieth of it
HELD_SETTLE_NS = 1e6  # from the last edge to the end of a held state's leakage reading
HELD_AVERAGE = 0.1  # share of that time over which the supply power is averaged
HELD_STEPS = 20
BISECTION_STEPS = 12
BRACKET_MARGIN_NS = 0.3
CONSTRAINTS = ("setup", "hold")
# A dynamic store follows its own output, so its setup, hold and pulse width change with the load
# on that output, and a constraint table has no load axis. Our own latch takes each constraint as
# the worst over these loads, and the last one bounds max_capacitance. Q_N drives one thermenc_1
# input in the product.
CONSTRAINT_LOADS_PF = (0.0, 0.001, 0.0025, 0.005)


@dataclass(frozen=True)
class Sequence(Request):
    """A request whose inputs follow a piecewise-linear sequence rather than one ramp."""
    purpose: str = ""  # edge, gate, held, setup, hold or pulse
    gap: float = 0.0  # ns: setup or hold separation of the 50 % points, or pulse width
    other_slew: float = 0.0  # ns: slew of D in a setup or hold trial
    level: int = 0  # D after the trial's data edge, or the level held in a leakage state
    stored: int = 0  # level in the store before the trial
    settle: float = 0.0  # ns from a flip-flop's loading clock edge to its next timed edge


@dataclass
class ConstraintTables:
    kind: str  # setup_rising, hold_rising or min_pulse_width
    pin: str
    related: str
    index_1: list  # related pin transition
    index_2: list  # constrained pin transition; empty for a pulse width
    rise: list = field(default_factory=list)  # rise_constraint rows: D rising, or a high pulse
    fall: list = field(default_factory=list)
    output: str = ""  # related_output_pin of a pulse width


# TRIAL VERDICTS

def in_band(low, high, target, vdd):
    """Q_N stayed within BAND of the rail it should stand at, over the whole window."""
    rail = vdd if target else 0.0
    return max(abs(low - rail), abs(high - rail)) <= BAND * vdd


def degraded(delay, reference):
    # a slow input edge can give a negative reference delay, so the push-out is taken on its size
    return delay - reference > DEGRADE_PCT / 100 * abs(reference)


def judge(window, delay, timed, target, vdd, reference):
    """A trial passes when Q_N kept its band and, where a delay is timed, crossed and was pushed
    out by no more than the degradation that the constraint groups name."""
    if not in_band(*window, target, vdd):
        return False
    if not timed:
        return True
    return delay is not None and not degraded(delay, reference)


@dataclass
class Search:
    """Bisection between a gap that fails and one that passes."""
    failing: float
    passing: float
    reference: float = math.nan  # delay at the passing end of the bracket, ns
    steps: int = 0

    @property
    def middle(self):
        return (self.failing + self.passing) / 2

    def update(self, gap, passed):
        if passed:
            self.passing = gap
        else:
            self.failing = gap
        self.steps += 1


def open_bracket(name, short, long, run_dir):
    """Both ends of a bracket are simulated first; only a failing short end and a passing long
    end open a search."""
    if short and long:
        raise SpiceError(run_dir, f"{name}: both ends of the bracket pass")
    if not short and not long:
        raise SpiceError(run_dir, f"{name}: both ends of the bracket fail")
    if short:
        raise SpiceError(run_dir, f"{name}: the short end passes and the long end fails")


# WAVEFORMS

def _wave(start, *edges):
    """PWL points in ns and shares of the supply, from a start level and edges in time order."""
    points = [(0.0, start)]
    for edge in edges:
        for time, level in edge:
            if time <= points[-1][0]:
                raise AlstaveError(f"input sequence steps back in time at {time:.4g} ns")
            points.append((time, level))
    return points


def timeline(request, shape=waveform.RAMP, data_pin="D", gate_pin="GATE_N"):
    """Input waveforms and measure windows of a sequence, in ns and shares of the supply."""
    def lead(slew):  # from the start of an edge to its 50 % point
        return shape.middle * slew

    def tail(slew):
        return (shape.span - shape.middle) * slew

    purpose = request.purpose
    new, old = request.level, 1 - request.level
    plan = {"begin": None, "window": None, "edge": None}

    if purpose == "held":
        # the store is written through the open latch, which then closes before D moves
        close = QUIET_NS + lead(PREPARE_SLEW_NS)
        moved = close + PREPARE_NS
        plan["waves"] = {data_pin: _wave(request.stored, shape.edge(moved, PREPARE_SLEW_NS,
                                                                    request.stored, new)),
                         gate_pin: _wave(0, shape.edge(close, PREPARE_SLEW_NS, 0, 1))}
        plan["stop"] = moved + HELD_SETTLE_NS
        return plan

    if purpose in ("setup", "hold"):
        slew, other = request.slew, request.other_slew
        data, gate = 0.0, request.gap if purpose == "setup" else -request.gap
        shift = QUIET_NS - min(data - lead(other), gate - lead(slew))
        data, gate = data + shift, gate + shift
        waves = {data_pin: _wave(old, shape.edge(data, other, old, new)),
                 gate_pin: _wave(0, shape.edge(gate, slew, 0, 1))}
        last = max(data + tail(other), gate + tail(slew))
        if purpose == "setup":
            plan["window"] = (gate + tail(slew) + SETTLE_NS, gate + tail(slew) + SETTLE_NS + KEEP_NS)
            plan["edge"] = {"pin": data_pin, "after": data - lead(other) - 1e-3}
        else:
            plan["window"] = (QUIET_NS, last + SETTLE_NS + KEEP_NS)
        plan["stop"] = plan["window"][1]
        plan["waves"] = waves
        return plan

    # edge, gate and pulse: the store holds the old level and D has moved before GATE_N falls
    slew = request.slew
    close = QUIET_NS + lead(PREPARE_SLEW_NS)
    moved = close + PREPARE_NS
    fall = moved + PREPARE_NS + lead(slew)
    closing = shape.edge(close, PREPARE_SLEW_NS, 0, 1)
    if purpose == "gate":
        # GATE_N's own edges, with D at the stored level, so Q_N holds still
        if request.input_edge == "rise":
            gate = _wave(0, shape.edge(QUIET_NS + lead(slew), slew, 0, 1))
            plan["begin"] = QUIET_NS
        else:
            gate = _wave(0, closing, shape.edge(fall, slew, 1, 0))
            plan["begin"] = fall - lead(slew)
        plan["waves"] = {data_pin: _wave(request.stored), gate_pin: gate}
        plan["stop"] = request.stop
        return plan
    data = _wave(old, shape.edge(moved, PREPARE_SLEW_NS, old, new))
    if purpose == "pulse":
        # below the edge's own length the two edges overlap and the pulse no longer reaches the rail
        pulse = waveform.superpose(1, [(fall, slew, 1, 0), (fall + request.gap, slew, 0, 1)], shape)
        gate = _wave(0, closing, pulse)
        end = fall + request.gap + tail(slew)
        plan["window"] = (end + SETTLE_NS, end + SETTLE_NS + KEEP_NS)
        plan["stop"] = plan["window"][1]
    else:
        gate = _wave(0, closing, shape.edge(fall, slew, 1, 0))
        plan["begin"] = fall - lead(slew)
        plan["stop"] = request.stop
    plan["edge"] = {"pin": gate_pin, "after": fall - lead(slew) - 1e-3}
    plan["waves"] = {data_pin: data, gate_pin: gate}
    return plan


def edge_offset(shape=waveform.RAMP):
    """Time from the start of a sequence to the start of GATE_N's measured fall, in ns."""
    return QUIET_NS + shape.middle * PREPARE_SLEW_NS + 2 * PREPARE_NS


def read_trial(record, run_dir, timed):
    """Low and high of Q_N in the window, and the delay if the trial times one and Q_N crossed.

    A capture that fails leaves the delay measure without a crossing. Those are the only ngspice
    errors a trial may carry."""
    others = [line for line in record.errors if "delay" not in line]
    if others:
        raise SpiceError(run_dir, f"{record.key}: ngspice error: {others[0]}")
    window = (number(record, "low", run_dir, strict=False),
              number(record, "high", run_dir, strict=False))
    if not timed or record.errors:
        return window, None
    return window, number(record, "delay", run_dir) * 1e9


class LatchCharacteriser(Characteriser):
    """Delay tables, constraints, pulse width, capacitance, leakage and power of a latch whose
    enable is GATE_N low."""

    def __init__(self, cell_name, corners, run_root, root=None):
        super().__init__(cell_name, corners, run_root, *(() if root is None else (root,)))
        if not self.cell.latch:
            raise AlstaveError(f"{self.cell.name} is not a latch")
        self.data_arc, self.edge_arc = self.cell.arcs
        self.data, self.gate, self.inverted = latch_pins(self.cell)
        self.output = next(iter(self.cell.outputs))
        self.constraint_loads = {}
        self.searches = 0

    # REQUESTS

    def candidate_states(self, arc):
        if arc.side:
            return [arc.side]
        return [()]

    def delay_request(self, corner, arc, input_edge, slew, load, state=None):
        if arc.kind != "falling_edge":
            return super().delay_request(corner, arc, input_edge, slew, load, state)
        # the loop's edge names the output's edge; the enable always opens with a fall
        output_edge = input_edge
        new = int(output_edge == "rise") ^ self.inverted
        stop = edge_offset(self.shape) + self._stop(corner, output_edge, slew, load)
        return Sequence("delay", corner, arc.related, arc.pin, "fall", output_edge, round(slew, 9),
                        round(load, 9), round(stop, 6), ((self.data, new),), purpose="edge",
                        level=new, stored=1 - new)

    def _extra_lines(self, requests):
        if self.cell.storage and any(getattr(request, "purpose", "") == "held"
                                     for request in requests):
            return [f"Vhold xdut.{self.cell.storage} 0 pwl(0 0 1n 0 2n 0)"]
        return []

    def _template_record(self, key, request):
        if not isinstance(request, Sequence):
            return super()._template_record(key, request)
        if request.purpose == "held" and self.cell.storage:
            record = super()._template_record(key, request)
            record["holds"] = [("hold", request.stored * self.corners[request.corner].vdd)]
            return record
        vdd = self.corners[request.corner].vdd
        plan = self.timeline(request)
        record = {
            "key": key,
            "template": "sequence.sp.j2",
            "waves": [(pin.lower(), [(time * 1e-9, level * vdd) for time, level in points])
                      for pin, points in plan["waves"].items()],
            "output": self.output.lower(),
            "load": request.load * 1e-12,
            "stop": plan["stop"] * 1e-9,
            "step": self._sequence_step(request) * 1e-9,
            "pin": (plan["edge"] or {"pin": request.pin or self.gate})["pin"].lower(),
            "begin": None if plan["begin"] is None else plan["begin"] * 1e-9,
            "window": None if plan["window"] is None else [t * 1e-9 for t in plan["window"]],
            "edge": None,
        }
        if request.purpose == "held":
            record["leak"] = [pin.lower() for pin in plan["waves"]]
            record["leak_from"] = plan["stop"] * (1 - HELD_AVERAGE) * 1e-9
            record["max_step"] = plan["stop"] / HELD_STEPS * 1e-9
        if plan["edge"]:
            rising = request.output_edge == "rise"
            data_edge = "rise" if request.level else "fall"
            record.update(
                edge={"after": plan["edge"]["after"] * 1e-9, "slew": request.purpose == "edge"},
                input_edge=self._trigger_edge(plan["edge"]["pin"], data_edge),
                output_edge=request.output_edge,
                middle=vdd / 2,
                slew_from=(0.2 if rising else 0.8) * vdd,
                slew_to=(0.8 if rising else 0.2) * vdd,
            )
        return record

    def timeline(self, request):
        return timeline(request, self.shape, self.data, self.gate)

    def _trigger_edge(self, pin, data_edge):
        return "fall" if pin == self.gate else data_edge

    def _sequence_step(self, request):
        # the preparing edges are breakpoints of the sources, so only the timed edges set the step
        if request.purpose == "edge":
            return self._step(request)
        slews = [slew for slew in (request.slew, request.other_slew) if slew]
        if not slews:
            return 0.005
        return min(max(min(slews) * self.shape.span / 20, 0.0005), 0.005)

    def _settled(self, request, record, run_dir):
        if isinstance(request, Sequence) and request.purpose != "edge":
            return True
        return super()._settled(request, record, run_dir)

    def _read(self, request, record, run_dir):
        if isinstance(request, Sequence) and request.purpose == "held" and not self.cell.storage:
            # the output must still show the stored level when the leakage is read
            vdd = self.corners[request.corner].vdd
            end = number(record, "outend", run_dir)
            expected = (request.stored ^ self.inverted) * vdd
            if abs(end - expected) > BAND * vdd:
                raise SpiceError(run_dir, f"{record.key}: {self.output} ends at {end:.4g} V in a "
                                 f"held state that stores {request.stored}")
        if not isinstance(request, Sequence) or request.purpose in ("edge", "held"):
            return super()._read(request, record, run_dir)
        return record

    def _energy(self, measurement, request):
        if not isinstance(request, Sequence):
            return super()._energy(measurement, request)
        # the supply charge is integrated from the start of GATE_N's fall
        moved = replace(request, stop=request.stop - edge_offset(self.shape) + DELAY_START_NS)
        return super()._energy(measurement, replace(moved, pin=self.gate,
                                                     state=((self.data, request.level),)))

    def _trial(self, purpose, corner, related_slew, constrained_slew, level, gap, load=None):
        new = level
        load = self.constraint_loads[corner][0] if load is None else load
        # setup and pulse trials write the new level, hold trials must keep the old one
        target = (new if purpose in ("setup", "pulse") else 1 - new) ^ self.inverted
        return Sequence("sequence", corner, self.data if purpose != "pulse" else self.gate,
                        self.output,
                        "rise" if new else "fall", "rise" if target else "fall",
                        round(related_slew, 9), round(load, 9), 0.0, (),
                        purpose=purpose, gap=round(gap, 9), other_slew=round(constrained_slew, 9),
                        level=new, stored=1 - new)

    # STATIC FIGURES

    def static_figures(self, slews, loads):
        """Leakage of every state, data pin capacitance with the latch open, and enable
        capacitance and internal energy with the output still."""
        data, gate_pin = self.data, self.gate
        transparent, held, gate = {}, {}, {}
        for corner in self.corners:
            for level in (0, 1):
                transparent[(corner, level)] = Request("leakage", corner,
                                                       state=((data, level), (gate_pin, 0)))
                for stored in (0, 1):
                    held[(corner, level, stored)] = Sequence(
                        "leakage", corner, state=((data, level), (gate_pin, 1)), purpose="held",
                        level=level, stored=stored)
            for slew in slews[corner]:
                for edge in ("rise", "fall"):
                    for stored in (0, 1):
                        ramp = slew * self.shape.span
                        begin = QUIET_NS if edge == "rise" else edge_offset(self.shape)
                        gate[(corner, slew, edge, stored)] = Sequence(
                            "sequence", corner, gate_pin, self.output, edge,
                            "fall" if stored else "rise", round(slew, 9), 0.0,
                            round(begin + ramp + 1.0, 6), purpose="gate", level=stored,
                            stored=stored)
        measured = self.simulate("static", list(transparent.values()) + list(gate.values()))
        # a dynamic store floats in these states, so a source holds it at its rail; a static one
        # is written by a sequence and read once it has settled
        measured.update(self.simulate("held_leakage", list(held.values())))
        pins = {(corner, edge): self.pin_request(corner, data, edge, slews[corner], loads[corner])
                for corner in self.corners for edge in ("rise", "fall")}
        charges = self.simulate("pin_capacitance", list(pins.values()))

        results = {corner: CellCorner(self.cell.name, corner) for corner in self.corners}
        for corner, result in results.items():
            vdd = self.corners[corner].vdd
            for level in (0, 1):
                value = measured[transparent[(corner, level)]].leakage
                self.leakage[self._open_state(corner, level)] = value
                result.leakage.append((self._when(level, 0, level ^ self.inverted), value))
                for stored in (0, 1):
                    value = measured[held[(corner, level, stored)]].leakage
                    result.leakage.append((self._when(level, 1, stored ^ self.inverted), value))
            x = slews[corner][min(2, len(slews[corner]) - 1)]
            result.pin_capacitance[data] = tuple(self.capacitance(charges[pins[(corner, edge)]],
                                                                 pins[(corner, edge)])
                                                for edge in ("rise", "fall"))
            capacitance, power = {}, {"rise": [], "fall": []}
            for edge in ("rise", "fall"):
                values, energies = [], []
                for slew in slews[corner]:
                    charge, energy = [], []
                    for stored in (0, 1):
                        request = gate[(corner, slew, edge, stored)]
                        record = measured[request]
                        value = number(record, "input_charge", self.run_root)
                        charge.append(-value if edge == "rise" else value)
                        supply = -number(record, "supply_charge", self.run_root) * vdd * 1e12
                        leak = self.leakage[self._open_state(corner, stored)]
                        window = request.stop - (QUIET_NS if edge == "rise" else edge_offset(self.shape))
                        energy.append(supply - leak * window * 1e-6)
                    values.append(sum(charge) / len(charge))
                    energies.append(sum(energy) / len(energy))
                if min(values) <= 0:
                    raise AlstaveError(f"{self.cell.name} {corner}: {gate_pin} {edge} draws charge "
                                       f"of the wrong sign")
                capacitance[edge] = values[slews[corner].index(x)] * 1e12 / vdd
                power[edge] = energies
            result.pin_capacitance[gate_pin] = (capacitance["rise"], capacitance["fall"])
            result.input_power = {gate_pin: (list(slews[corner]), power["rise"], power["fall"])}
        return results

    def _open_state(self, corner, level):
        """Key of the leakage with the latch open and its data pin at level."""
        return (corner, tuple(sorted(((self.data, level), (self.gate, 0)))))

    def _when(self, data, gate, output):
        return "&".join([("" if data else "!") + self.data, ("" if gate else "!") + self.gate,
                         ("" if output else "!") + self.output])

    # CONSTRAINTS

    def _constraint_index(self, corner):
        """The kit's related and constrained slews. Our own cells stop at max_transition, ending
        on it, and where that leaves two points their middle is added; a kit cell keeps the kit's
        points at its corner, so that its tables compare point by point."""
        if self.cell.kit:
            return kitlib.constraint_index(kit_liberty_at(corner), self.cell.kit_twin)
        axes = []
        for axis in kitlib.constraint_index(kit_liberty(self.process), self.cell.kit_twin):
            points = grid.slew_axis(axis)
            if len(points) == 2:
                points.insert(1, round(sum(points) / 2, 6))
            axes.append(points)
        return tuple(axes)

    def purposes(self):
        """Searched constraints, each with whether it runs over the constrained pin's slews."""
        return (("setup", True), ("hold", True), ("pulse", False))

    def timed(self, purpose):
        """Whether a trial's delay counts, besides its output level."""
        return purpose != "hold"

    def _bracket(self, purpose, related, constrained):
        ramps = (related + constrained) * self.shape.span / 2
        if purpose == "setup":
            return -ramps - BRACKET_MARGIN_NS, ramps + BRACKET_MARGIN_NS + 0.5
        if purpose == "hold":
            return -ramps - BRACKET_MARGIN_NS - 0.5, ramps + BRACKET_MARGIN_NS
        return 0.0, related * self.shape.span + 1.0

    def search_constraints(self, indexes, loads=None):
        """Every constraint and pulse width by bisection, at every point and load of every corner
        in one session per step. indexes maps a corner to its related and constrained slews, and
        loads a corner to its loads on the output (default: constraint_loads). The searches are
        keyed by corner, purpose, related slew, constrained slew, data level and load."""
        loads = loads or self.constraint_loads
        brackets = {}
        for corner in self.corners:
            related_axis, constrained_axis = indexes[corner]
            for purpose, both in self.purposes():
                for x in related_axis:
                    for y in (constrained_axis if both else (0.0,)):
                        for level in (1, 0):
                            for load in loads[corner]:
                                brackets[(corner, purpose, x, y, level, load)] = \
                                    self._bracket(purpose, x, y)

        ends = {(key, end): self._trial(key[1], key[0], key[2], key[3], key[4], gap, key[5])
                for key, gaps in brackets.items() for end, gap in zip(("short", "long"), gaps)}
        run_dir, records = self._trial_session("bracket", list(ends.values()))
        searches = {}
        for key, (short, long) in brackets.items():
            corner, purpose, x, y, level, load = key
            vdd = self.corners[corner].vdd
            timed = self.timed(purpose)
            long_window, reference = read_trial(records[ends[(key, "long")]], run_dir, timed)
            long_ok = judge(long_window, reference, timed, _target(ends[(key, "long")]), vdd,
                            reference)
            short_window, delay = read_trial(records[ends[(key, "short")]], run_dir, timed)
            short_ok = judge(short_window, delay, timed, _target(ends[(key, "short")]), vdd,
                             reference)
            open_bracket(f"{self.cell.name} {corner} {purpose} at slews {x} and {y} ns, "
                         f"{self.data} {'rising' if level else 'falling'}, "
                         f"{load * 1000:g} fF on {self.output}", short_ok, long_ok, run_dir)
            searches[key] = Search(short, long, reference if timed else math.nan)

        for step in range(BISECTION_STEPS):
            requests = {key: self._trial(key[1], key[0], key[2], key[3], key[4], search.middle,
                                         key[5])
                        for key, search in searches.items()}
            run_dir, records = self._trial_session(f"bisect_{step:02d}", list(requests.values()))
            for key, request in requests.items():
                timed = self.timed(key[1])
                window, delay = read_trial(records[request], run_dir, timed)
                passed = judge(window, delay, timed, _target(request), self.corners[key[0]].vdd,
                               searches[key].reference)
                searches[key].update(request.gap, passed)
        return searches

    def _trial_session(self, purpose, requests):
        run_dir, records = self._session(purpose, requests)
        self._write_csv(run_dir, records)
        return run_dir, records

    def setup_hold_tables(self, state, corner, related_axis, constrained_axis):
        """setup_rising and hold_rising of the data pin, rise_constraint for a rising data edge."""
        tables = []
        for purpose, kind in (("setup", "setup_rising"), ("hold", "hold_rising")):
            table = ConstraintTables(kind, self.data, self.gate, list(related_axis),
                                     list(constrained_axis))
            for level, rows in ((1, table.rise), (0, table.fall)):
                for x in related_axis:
                    rows.append([worst(state, corner, purpose, x, y, level)
                                 for y in constrained_axis])
            tables.append(table)
        return tables

    def pulse_widths(self, state, corner, purpose, related_axis):
        """The kit states no pulse shorter than its own edge, which a pulse must span to reach
        the rail, and either stored level must be written."""
        return [max(max(worst(state, corner, purpose, x, 0.0, level) for level in (0, 1)),
                    x * self.shape.span) for x in related_axis]

    def constraint_tables(self, state, indexes):
        tables = {}
        for corner in self.corners:
            related_axis, constrained_axis = indexes[corner]
            pulse = ConstraintTables("min_pulse_width", self.gate, self.gate, list(related_axis),
                                     [], output=self.output)
            pulse.fall = self.pulse_widths(state, corner, "pulse", related_axis)
            tables[corner] = self.setup_hold_tables(state, corner, related_axis,
                                                    constrained_axis) + [pulse]
        return tables

    def characterise(self):
        for corner in self.corners:
            _, loads = self.index_points(corner)
            # a kit cell's tables compare with the kit's, which are taken at its smallest load
            self.constraint_loads[corner] = (loads[0],) if self.cell.kit else CONSTRAINT_LOADS_PF
        results = super().characterise()
        indexes = {corner: self._constraint_index(corner) for corner in self.corners}
        state = self.search_constraints(indexes)
        tables = self.constraint_tables(state, indexes)
        for corner, result in results.items():
            result.constraints = tables[corner]
            if not self.cell.kit:
                heaviest = max(self.constraint_loads[corner])
                result.max_capacitance = {pin: min(load, heaviest)
                                          for pin, load in result.max_capacitance.items()}
        return results


def latch_pins(cell):
    """Data pin, enable pin and whether the output is the inverted state, from the latch group."""
    state, inverted, data, enable = cell.latch
    if not enable.startswith("!") or not enable[1:].isidentifier():
        raise AlstaveError(f"{cell.name}: the latch method covers an enable that is active low, "
                           f"not {enable!r}")
    function = next(iter(cell.outputs.values()))
    if function not in (state, inverted):
        raise AlstaveError(f"{cell.name}: output function {function!r} is neither {state} nor "
                           f"{inverted}")
    return data, enable[1:], int(function == inverted)


def worst(state, corner, purpose, related, constrained, level):
    """The longest passing end over the loads searched at one point."""
    found = [search.passing for key, search in state.items()
             if key[:5] == (corner, purpose, related, constrained, level)]
    if not found:
        raise AlstaveError(f"no {purpose} search at {corner}, slews {related} and {constrained} "
                           f"ns, data level {level}")
    return max(found)


def _target(request):
    """Level Q_N must stand at in the check window of a trial."""
    return 1 if request.output_edge == "rise" else 0

