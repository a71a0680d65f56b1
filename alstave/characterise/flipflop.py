from dataclasses import replace

from alstave import AlstaveError, waveform
from alstave.characterise.engine import (DELAY_START_NS, SETTLED_FRACTION, CellCorner,
                                         Characteriser, Request)
from alstave.characterise.latch import (HELD_SETTLE_NS, KEEP_NS, PREPARE_NS, PREPARE_SLEW_NS,
                                        QUIET_NS, SETTLE_NS, ConstraintTables, LatchCharacteriser,
                                        Sequence, _wave)
from alstave.spice import SpiceError, number

CLOCK_LEAD_NS = PREPARE_NS  # data settled at least this long before a timed clock edge starts
LOADED_SETTLE_NS = 1.0  # clock to output at the slowest corner, ahead of the output's own edge
QUIET_SETTLE_NS = 1.0  # after an edge that leaves the output still, for its charge to flow
PULSES = {"pulse_high": "rise", "pulse_low": "fall"}  # searched pulse, and its Liberty table


def flop_pins(cell):
    """Data pin and clock pin from the ff group; the clock must be rising-edge."""
    state, _, data, clock = cell.flop
    if not clock.isidentifier() or not data.isidentifier():
        raise AlstaveError(f"{cell.name}: the flip-flop method covers a rising-edge clock and a "
                           f"single data pin, not clocked_on {clock!r}, next_state {data!r}")
    if next(iter(cell.outputs.values())) != state:
        raise AlstaveError(f"{cell.name}: the output must be the state {state}")
    return data, clock


def flop_timeline(request, shape=waveform.RAMP, data_pin="D", clock_pin="CLK"):
    """Input waveforms and measure windows of a flip-flop sequence, in ns and shares of the
    supply. Every sequence but a low pulse starts with a clock pulse that stores the old level."""
    def lead(slew):
        return shape.middle * slew

    def tail(slew):
        return (shape.span - shape.middle) * slew

    def span(slew):
        return shape.span * slew

    purpose = request.purpose
    new, old = request.level, 1 - request.level
    plan = {"begin": None, "window": None, "edge": None}
    load_rise = QUIET_NS + lead(PREPARE_SLEW_NS)
    load_fall = load_rise + PREPARE_NS
    loading = [shape.edge(load_rise, PREPARE_SLEW_NS, 0, 1),
               shape.edge(load_fall, PREPARE_SLEW_NS, 1, 0)]
    # a heavy load takes a while to reach the stored level, which the trial starts from
    ready = max(load_fall + tail(PREPARE_SLEW_NS) + PREPARE_NS, load_rise + request.settle)
    moved = ready + lead(PREPARE_SLEW_NS)  # middle of a preparing data edge
    data_settled = moved + tail(PREPARE_SLEW_NS)

    def timed_from(start):
        plan["edge"] = {"pin": clock_pin, "after": start - 1e-3}

    if purpose == "edge":
        # clock to output, with the data moved and settled before the clock edge starts
        if request.gap < CLOCK_LEAD_NS:
            raise AlstaveError(f"data edge {request.gap:.4g} ns before the clock edge starts: "
                               f"refused, it must settle at least {CLOCK_LEAD_NS} ns ahead")
        start = data_settled + request.gap
        plan["waves"] = {data_pin: _wave(old, shape.edge(moved, PREPARE_SLEW_NS, old, new)),
                         clock_pin: _wave(0, *loading, shape.edge(start + lead(request.slew),
                                                                  request.slew, 0, 1))}
        plan["begin"] = start
        plan["stop"] = request.stop
        timed_from(start)
        return plan

    if purpose == "setup":
        clock, data = request.slew, request.other_slew
        data_middle, clock_middle = 0.0, request.gap
        shift = ready - min(data_middle - lead(data), clock_middle - lead(clock))
        data_middle, clock_middle = data_middle + shift, clock_middle + shift
        plan["waves"] = {data_pin: _wave(old, shape.edge(data_middle, data, old, new)),
                         clock_pin: _wave(0, *loading, shape.edge(clock_middle, clock, 0, 1))}
        last = max(data_middle + tail(data), clock_middle + tail(clock))
        plan["window"] = (last + SETTLE_NS, last + SETTLE_NS + KEEP_NS)
        plan["stop"] = plan["window"][1]
        timed_from(clock_middle - lead(clock))
        return plan

    if purpose == "hold":
        # the opposite level settles and the clock takes it; the trial's own data edge returns
        # D to its level gap after the clock
        clock, data = request.slew, request.other_slew
        captured = old
        clock_middle, back_middle = 0.0, request.gap
        shift = data_settled + PREPARE_NS - min(clock_middle - lead(clock),
                                                back_middle - lead(data))
        clock_middle, back_middle = clock_middle + shift, back_middle + shift
        plan["waves"] = {data_pin: _wave(new, shape.edge(moved, PREPARE_SLEW_NS, new, captured),
                                         shape.edge(back_middle, data, captured, new)),
                         clock_pin: _wave(0, *loading, shape.edge(clock_middle, clock, 0, 1))}
        last = max(back_middle + tail(data), clock_middle + tail(clock))
        plan["window"] = (last + SETTLE_NS, last + SETTLE_NS + KEEP_NS)
        plan["stop"] = plan["window"][1]
        timed_from(clock_middle - lead(clock))
        return plan

    if purpose in PULSES:
        slew, width = request.slew, request.gap
        if purpose == "pulse_high":
            first = data_settled + PREPARE_NS + lead(slew)
            pulse = waveform.superpose(0, [(first, slew, 0, 1), (first + width, slew, 1, 0)], shape)
            clock = _wave(0, *loading, pulse)
            timed_from(first - lead(slew))
            data = _wave(old, shape.edge(moved, PREPARE_SLEW_NS, old, new))
        else:
            # the clock stays high after storing the old level, and D moves while the master holds
            high_moved = max(load_rise + tail(PREPARE_SLEW_NS) + PREPARE_NS,
                             load_rise + request.settle) + lead(PREPARE_SLEW_NS)
            first = high_moved + tail(PREPARE_SLEW_NS) + PREPARE_NS + lead(slew)
            pulse = waveform.superpose(1, [(first, slew, 1, 0), (first + width, slew, 0, 1)], shape)
            clock = _wave(0, loading[0], pulse)
            timed_from(first + lead(slew))
            data = _wave(old, shape.edge(high_moved, PREPARE_SLEW_NS, old, new))
        end = first + width + tail(slew)
        plan["waves"] = {data_pin: data, clock_pin: clock}
        plan["window"] = (end + SETTLE_NS, end + SETTLE_NS + KEEP_NS)
        plan["stop"] = plan["window"][1]
        return plan

    if purpose == "held":
        # the stored level is loaded, the clock goes to its held level, and then D moves
        held_clock = dict(request.state)[clock_pin]
        stored = request.stored
        edges = loading if not held_clock else loading[:1]
        plan["waves"] = {data_pin: _wave(stored, shape.edge(moved, PREPARE_SLEW_NS, stored, new)),
                         clock_pin: _wave(0, *edges)}
        plan["stop"] = moved + HELD_SETTLE_NS
        return plan

    if purpose in ("clocked", "quiet"):
        # one edge that leaves the output still: the clock with D at the stored level, or D
        # with the clock low
        slew, stored = request.slew, request.stored
        start = ready
        if purpose == "clocked":
            edge = (0, 1) if request.input_edge == "rise" else (1, 0)
            edges = loading if edge == (0, 1) else loading[:1]
            if edge == (1, 0):
                start = load_rise + tail(PREPARE_SLEW_NS) + PREPARE_NS
            plan["waves"] = {data_pin: _wave(stored),
                             clock_pin: _wave(0, *edges, shape.edge(start + lead(slew), slew, *edge))}
        else:
            plan["waves"] = {data_pin: _wave(old, shape.edge(start + lead(slew), slew, old, new)),
                             clock_pin: _wave(0, *loading)}
        plan["begin"] = start
        plan["stop"] = start + span(slew) + QUIET_SETTLE_NS
        return plan

    raise AlstaveError(f"no flip-flop sequence for {purpose!r}")


class FlipFlopCharacteriser(LatchCharacteriser):
    """Delay tables, setup, hold, pulse widths, capacitance, leakage and power of a flip-flop
    that stores its data pin on the clock's rising edge."""

    def __init__(self, cell_name, corners, run_root, root=None):
        Characteriser.__init__(self, cell_name, corners, run_root,
                               *(() if root is None else (root,)))
        if not self.cell.flop:
            raise AlstaveError(f"{self.cell.name} is not a flip-flop")
        (self.edge_arc,) = self.cell.arcs
        self.data, self.gate = flop_pins(self.cell)
        self.clock = self.gate
        self.inverted = 0
        self.output = next(iter(self.cell.outputs))
        self.constraint_loads = {}
        self.searches = 0

    # REQUESTS

    def timeline(self, request):
        return flop_timeline(request, self.shape, self.data, self.clock)

    def _trigger_edge(self, pin, data_edge):
        return "rise" if pin == self.clock else data_edge

    def _extra_lines(self, requests):
        return []

    def delay_request(self, corner, arc, input_edge, slew, load, state=None):
        if arc.kind != "rising_edge":
            raise AlstaveError(f"{self.cell.name}: no flip-flop arc of type {arc.kind}")
        # the loop's edge names the output's edge, which the new data level sets
        output_edge = input_edge
        new = int(output_edge == "rise")
        probe = Request("delay", corner, output_edge=output_edge, load=load)
        settle = LOADED_SETTLE_NS + 5 * self._expected_transition(probe)
        request = Sequence("delay", corner, arc.related, arc.pin, "rise", output_edge,
                           round(slew, 9), round(load, 9), 0.0, ((self.data, new),),
                           purpose="edge", gap=CLOCK_LEAD_NS, level=new, stored=1 - new,
                           settle=round(settle, 6))
        begin = self.timeline(request)["begin"]
        stop = begin - DELAY_START_NS + self._stop(corner, output_edge, slew, load)
        return replace(request, stop=round(stop, 6))

    def _settled(self, request, record, run_dir):
        if isinstance(request, Sequence) and request.purpose == "edge":
            vdd = self.corners[request.corner].vdd
            start = number(record, "outstart", run_dir, strict=False)
            if abs(start - request.stored * vdd) > SETTLED_FRACTION * vdd:
                return False
        return super()._settled(request, record, run_dir)

    def _longer(self, request):
        """A clock-to-output transient with twice the wait for the stored level and twice the
        time after the clock edge."""
        if not (isinstance(request, Sequence) and request.purpose == "edge"):
            return super()._longer(request)
        begin = self.timeline(request)["begin"]
        waited = replace(request, settle=round(2 * request.settle, 6))
        start = self.timeline(waited)["begin"]
        return replace(waited, stop=round(start + 2 * (request.stop - begin), 6))

    def _read(self, request, record, run_dir):
        if isinstance(request, Sequence) and request.purpose == "edge":
            vdd = self.corners[request.corner].vdd
            start = number(record, "outstart", run_dir)
            if abs(start - request.stored * vdd) > SETTLED_FRACTION * vdd:
                raise SpiceError(run_dir, f"{record.key}: {self.output} stands at {start:.4g} V "
                                 f"when the clock edge starts, not at the stored level "
                                 f"{request.stored} (load {request.load} pF)")
        return super()._read(request, record, run_dir)

    def _energy(self, measurement, request):
        if not isinstance(request, Sequence):
            raise AlstaveError(f"{self.cell.name}: no energy of a {request.kind} request")
        vdd = self.corners[request.corner].vdd
        window = request.stop - self.timeline(request)["begin"]
        leak = self.leakage[self._state(request.corner, 1, request.level, request.level)]
        energy = measurement.supply_energy - leak * window * 1e-6  # nW times ns in pJ
        if request.output_edge == "rise":
            energy -= request.load * vdd * measurement.output_swing
        return energy

    def _trial(self, purpose, corner, related_slew, constrained_slew, level, gap, load=None):
        """A trial whose data edge ends at level; a hold trial's output must keep the level
        stored before that edge."""
        captured = 1 - level if purpose == "hold" else level
        load = self.constraint_loads[corner][0] if load is None else load
        return Sequence("sequence", corner, self.data if purpose in ("setup", "hold") else self.clock,
                        self.output, "rise" if level else "fall", "rise" if captured else "fall",
                        round(related_slew, 9), round(load, 9), 0.0, (),
                        purpose=purpose, gap=round(gap, 9), other_slew=round(constrained_slew, 9),
                        level=level, stored=1 - captured)

    # CONSTRAINTS

    def purposes(self):
        return (("setup", True), ("hold", True)) + tuple((pulse, False) for pulse in PULSES)

    def timed(self, purpose):
        return True

    def constraint_tables(self, state, indexes):
        tables = {}
        for corner in self.corners:
            related_axis, constrained_axis = indexes[corner]
            pulse = ConstraintTables("min_pulse_width", self.clock, self.clock, list(related_axis),
                                     [], output=self.output)
            for purpose, side in PULSES.items():
                setattr(pulse, side, self.pulse_widths(state, corner, purpose, related_axis))
            tables[corner] = self.setup_hold_tables(state, corner, related_axis,
                                                    constrained_axis) + [pulse]
        return tables

    # STATIC FIGURES

    def _state(self, corner, clock, data, output):
        """Key of a leakage state of the clock, data and output levels."""
        return (corner, ((self.clock, clock), (self.data, data), (self.output, output)))

    def _when(self, clock, data, output):
        return "&".join([("" if clock else "!") + self.clock, ("" if data else "!") + self.data,
                         ("" if output else "!") + self.output])

    def static_figures(self, slews, loads):
        """Leakage of every clock, data and stored level, data pin capacitance with the clock
        low, and clock capacitance and internal energy with the output still."""
        held, clocked, quiet = {}, {}, {}
        for corner in self.corners:
            for clock in (0, 1):
                for data in (0, 1):
                    for stored in (0, 1):
                        held[(corner, clock, data, stored)] = Sequence(
                            "leakage", corner, state=((self.clock, clock), (self.data, data)),
                            purpose="held", level=data, stored=stored)
            for slew in slews[corner]:
                for edge in ("rise", "fall"):
                    for stored in (0, 1):
                        clocked[(corner, slew, edge, stored)] = Sequence(
                            "sequence", corner, self.clock, self.output, edge,
                            "rise" if stored else "fall", round(slew, 9), 0.0, 0.0,
                            purpose="clocked", level=stored, stored=stored)
            x = slews[corner][min(2, len(slews[corner]) - 1)]
            for edge in ("rise", "fall"):
                new = int(edge == "rise")
                quiet[(corner, edge)] = Sequence(
                    "sequence", corner, self.data, self.output, edge, "rise" if new else "fall",
                    round(x, 9), 0.0, 0.0, purpose="quiet", level=new, stored=1 - new)
        measured = self.simulate("static", list(held.values()) + list(clocked.values())
                                 + list(quiet.values()))

        results = {corner: CellCorner(self.cell.name, corner) for corner in self.corners}
        for corner, result in results.items():
            vdd = self.corners[corner].vdd
            for clock in (0, 1):
                for data in (0, 1):
                    for stored in (0, 1):
                        value = measured[held[(corner, clock, data, stored)]].leakage
                        self.leakage[self._state(corner, clock, data, stored)] = value
                        result.leakage.append((self._when(clock, data, stored), value))
            result.pin_capacitance[self.data] = tuple(
                self._charge(measured[quiet[(corner, edge)]], edge) / vdd * 1e12
                for edge in ("rise", "fall"))

            x = slews[corner][min(2, len(slews[corner]) - 1)]
            capacitance, power = {}, {}
            for edge in ("rise", "fall"):
                values, energies = [], []
                for slew in slews[corner]:
                    charge, energy = [], []
                    for stored in (0, 1):
                        request = clocked[(corner, slew, edge, stored)]
                        record = measured[request]
                        plan = self.timeline(request)
                        charge.append(self._charge(record, edge))
                        supply = -number(record, "supply_charge", self.run_root) * vdd * 1e12
                        leak = self.leakage[self._state(corner, int(edge == "rise"), stored,
                                                        stored)]
                        energy.append(supply - leak * (plan["stop"] - plan["begin"]) * 1e-6)
                    values.append(sum(charge) / len(charge))
                    energies.append(sum(energy) / len(energy))
                capacitance[edge] = values[slews[corner].index(x)] * 1e12 / vdd
                power[edge] = energies
            result.pin_capacitance[self.clock] = (capacitance["rise"], capacitance["fall"])
            result.input_power = {self.clock: (list(slews[corner]), power["rise"], power["fall"])}
        return results

    def _charge(self, record, edge):
        """Charge that an input edge draws from its source, in C; of the wrong sign it stops."""
        value = number(record, "input_charge", self.run_root)
        drawn = -value if edge == "rise" else value
        if drawn <= 0:
            raise AlstaveError(f"{self.cell.name}: an input {edge} draws charge of the wrong sign "
                               f"({value:.4g} C, run folders under {self.run_root})")
        return drawn
