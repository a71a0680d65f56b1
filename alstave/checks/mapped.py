import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from alstave import AlstaveError, kit, spice
from alstave.checks.gatelevel import (LIBRARY, OUTPUT_LOAD_PF, POINT_LINE, Point, TimedPath,
                                      cell_counts, check_path, corner_status, ensure_netlists,
                                      point_net, read_design, search, short, side_levels,
                                      spice_instances, spice_nodes, vector_text, written_libraries)
from alstave.checks.mapping import run_yosys
from alstave.checks.timing import (EDGES, EXTENSIONS, INPUT_SLEW_NS, LIMIT_PCT, STEPS_PER_STAGE,
                                   collect, edge_stimulus, finish, run_script, spice_results,
                                   stop_times, timed_call, worst)
from alstave.checks.timing import Row as PathRow
from alstave.corners import by_process, load_corners, select
from alstave.library import KIT_CELLS, KIT_REFERENCE, built_cells
from alstave.pending import PENDING, read_pending
from alstave.waveform import RAMP

SCRIPT = Path("yosys/therm_encoder.tcl")
RTL = Path("rtl/therm_encoder.v")
TOP = "therm_encoder"
STA_SCRIPT = Path("sta/therm_encoder.tcl")
RUNS = Path("build/runs/mapped")

PATH_LINE = re.compile(r"ALSTAVE path start=(?P<edge>rise|fall) points=(?P<points>\d+)")


@dataclass(frozen=True)
class Row(PathRow):
    cells: int
    vector: str


def map_design(liberty, library_cells, run_dir):
    return read_design(run_yosys(liberty, run_dir, SCRIPT, RTL), library_cells, TOP)


# OPENSTA

def parse_sta(text, where="OpenSTA"):
    """The worst path and the same pins from the other start edge, by start edge."""
    paths = []
    declared = []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        header = PATH_LINE.fullmatch(line)
        point = POINT_LINE.fullmatch(line)
        if header:
            paths.append((header["edge"], []))
            declared.append(int(header["points"]))
        elif point and paths:
            try:
                arrival = float(point["arrival"])
            except ValueError:
                raise AlstaveError(f"{where}: arrival is not a number: {line}") from None
            if not (math.isfinite(arrival) and arrival >= 0):
                raise AlstaveError(f"{where}: arrival is {point['arrival']}: {line}")
            paths[-1][1].append(Point(point["pin"], point["cell"], point["edge"], arrival))
        else:
            raise AlstaveError(f"{where}: line not understood: {line}")

    if len(paths) != 2:
        raise AlstaveError(f"{where}: {len(paths)} paths reported, expected the worst path "
                           f"and its other start edge")
    for (edge, points), count in zip(paths, declared):
        if len(points) != count:
            raise AlstaveError(f"{where}: {edge} path has {len(points)} of its {count} points")
    timed = [TimedPath(edge, tuple(points)) for edge, points in paths]
    for path in timed:
        check_path(path, where)
    first, second = timed
    if first.edge == second.edge:
        raise AlstaveError(f"{where}: both paths start with a {first.edge}")
    if [point.pin for point in first.points] != [point.pin for point in second.points]:
        raise AlstaveError(f"{where}: the {second.edge} path leaves the pins of the worst path")
    return {path.edge: path for path in timed}


def run_sta(liberty, netlist, run_dir):
    variables = {"liberty": Path(liberty), "netlist": Path(netlist), "top": TOP,
                 "input_slew": INPUT_SLEW_NS, "output_load": OUTPUT_LOAD_PF}
    output = run_script(STA_SCRIPT, variables, run_dir)
    return parse_sta(output, f"OpenSTA (run folder {run_dir})")


# NGSPICE

def corner_plan(index, corner, design, paths, vectors, root=Path(".")):
    """Netlist, stimulus and stop times of one corner's design in a process session."""
    prefix = f"c{index}_"
    nodes = spice_nodes(design, prefix)
    start = next(iter(paths.values())).start
    end = next(iter(paths.values())).end
    expected_ns = max(path.delay_ns for path in paths.values())
    cells = max(len(path.stages) for path in paths.values())
    stops = stop_times(expected_ns, RAMP)
    sides = [name for name in design.inputs if name != start]
    edges = []
    for edge in EDGES:
        path = paths[edge]
        levels = side_levels(design, path, vectors[edge])
        edges.append(edge_stimulus(corner, edge, RAMP) | {
            "levels": [{"param": f"level_{nodes[design.inputs[name]]}", "value": levels[name]}
                       for name in sides],
            "end_edge": path.points[-1].edge,
            "stops": stops,
            "watch": [{"node": nodes[point_net(design, point)],
                       "high": point.edge == "rise"} for point in path.points[::2]],
        })
    return {
        "name": corner.name, "vdd": corner.vdd, "temp": corner.temp, "middle": corner.vdd / 2,
        "expected_ns": expected_ns, "cells": cells,
        "instances": spice_instances(design, prefix, nodes, root),
        "start": nodes[design.inputs[start]], "source": f"{prefix}start",
        "end": nodes[design.outputs[end]],
        "sides": [{"param": f"level_{nodes[design.inputs[name]]}",
                   "node": nodes[design.inputs[name]]} for name in sides],
        "outputs": [nodes[net] for net in dict.fromkeys(design.outputs.values())
                    if net not in ("0", "1")],
        "edges": edges,
    }


def render_deck(process, plans):
    netlists = sorted({str(KIT_CELLS[instance["cell"]].netlist().resolve())
                       for plan in plans for instance in plan["instances"]})
    stage_ns = min(plan["expected_ns"] / plan["cells"] for plan in plans)
    return spice.render("therm_encoder.sp.j2", process=process, models=kit.model_lines(process),
                        netlists=netlists, corners=plans, load_pf=OUTPUT_LOAD_PF,
                        step=min(RAMP.span * INPUT_SLEW_NS, stage_ns) / STEPS_PER_STAGE)


def _check_levels(record, edge, middle, run_dir):
    """Every node of the path starts and ends on the side of the middle that its edge needs."""
    for index, watch in enumerate(edge["watch"]):
        first = spice.number(record, f"first{index}", run_dir)
        last = spice.number(record, f"last{index}", run_dir)
        if (first < middle) != watch["high"] or (last > middle) != watch["high"]:
            direction = "rise" if watch["high"] else "fall"
            raise spice.SpiceError(run_dir, f"{record.key}: node {watch['node']} did not "
                                            f"{direction} ({first:.3f} V to {last:.3f} V)")


def run_spice(process, plans, run_dir):
    """Whole-path delays in ns from one ngspice session, by (corner, edge)."""
    log = spice.run(render_deck(process, plans), run_dir)
    records = spice.parse(log, run_dir)
    keys = [f"{plan['name']}.{edge['name']}" for plan in plans for edge in plan["edges"]]
    found = dict(zip(keys, spice.require(records, keys, run_dir)))
    delays = {}
    for plan in plans:
        for edge in plan["edges"]:
            key = f"{plan['name']}.{edge['name']}"
            record = found[key]
            spice.check_temperature(record, plan["temp"], run_dir)
            if spice.number(record, "crossed", run_dir) != 1:
                raise spice.SpiceError(run_dir, f"{key}: the endpoint did not cross within "
                                                f"{EXTENSIONS} extensions of the stop time")
            _check_levels(record, edge, plan["middle"], run_dir)
            delay = spice.number(record, "delay", run_dir)
            if not delay > 0:
                raise spice.SpiceError(run_dir, f"{key}: delay is {delay}")
            delays[plan["name"], edge["name"]] = delay * 1e9
    return delays


# CHECK

def time_corner(corner, liberty, library_cells, run_dir):
    """Map, time and sensitise the design at one corner."""
    run_dir = Path(run_dir)
    design = map_design(liberty, library_cells, run_dir / "yosys")
    paths = run_sta(liberty, run_dir / "yosys" / "mapped.v", run_dir / "sta")
    vectors = {}
    refused = []
    for edge, path in paths.items():
        try:
            vectors[edge] = search(design, path)
        except AlstaveError as error:
            refused.append(str(error))
    if refused:
        raise AlstaveError("; ".join(refused))
    return design, paths, vectors


def compare(timed, spice_delays):
    rows = []
    for name, (design, paths, vectors) in timed.items():
        for edge in EDGES:
            if (name, edge) in spice_delays:
                path = paths[edge]
                rows.append(Row(name, edge, path.delay_ns, spice_delays[name, edge],
                                len(path.stages), vector_text(design, path, vectors[edge])))
    return rows


def judge(rows):
    return [f"{row.corner} {row.edge}: OpenSTA {row.sta_ns:.4f} ns against ngspice "
            f"{row.spice_ns:.4f} ns over {row.cells} cells is {row.error_pct:+.2f} %, "
            f"past {LIMIT_PCT:g} %" for row in rows if not row.passed]


def report(rows, inputs="inputs"):
    lines = [f"{'corner':<14} {'edge':<5} {'STA ns':>8} {'ngspice ns':>11} {'error %':>8} "
             f"{'cells':>5}  {inputs}"]
    for row in rows:
        lines.append(f"{row.corner:<14} {row.edge:<5} {row.sta_ns:8.4f} {row.spice_ns:11.4f} "
                     f"{row.error_pct:+8.2f} {row.cells:5d}  {row.vector}"
                     f"{'' if row.passed else '  FAIL'}")
    return "\n".join(lines)


# LEFT-OUT CELLS

def left_out_cells(designs, libraries):
    """A failure for each written corner whose Liberty lacks a kit cell that the design maps
    onto at a corner where every cell is present."""
    built = {cell.name for cell in built_cells(KIT_REFERENCE)}
    missing = {name: sorted(built - set(cells)) for name, (_, _, cells) in libraries.items()}
    complete = [name for name in designs if not missing[name]]
    failures = {}
    for name, lacking in missing.items():
        left = ", ".join(short(cell) for cell in lacking)
        if not lacking:
            continue
        if not complete:
            failures[name] = (f"{left} left out of {libraries[name][1]}, and no mapped corner "
                              f"holds every cell, so the cells that the design needs are unknown")
            continue
        used = cell_counts(designs[complete[0]])
        needed = ", ".join(short(cell) for cell in lacking if cell in used)
        if needed:
            failures[name] = (f"the design maps onto {needed} at {complete[0]}, left out of "
                              f"{libraries[name][1]}, so its path can't be timed")
    return failures


def main(lib_dir="lib", corners=None, jobs=None):
    try:
        chosen = select(load_corners(LIBRARY.limits), corners)
        pending_rows, problems = read_pending(PENDING)
    except AlstaveError as error:
        print(f"mapped: {error}", file=sys.stderr)
        return 1
    jobs = max(1, jobs or os.cpu_count() or 1)
    written, not_timed, failures = corner_status([corner.name for corner in chosen], lib_dir,
                                                 pending_rows)
    failures += problems
    notes = []
    times = []

    libraries = written_libraries(chosen, written, lib_dir, failures)

    with ProcessPoolExecutor(max_workers=jobs) as pool:
        # YOSYS, OPENSTA AND SENSITISATION
        corner_jobs = {name: pool.submit(timed_call, time_corner, corner, liberty, cells, RUNS / name)
                       for name, (corner, liberty, cells) in libraries.items()}
        timed = collect(corner_jobs, failures, times, "map and time")
        lacking = left_out_cells({name: design for name, (design, _, _) in timed.items()},
                                 libraries)
        for name, reason in lacking.items():
            failures.append(f"{name}: {reason}")
            timed.pop(name, None)
        for name, (design, paths, vectors) in timed.items():
            summary = ", ".join(f"{count} {short(cell)}"
                                for cell, count in cell_counts(design).items())
            notes.append(f"{name}: Yosys mapped {summary}")
            notes.append(f"{name}: path {paths['rise'].route()}")

        # NGSPICE, ONE SESSION PER PROCESS
        spice_jobs = {}
        try:
            ensure_netlists([design for design, _, _ in timed.values()], RUNS / "extract")
            groups = by_process([libraries[name][0] for name in timed])
        except AlstaveError as error:
            failures.append(f"netlists: {error}")
            groups = {}
        for process, group in groups.items():
            try:
                plans = [corner_plan(index, corner, *timed[corner.name])
                         for index, corner in enumerate(group)]
            except AlstaveError as error:
                failures.append(f"{process}: {error}")
                continue
            spice_jobs[process] = pool.submit(timed_call, run_spice, process, plans,
                                              RUNS / f"ngspice_{process}")
        spice_delays = spice_results(spice_jobs, failures, times)

    # COMPARISON
    rows = compare(timed, spice_delays)
    if rows:
        design = next(iter(timed.values()))[0]
        print(report(rows, _inputs_heading(design)))
        row = worst(rows)
    for name, reason in not_timed.items():
        print(f"{name:<14} not timed, no Liberty: {reason}")
    if rows:
        print(f"worst: {row.corner} {row.edge} {row.error_pct:+.2f} % (limit {LIMIT_PCT:g} %, "
              f"load {OUTPUT_LOAD_PF:g} pF on every output, input slew {INPUT_SLEW_NS:g} ns)")
    return finish("mapped", rows, notes, times, failures + judge(rows),
                  [name for name in libraries if name not in lacking])


def _inputs_heading(design):
    names = list(design.inputs)
    return f"{names[-1]}..{names[0]}" if len(names) > 1 else names[0]
