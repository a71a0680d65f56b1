import math
import os
import re
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from alstave import AlstaveError, kit, spice, waveform
from alstave.checks.mapping import map_chain
from alstave.checks.timing import (EDGES, EXTENSIONS, INPUT_SLEW_NS, LIMIT_PCT, STEPS_PER_STAGE,
                                   Row, collect, edge_stimulus, finish, run_script,
                                   stop_times, timed_call, worst)
from alstave.corners import by_process, load_corners, select
from alstave.liberty_cells import liberty_cells
from alstave.library import (CHAIN_STAGE, INPUT_STAGE, KIT_REFERENCE, LAUNCH_CELLS, LAUNCH_LOAD,
                             SAMPLER, SELECTS, extract, get_cell, get_library, read_subckt)
from alstave.waveform import LOWER, UPPER
from alstave.pending import PENDING, read_pending
from alstave.views.closed import closed_path, open_path

STAGE_CELL = CHAIN_STAGE
STAGES = 16
PATH_STAGES = STAGES + 1  # pdinv_1 ahead of the dlinv_2 stages
SETTINGS = range(2 ** len(SELECTS))
NETLIST = Path("netlist/delay_line.v")
TOP = "delay_line"
TAPS = tuple(f"tap[{index}]" for index in range(STAGES))
STA_SCRIPT = Path("sta/delay_line.tcl")
RUNS = Path("build/runs/paths")

STA_LINE = re.compile(r"ALSTAVE path (?P<edge>rise|fall) (?P<analysis>min|max) "
                      r"setting=(?P<setting>\d+) stages=(?P<stages>\d+) "
                      r"end=(?P<end>\S+) arrival=(?P<arrival>\S+)")

# SAMPLER STATE
# The rising CK edge runs down the line while GATE_N is low and every sampler is
# transparent. The falling edge enters `in` after GATE_N has risen, so every
# sampler is closed and D loads its tap with junction and overlap charge alone.
# Each state has its own Liberty view, and each edge is timed with the view of
# the state it meets. Every tap is judged in both analyses.
VIEWS = {"rise": "open", "fall": "closed"}
GATE_N_HIGH = {"rise": False, "fall": True}
ANALYSES = ("min", "max")

# DRIVERS OF `in`
# pdinv_1's tables take the chain edge at A. The monitor launches `in` from CK through kit
# gates, whose edge has less tail, so every path is also run from the launch copy, with the
# chain edge on CK, and OpenSTA times that path at the slew that ngspice measures at `in`.
CHAIN_EDGE = "chain_edge"
LAUNCH = "launch"
DRIVERS = (CHAIN_EDGE, LAUNCH)
LABELS = {CHAIN_EDGE: "the chain edge", LAUNCH: "the launch copy"}
SLEW_TOLERANCE = 0.01  # of the chain edge at `in`, which OpenSTA is given as set


@dataclass(frozen=True)
class SettingRow(Row):
    setting: int
    tap: int = STAGES - 1
    analysis: str = "max"
    driver: str = CHAIN_EDGE


def liberty_path(lib_dir, corner, view="open"):
    """The Liberty of one corner with its samplers open (GATE_N low) or closed."""
    return (open_path if view == "open" else closed_path)(lib_dir, corner)


def pending_key(corner, cell=STAGE_CELL):
    """The row of a chain cell left out at a corner, which never excuses the path."""
    return f"jm_cells:liberty:{cell}/{corner}/present"


def settings(corner):
    """Every setting at every corner: a path's error grows toward setting 0 at each of them."""
    return list(SETTINGS)




# OPENSTA

def parse_sta(text, setting, edges=EDGES, taps=TAPS):
    """Path delays in ns at one setting, by (edge, analysis, tap index)."""
    delays = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = STA_LINE.fullmatch(line.strip())
        if not match:
            raise AlstaveError(f"OpenSTA line not understood: {line.strip()}")
        edge, analysis, end = match["edge"], match["analysis"], match["end"]
        if edge not in edges:
            raise AlstaveError(f"OpenSTA timed a {edge} path, asked for {' and '.join(edges)}")
        if end not in taps:
            raise AlstaveError(f"OpenSTA {edge} path ends at {end}, not at a tap")
        index = taps.index(end)
        if int(match["stages"]) != index + 2:
            raise AlstaveError(f"OpenSTA {edge} path to {end} has {match['stages']} stages, "
                               f"expected {index + 2}")
        key = (edge, analysis, index)
        if key in delays:
            raise AlstaveError(f"OpenSTA reported the {analysis} {edge} path to {end} twice")
        if int(match["setting"]) != setting:
            raise AlstaveError(f"OpenSTA {edge} path is at setting {match['setting']}, "
                               f"expected {setting}")
        try:
            delays[key] = float(match["arrival"])
        except ValueError:
            raise AlstaveError(f"OpenSTA {edge} arrival is not a number: "
                               f"{match['arrival']!r}") from None
        if not 0 < delays[key] < float("inf"):
            raise AlstaveError(f"OpenSTA {edge} arrival is {match['arrival']}")
    missing = [f"{analysis} {edge} path to {tap}" for edge in edges
               for index, tap in enumerate(taps) for analysis in ("min", "max")
               if (edge, analysis, index) not in delays]
    if missing:
        raise AlstaveError(f"OpenSTA reported no {missing[0]}"
                           + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return delays


def run_sta(liberty, setting, run_dir, edges=EDGES, input_slew=INPUT_SLEW_NS, netlist=NETLIST,
            top=TOP):
    variables = {"liberty": Path(liberty), "netlist": Path(netlist), "top": top,
                 "input_slew": f"{input_slew:.6g}", "taps": len(TAPS), "edges": " ".join(edges),
                 "setting": setting}
    output = run_script(STA_SCRIPT, variables, run_dir)
    try:
        return parse_sta(output, setting, edges)
    except AlstaveError as error:
        raise AlstaveError(f"{error} (run folder {run_dir})") from None


def run_settings(libraries, chosen, run_dir):
    """OpenSTA delays of each setting chosen, by setting, one run folder for each view.

    libraries maps each edge to the Liberty of the sampler state that it meets.
    """
    delays = {}
    for setting in chosen:
        delays[setting] = {}
        for liberty in dict.fromkeys(libraries.values()):
            edges = tuple(edge for edge in EDGES if libraries[edge] == liberty)
            folder = Path(run_dir) / f"setting{setting}_{'_'.join(edges)}"
            delays[setting].update(run_sta(liberty, setting, folder, edges))
    return delays


def run_driven(libraries, slews, run_dir):
    """OpenSTA delays of each setting at the slews measured at `in`, by setting.

    slews maps (setting, edge) to the 20 to 80 percent time in ns that the kit driver gave `in`.
    """
    delays = {}
    for (setting, edge), slew in sorted(slews.items()):
        folder = Path(run_dir) / f"setting{setting}_{edge}"
        delays.setdefault(setting, {}).update(
            run_sta(libraries[edge], setting, folder, (edge,), slew))
    return delays


# NGSPICE

RAILS = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
SELECT_NODES = {pin: pin.lower() for pin in SELECTS}  # each driven to a rail by its own source


def chain_stages(cell_name=STAGE_CELL, stages=STAGES, sampler=SAMPLER, first=INPUT_STAGE):
    """Stage and sampler instances of the delay line, GATE_N of every sampler on gate_n.

    The pdinv_1 is the first stage of a monitor chain, so its output carries a sampler too.
    """
    ports = read_subckt(get_cell(first))
    sampler_ports = read_subckt(get_cell(sampler))
    nodes = {"A": "in", "Y": "start"} | SELECT_NODES | RAILS
    instances = [{"name": "stage0", "cell": first, "output": "start",
                  "nodes": [nodes[port] for port in ports]}]
    nodes = {"D": "start", "GATE_N": "gate_n", "Q_N": "start_n"} | RAILS
    instances.append({"name": "sample_start", "cell": sampler, "output": "start_n",
                      "nodes": [nodes[port] for port in sampler_ports]})

    cell = get_cell(cell_name)
    ports = read_subckt(cell)
    for index in range(stages):
        nodes = {"A": "start" if index == 0 else f"tap{index - 1}", "Y": f"tap{index}"} | RAILS
        instances.append({"name": f"stage{index + 1}", "cell": cell.name,
                          "output": f"tap{index}", "nodes": [nodes[port] for port in ports]})
        nodes = {"D": f"tap{index}", "GATE_N": "gate_n", "Q_N": f"word{index}"} | RAILS
        instances.append({"name": f"sample{index}", "cell": sampler, "output": f"word{index}",
                          "nodes": [nodes[port] for port in sampler_ports]})
    return instances






def launch_netlists(run_dir, cells=LAUNCH_CELLS):
    """The extracted netlists of the launch copy, extracted first where they are missing."""
    missing = [cell for cell in cells if not cell.netlist().is_file()]
    if missing:
        extract(missing, get_library(KIT_REFERENCE).config_path, run_dir)
    for cell in cells:
        read_subckt(cell)


def launch_instances(driver):
    """The instances that launch `in` from CK on node ck, none for the chain edge itself.

    The copy's own samplers hold D low and leave Q_N open. They load the copy's GATE_N only.
    """
    if driver == CHAIN_EDGE:
        return []
    if driver != LAUNCH:
        raise AlstaveError(f"unknown driver of in: {driver}")
    first, last = LAUNCH_CELLS
    instances = []
    for name, cell, data, output in (("launch0", first, "ck", "ck_copy"),
                                     ("launch1", last, "ck_copy", "in")):
        nodes = {"A": data, "Y": output} | RAILS
        instances.append({"name": name, "cell": cell.name,
                          "nodes": [nodes[port] for port in read_subckt(cell)]})
    ports = read_subckt(get_cell(SAMPLER))
    for index in range(LAUNCH_LOAD):
        nodes = {"D": "0", "GATE_N": "ck_copy", "Q_N": f"copy_q{index}"} | RAILS
        instances.append({"name": f"copy_load{index}", "cell": SAMPLER,
                          "nodes": [nodes[port] for port in ports]})
    return instances


def edge_plan(corner, setting, expected_ns, shape, driver=CHAIN_EDGE, stages=PATH_STAGES):
    """Stimulus, select levels and stop times of both edges at one corner, setting and driver."""
    even = stages % 2 == 0
    stops = stop_times(expected_ns, shape)
    edges = [edge_stimulus(corner, edge, shape)
             | {"last_high": (edge == "rise") == even, "stops": stops,
                "gate_n": corner.vdd if GATE_N_HIGH[edge] else 0.0}
             for edge in EDGES]
    bits = f"{setting:0{len(SELECTS)}b}"
    levels = {SELECT_NODES[pin]: corner.vdd if bit == "1" else 0.0
              for pin, bit in zip(SELECTS, bits)}
    return {"name": f"{corner.name}.s{setting}.{driver}", "corner": corner.name,
            "setting": setting, "driver": driver, "vdd": corner.vdd, "temp": corner.temp,
            "middle": corner.vdd / 2, "lower": LOWER * corner.vdd, "upper": UPPER * corner.vdd,
            "levels": levels, "expected_ns": expected_ns, "edges": edges}


def render_deck(process, plans, stages=None, shape=None):
    stages = stages or chain_stages()
    shape = shape or waveform.load()
    drivers = {plan["driver"] for plan in plans}
    if len(drivers) != 1:
        raise AlstaveError(f"one ngspice session has one driver of in, not {sorted(drivers)}")
    launch = launch_instances(drivers.pop())
    kit_cells = {cell.name: cell for cell in LAUNCH_CELLS}
    netlists = sorted({str((kit_cells.get(stage["cell"]) or get_cell(stage["cell"])).netlist()
                           .resolve()) for stage in stages + launch})
    timed = [stage for stage in stages if stage["cell"] != SAMPLER]
    stage_ns = min(plan["expected_ns"] for plan in plans) / len(timed)
    return spice.render("delay_line.sp.j2", process=process, models=kit.model_lines(process),
                        netlists=netlists, stages=stages, launch=launch,
                        last=timed[-1]["output"], taps=[stage["output"] for stage in timed[1:]],
                        selects=list(SELECT_NODES.values()), plans=plans,
                        step=min(INPUT_SLEW_NS, stage_ns) / STEPS_PER_STAGE)


def sessions(groups, jobs):
    """Process and plans of each ngspice session, by name.

    groups maps (process, driver) to plans. A session holds one process and one driver.
    Loading the models takes well under a transient, so a group with many plans is split to
    keep every worker busy.
    """
    size = math.ceil(sum(len(plans) for plans in groups.values()) / jobs)
    named = {}
    for (process, driver), plans in groups.items():
        base = process if driver == CHAIN_EDGE else f"{process}_{driver}"
        chunks = [plans[start:start + size] for start in range(0, len(plans), size)]
        for index, chunk in enumerate(chunks, 1):
            named[base if len(chunks) == 1 else f"{base}_{index}"] = (process, chunk)
    return named


def input_slew(record, run_dir):
    """20 to 80 percent time in ns of the edge at `in`."""
    slew = abs(spice.number(record, "in_upper", run_dir)
               - spice.number(record, "in_lower", run_dir)) * 1e9
    if not 0 < slew < 1.5:
        raise spice.SpiceError(run_dir, f"{record.key}: slew at in is {slew:.4g} ns")
    return slew


def run_spice(process, plans, run_dir):
    """Delays in ns to every tap from one ngspice session, by (corner, setting, driver, edge,
    tap), and the slew at `in` in ns, by (corner, setting, driver, edge)."""
    log = spice.run(render_deck(process, plans), run_dir)
    records = spice.parse(log, run_dir)
    keys = {f"{plan['name']}.{edge['name']}": (plan, edge["name"])
            for plan in plans for edge in plan["edges"]}
    delays, slews = {}, {}
    for (key, (plan, edge)), record in zip(keys.items(),
                                           spice.require(records, list(keys), run_dir)):
        spice.check_temperature(record, plan["temp"], run_dir)
        if spice.number(record, "crossed", run_dir) != 1:
            raise spice.SpiceError(run_dir, f"{key}: the last tap did not cross within "
                                            f"{EXTENSIONS} extensions of the stop time")
        where = (plan["corner"], plan["setting"], plan["driver"], edge)
        slews[where] = input_slew(record, run_dir)
        if plan["driver"] == CHAIN_EDGE and (abs(slews[where] - INPUT_SLEW_NS)
                                             > SLEW_TOLERANCE * INPUT_SLEW_NS):
            raise spice.SpiceError(run_dir, f"{key}: the chain edge reaches in with a slew of "
                                            f"{slews[where]:.4g} ns, OpenSTA is given "
                                            f"{INPUT_SLEW_NS:g} ns")
        for index in range(STAGES):
            delays[where + (index,)] = spice.number(record, f"delay{index}", run_dir) * 1e9
    return delays, slews


# CHECK



def missing_stage_cell(corner, liberty, rows, cell=STAGE_CELL):
    """Failure of a corner whose Liberty lacks one of the chain's cells.

    The timed path is an accuracy check, so a pending row is named but does not excuse it.
    """
    key = pending_key(corner, cell)
    message = f"{corner}: {cell} not in {liberty}, no path timed"
    if any(row.key == key for row in rows):
        return f"{message} (pending {key} in {PENDING})"
    return message


def compare(sta_delays, spice_delays):
    """Rows of every (corner, driver, setting, edge, tap) that both tools timed, in both
    analyses. sta_delays maps each corner to (driver, setting) and then to the delays."""
    rows = []
    for corner, by_run in sta_delays.items():
        for (driver, setting), delays in by_run.items():
            for edge in EDGES:
                for index in range(STAGES):
                    if (corner, setting, driver, edge, index) not in spice_delays:
                        continue
                    for analysis in ANALYSES:
                        if (edge, analysis, index) in delays:
                            rows.append(SettingRow(corner, edge, delays[edge, analysis, index],
                                                   spice_delays[corner, setting, driver, edge,
                                                                index],
                                                   setting, index, analysis, driver))
    return rows


def uncompared(rows, planned, drivers=DRIVERS):
    """A failure for each corner and driver with a setting whose taps were not all compared."""
    compared = {(row.corner, row.driver, row.setting, row.edge, row.tap, row.analysis)
                for row in rows}
    failures = []
    for corner, chosen in planned.items():
        for driver in drivers:
            missing = [str(setting) for setting in chosen
                       if not all((corner, driver, setting, edge, index, analysis) in compared
                                  for edge in EDGES for analysis in ANALYSES
                                  for index in range(STAGES))]
            if missing:
                failures.append(f"{corner}: no comparison made from {LABELS[driver]} at "
                                f"setting {', '.join(missing)}")
    return failures


def judge(rows):
    return [f"{row.corner} setting {row.setting} {row.edge} {row.analysis} to {TAPS[row.tap]} "
            f"from {LABELS[row.driver]}: OpenSTA {row.sta_ns:.4f} ns against ngspice "
            f"{row.spice_ns:.4f} ns, {row.error_pct:+.2f} %, past {LIMIT_PCT:g} %"
            for row in rows if not row.passed]


def stage_errors(rows):
    """The largest error of one stage inside the line, OpenSTA against ngspice, in ps, with
    its setting and tap, by (corner, driver, edge). A stage's delay is the step between the
    arrivals at its input tap and at its own, in max analysis. It is printed and not judged:
    the bound is on whole paths."""
    arrivals = {(row.corner, row.driver, row.setting, row.edge, row.tap): row
                for row in rows if row.analysis == "max"}
    largest = {}
    for (corner, driver, setting, edge, tap), row in arrivals.items():
        before = arrivals.get((corner, driver, setting, edge, tap - 1))
        if before is None:
            continue
        error = ((row.sta_ns - before.sta_ns) - (row.spice_ns - before.spice_ns)) * 1000
        key = (corner, driver, edge)
        if key not in largest or abs(error) > abs(largest[key][0]):
            largest[key] = (error, setting, tap, (row.spice_ns - before.spice_ns) * 1000)
    return largest


def report(rows):
    lines = [f"{'corner':<14} {'driver':<10} {'setting':>7} {'edge':<5} {'path':<4} {'tap':>3} "
             f"{'STA ns':>8} {'ngspice ns':>11} {'error %':>8}"]
    for row in rows:
        lines.append(f"{row.corner:<14} {row.driver:<10} {row.setting:>7} {row.edge:<5} "
                     f"{row.analysis:<4} {row.tap:>3} {row.sta_ns:8.4f} {row.spice_ns:11.4f} "
                     f"{row.error_pct:+8.2f}{'' if row.passed else '  FAIL'}")
    return "\n".join(lines)


def main(lib_dir="lib", corners=None, jobs=None):
    try:
        chosen = select(load_corners(), corners)
    except AlstaveError as error:
        print(f"paths: {error}", file=sys.stderr)
        return 1
    jobs = max(1, jobs or os.cpu_count() or 1)
    failures = []
    notes = []

    # LIBERTY PER CORNER AND SAMPLER STATE
    libraries = {}
    pending_rows = None
    for corner in chosen:
        views = {edge: liberty_path(lib_dir, corner.name, VIEWS[edge]) for edge in EDGES}
        try:
            cells = {liberty: liberty_cells(liberty, liberty.stem)
                     for liberty in dict.fromkeys(views.values())}
        except AlstaveError as error:
            failures.append(f"{corner.name}: {error}")
            continue
        missing = [(liberty, cell) for liberty, found in cells.items()
                   for cell in (INPUT_STAGE, STAGE_CELL) if cell not in found]
        if missing:
            try:
                if pending_rows is None:
                    pending_rows, _ = read_pending(PENDING)
            except AlstaveError as error:
                failures.append(f"{corner.name}: {error}")
                continue
            failures += [missing_stage_cell(corner.name, liberty, pending_rows, cell)
                         for liberty, cell in missing]
            shutil.rmtree(RUNS / corner.name, ignore_errors=True)  # drop an earlier run
            continue
        libraries[corner.name] = (corner, views, cells[views["rise"]])

    times = []
    if libraries:
        try:
            launch_netlists(RUNS / "extract")
        except AlstaveError as error:
            failures.append(f"launch copy: {error}")
            libraries = {}

    with ProcessPoolExecutor(max_workers=jobs) as pool:
        # OPENSTA AND YOSYS
        sta_jobs = {}
        map_jobs = {}
        for name, (corner, views, cells) in libraries.items():
            sta_jobs[name] = pool.submit(timed_call, run_settings, views, settings(corner),
                                         RUNS / name / "sta")
            map_jobs[name] = pool.submit(timed_call, map_chain, views["rise"], cells,
                                         RUNS / name / "yosys")

        edge_delays = collect(sta_jobs, failures, times, "OpenSTA")

        # NGSPICE, SESSIONS BY PROCESS AND DRIVER
        timed = [libraries[name][0] for name in edge_delays]
        shape = waveform.load()
        groups = {(process, driver): [edge_plan(corner, setting, max(delays.values()), shape,
                                                driver)
                                      for corner in group
                                      for setting, delays in edge_delays[corner.name].items()]
                  for process, group in by_process(timed).items() for driver in DRIVERS}
        spice_jobs = {name: pool.submit(timed_call, run_spice, process, plans,
                                        RUNS / f"ngspice_{name}")
                      for name, (process, plans) in sessions(groups, jobs).items()}

        for name, job in map_jobs.items():
            try:
                types, seconds = job.result()
                summary = ", ".join(f"{count} {cell}" for cell, count in sorted(types.items()))
                notes.append(f"{name}: Yosys mapped {summary}")
                times.append(f"Yosys {name} {seconds:.1f} s")
            except AlstaveError as error:
                failures.append(f"{name}: mapping: {error}")

        spice_delays, slews = {}, {}
        for delays, found in collect(spice_jobs, failures, times, "ngspice").values():
            spice_delays.update(delays)
            slews.update(found)

        # OPENSTA AT THE SLEWS THAT THE LAUNCH COPY GAVE `in`
        driven_jobs = {}
        for name in edge_delays:
            measured = {(setting, edge): slew
                        for (corner, setting, driver, edge), slew in slews.items()
                        if corner == name and driver == LAUNCH}
            if measured:
                driven_jobs[name] = pool.submit(timed_call, run_driven, libraries[name][1],
                                                measured, RUNS / name / f"sta_{LAUNCH}")
        driven_delays = collect(driven_jobs, failures, times, "OpenSTA launch")

    # COMPARISON
    sta_delays = {name: {(CHAIN_EDGE, setting): delays for setting, delays in by_setting.items()}
                  for name, by_setting in edge_delays.items()}
    for name, by_setting in driven_delays.items():
        sta_delays[name].update({(LAUNCH, setting): delays
                                 for setting, delays in by_setting.items()})
    rows = compare(sta_delays, spice_delays)
    if rows:
        print(report(rows))
        for driver in DRIVERS:
            found = [row for row in rows if row.driver == driver]
            if found:
                row = worst(found)
                print(f"worst from {LABELS[driver]}: {row.corner} setting {row.setting} "
                      f"{row.edge} {row.analysis} to {TAPS[row.tap]} {row.error_pct:+.2f} % "
                      f"(limit {LIMIT_PCT:g} %)")
        for name in sorted({row.corner for row in rows}):
            for edge in EDGES:
                found = [slew * 1000 for (corner, _, driver, tested), slew in slews.items()
                         if (corner, driver, tested) == (name, LAUNCH, edge)]
                if found:
                    print(f"{name} {edge} from the launch copy: slew at in {min(found):.1f} to "
                          f"{max(found):.1f} ps over the settings")
        for (corner, driver, edge), (error, setting, tap, delay) in sorted(
                stage_errors(rows).items()):
            first = [row.sta_ns - row.spice_ns for row in rows if row.tap == 0
                     and (row.corner, row.driver, row.edge) == (corner, driver, edge)]
            print(f"{corner} {edge} from {LABELS[driver]}: tap[0] {min(first) * 1000:+.1f} to "
                  f"{max(first) * 1000:+.1f} ps, largest stage error {error:+.2f} ps on "
                  f"{delay:.2f} ps (setting {setting}, {TAPS[tap - 1]} to {TAPS[tap]})")
    planned = {name: settings(corner) for name, (corner, _, _) in libraries.items()}
    return finish("paths", rows, notes, times, failures + judge(rows) + uncompared(rows, planned),
                  {})
