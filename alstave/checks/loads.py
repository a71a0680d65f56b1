import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from alstave import AlstaveError
from alstave.characterise.latch import LatchCharacteriser, judge, read_trial
from alstave.checks.tables import our_tables, parse_table, time_unit_ps
from alstave.corners import LIMITS, by_process, load_corners, select
from alstave.library import (KIT_PREFIX, KIT_REFERENCE, LIBRARY, SAMPLER, extract, get_cell,
                             get_library, read_subckt)

RUNS = Path("build/runs/loads")
# between the loads that the characteriser takes its worst over, and kit gates whose first input
# is on Q_N with the others low: the smallest inverter, and a gate like thermenc_1 (T = A ^ P)
CHECK_LOADS_PF = (0.0005, 0.0016, 0.0035)
GATES = (KIT_PREFIX + "inv_1", KIT_PREFIX + "xor2_1")
LIMIT_PCT = 5.0
LIMIT_PS = 2.0
PURPOSES = {"setup_rising": "setup", "hold_rising": "hold", "min_pulse_width": "pulse"}


@dataclass(frozen=True)
class Entry:
    corner: str
    load: str  # a capacitance in fF, or the gate on Q_N
    purpose: str  # setup, hold or pulse
    table: str  # rise_constraint or fall_constraint
    related: float  # ns
    constrained: float  # ns, 0 for a pulse width
    shipped_ps: float
    direct_ps: float

    @property
    def short_ps(self):
        """How far the shipped figure falls short of the direct run."""
        return self.direct_ps - self.shipped_ps

    @property
    def limit_ps(self):
        return max(LIMIT_PCT / 100 * abs(self.direct_ps), LIMIT_PS)

    @property
    def missed(self):
        return self.short_ps > self.limit_ps

    def place(self):
        slews = f"{self.related:g}" if self.purpose == "pulse" else \
            f"{self.related:g} / {self.constrained:g}"
        return (f"{self.corner} {self.purpose} {self.table} at {slews} ns, {self.load} on Q_N: "
                f"shipped {self.shipped_ps:.1f} ps, direct {self.direct_ps:.1f} ps")


class GateLoaded(LatchCharacteriser):
    """The sampler with one kit gate on its output, besides the load capacitor."""

    def __init__(self, cell_name, corners, run_root, gate, root=None):
        super().__init__(cell_name, corners, run_root, root)
        # self.gate is the latch's enable pin
        self.load_gate = get_cell(gate)
        self.gate_netlist = self.load_gate.netlist().resolve()
        self.gate_ports = read_subckt(self.load_gate)

    def _extra_lines(self, requests):
        return super()._extra_lines(requests) + [f".include {self.gate_netlist}",
                                                 gate_line(self.load_gate, self.gate_ports,
                                                           self.output.lower())]


def gate_line(gate, ports, node):
    """An instance of a kit gate with its first input on node, its other inputs low and its
    output left open."""
    first = gate.inputs[0]
    nodes = []
    for port in ports:
        if port == first:
            nodes.append(node)
        elif port in ("VPWR", "VPB"):
            nodes.append("vpwr")
        elif port in ("VGND", "VNB") or port in gate.inputs:
            nodes.append("vgnd")
        elif port in gate.outputs:
            nodes.append(f"{node}_{port.lower()}")
        else:
            raise AlstaveError(f"{gate.name}: port {port} is no pin of the cell")
    return f"Xgate_load {' '.join(nodes)} {gate.name}"


# SHIPPED TABLES

def shipped(path, cell_name=SAMPLER):
    """Constraint entries of one cell of our Liberty in ps, keyed by purpose, table, related and
    constrained slew, and the slew axes they stand on."""
    scale = time_unit_ps(path)
    entries, related_axes, constrained_axes = {}, set(), set()
    for key, raw in our_tables(path).items():
        cell, _, _, timing_type, when, table_name = key
        if cell != cell_name:
            continue
        if timing_type not in PURPOSES or when:
            raise AlstaveError(f"{path}: {cell_name} has a {timing_type} table that the load "
                               f"check does not know{' under ' + when if when else ''}")
        table = parse_table(raw)
        purpose = PURPOSES[timing_type]
        related_axes.add(tuple(table.index_1))
        if purpose != "pulse":
            constrained_axes.add(tuple(table.index_2))
        for row, x in enumerate(table.index_1):
            for column, y in enumerate(table.index_2 or [0.0]):
                entries[(purpose, table_name, x, y)] = table.rows[row if table.index_2 else 0][
                    column if table.index_2 else row] * scale
    if not entries:
        raise AlstaveError(f"{path}: no constraint table of {cell_name}")
    purposes = {purpose for purpose, *_ in entries}
    if purposes != set(PURPOSES.values()):
        raise AlstaveError(f"{path}: {cell_name} lacks {', '.join(sorted(set(PURPOSES.values()) - purposes))}")
    if len(related_axes) != 1 or len(constrained_axes) != 1:
        raise AlstaveError(f"{path}: the constraint tables of {cell_name} stand on different axes")
    return entries, (list(related_axes.pop()), list(constrained_axes.pop()))


def direct_entries(characteriser, state, indexes, load):
    """The constraint entries that the searches at one load give at each corner, in ps, keyed as
    shipped(). indexes maps every corner of the characteriser to its slew axes."""
    at_load = {key[:5]: search for key, search in state.items() if math.isclose(key[5], load)}
    if not at_load:
        raise AlstaveError(f"no search with {load * 1000:g} fF")
    found = {}
    for corner, tables in characteriser.constraint_tables(at_load, indexes).items():
        entries = found.setdefault(corner, {})
        for table in tables:
            purpose = PURPOSES[table.kind]
            for table_name, rows in (("rise_constraint", table.rise),
                                     ("fall_constraint", table.fall)):
                if not rows:
                    continue
                if purpose == "pulse":
                    for x, value in zip(table.index_1, rows):
                        entries[(purpose, table_name, x, 0.0)] = value * 1000
                    continue
                for x, row in zip(table.index_1, rows):
                    for y, value in zip(table.index_2, row):
                        entries[(purpose, table_name, x, y)] = value * 1000
    return found


def compare(corner, load_name, shipped_entries, direct):
    """Entries of one corner and load; a point on one side only is an error."""
    if set(shipped_entries) != set(direct):
        extra = sorted(set(shipped_entries) ^ set(direct))
        raise AlstaveError(f"{corner}, {load_name}: shipped and direct tables differ in points "
                           f"{extra[:3]}")
    return [Entry(corner, load_name, key[0], key[1], key[2], key[3], shipped_entries[key],
                  direct[key]) for key in sorted(shipped_entries)]


# NGSPICE

def _task(corner_names, lib_dir, gate, run_root):
    """Entries of the corners of one process with the capacitors, or with a gate on Q_N."""
    corners = select(load_corners(LIMITS), corner_names)
    cell = SAMPLER
    if gate:
        characteriser = GateLoaded(cell, corners, run_root, gate)
        loads = {corner.name: (0.0,) for corner in corners}
    else:
        characteriser = LatchCharacteriser(cell, corners, run_root)
        loads = {corner.name: CHECK_LOADS_PF for corner in corners}
    tables = {corner.name: shipped(get_library(LIBRARY).liberty(lib_dir, corner.name))
              for corner in corners}
    indexes = {name: axes for name, (_, axes) in tables.items()}
    state = characteriser.search_constraints(indexes, loads)
    entries = []
    for load in loads[corners[0].name]:
        load_name = gate if gate else f"{load * 1000:g} fF"
        direct = direct_entries(characteriser, state, indexes, load)
        for name, (shipped_entries, _) in tables.items():
            entries += compare(name, load_name, shipped_entries, direct[name])
    return entries


def gate_netlists(run_dir):
    """The extracted netlists of the gates on Q_N, extracted first where they are missing."""
    cells = [get_cell(gate) for gate in GATES]
    missing = [cell for cell in cells if not cell.netlist().is_file()]
    if missing:
        extract(missing, get_library(KIT_REFERENCE).config_path, run_dir)
    for cell in cells:
        read_subckt(cell)


def measure(corners, lib_dir, runs=RUNS, jobs=None):
    gate_netlists(Path(runs) / "extract")
    tasks = []
    for process, group in by_process(corners).items():
        names = [corner.name for corner in group]
        tasks.append((names, lib_dir, None, Path(runs) / process / "capacitors"))
        tasks += [(names, lib_dir, gate, Path(runs) / process / gate) for gate in GATES]
    # the largest first, so that the workers end together
    tasks.sort(key=lambda task: -len(task[0]) * (1 if task[2] else len(CHECK_LOADS_PF)))
    workers = max(1, min(jobs or os.cpu_count() or 1, len(tasks)))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_task, *task) for task in tasks]
        return [entry for future in futures for entry in future.result()]


# ONE TRIAL

def trial_verdict(characteriser, corner, purpose, related, constrained, level, gap, load):
    """Whether a single trial at gap passes the criterion, with Q_N's window and delay; the
    long end of the search's bracket gives the reference delay."""
    long_gap = characteriser._bracket(purpose, related, constrained)[1]
    long = characteriser._trial(purpose, corner, related, constrained, level, long_gap, load)
    trial = characteriser._trial(purpose, corner, related, constrained, level, gap, load)
    run_dir, records = characteriser._trial_session(f"{purpose}_trial", [long, trial])
    timed = characteriser.timed(purpose)
    vdd = characteriser.corners[corner].vdd
    target = 1 if trial.output_edge == "rise" else 0
    _, reference = read_trial(records[long], run_dir, timed)
    window, delay = read_trial(records[trial], run_dir, timed)
    return judge(window, delay, timed, target, vdd, reference), window, delay


# REPORT

def report(entries):
    lines = ["| corner | load on Q_N | worst short of the direct run | largest surplus |",
             "|---|---|---|---|"]
    groups = {}
    for entry in entries:
        groups.setdefault((entry.corner, entry.load), []).append(entry)
    for (corner, load), group in groups.items():
        short = worst_short(group)
        surplus = largest_surplus(group)
        lines.append(f"| {corner} | {load} | {short.short_ps:+.1f} ps ({short.purpose} "
                     f"{short.table}, {short.related:g} / {short.constrained:g} ns) | "
                     f"{-surplus.short_ps:+.1f} ps ({surplus.purpose} {surplus.table}, "
                     f"{surplus.related:g} / {surplus.constrained:g} ns) |")
    return "\n".join(lines)


def worst_short(entries):
    """The entry whose shipped figure falls shortest of its direct run, by share of its limit."""
    return max(entries, key=lambda entry: (entry.short_ps / entry.limit_ps, entry.place()))


def largest_surplus(entries):
    return min(entries, key=lambda entry: (entry.short_ps, entry.place()))


def main(lib_dir="lib", corners=None, jobs=None, runs=RUNS):
    try:
        every = load_corners(LIMITS)
        chosen = select(every, corners)
        entries = measure(chosen, lib_dir, runs, jobs)
    except AlstaveError as error:
        print(f"loads: {error}", file=sys.stderr)
        return 1
    if not entries:
        print("loads: no entry compared", file=sys.stderr)
        return 1
    print(report(entries))
    worst = worst_short(entries)
    print(f"worst: {worst.place()}, {worst.short_ps:+.1f} ps against {worst.limit_ps:.1f} ps")
    surplus = largest_surplus(entries)
    print(f"largest surplus: {surplus.place()}")
    skipped = [corner.name for corner in every if corner not in chosen]
    if skipped:
        print(f"not run, left out by --corner: {', '.join(skipped)}")
    missed = [entry for entry in entries if entry.missed]
    for entry in missed:
        print(f"loads: {entry.place()}, {entry.short_ps:+.1f} ps short against "
              f"{entry.limit_ps:.1f} ps", file=sys.stderr)
    print(f"loads: {len(entries) - len(missed)} of {len(entries)} entries hold")
    return 1 if missed else 0
