import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from alstave import AlstaveError, kit, spice
from alstave.corners import by_process, load_corners, select
from alstave.library import LIBRARY, SAMPLER_LOAD_PF, get_cell, read_subckt
from alstave.mapping import liberty_cells, map_chain
from alstave.pending import PENDING, read_pending

STAGE_CELL = "alstave_jm__dlinv_1"
STAGES = 16
NETLIST = Path("netlist/delay_line.v")
TOP = "delay_line"
LAST_TAP = f"tap[{STAGES - 1}]"
STA_SCRIPT = Path("sta/delay_line.tcl")
RUNS = Path("build/runs/paths")

LIMIT_PCT = 10.0
EDGES = ("rise", "fall")

# STIMULUS
INPUT_SLEW_NS = 0.05  # 20-80 percent, as in set_input_transition
RAMP_NS = INPUT_SLEW_NS / 0.6  # full swing of the linear ramp
EDGE_START_NS = 0.1
STOP_FACTOR = 2.0  # stop time over the OpenSTA path delay
EXTENSIONS = 3  # each doubles the stop time
STEPS_PER_STAGE = 20

STA_LINE = re.compile(r"ALSTAVE path (?P<edge>rise|fall) stages=(?P<stages>\d+) "
                      r"end=(?P<end>\S+) arrival=(?P<arrival>\S+)")


@dataclass(frozen=True)
class Row:
    corner: str
    edge: str
    sta_ns: float
    spice_ns: float

    @property
    def error_pct(self):
        return (self.sta_ns - self.spice_ns) / self.spice_ns * 100

    @property
    def passed(self):
        return abs(self.error_pct) <= LIMIT_PCT


def liberty_path(lib_dir, corner):
    return Path(lib_dir) / f"{LIBRARY}__{corner}.lib"


def pending_key(corner):
    return f"alstave:views:delay_line/{corner}"


def worst(rows):
    """The row with the largest error in either direction."""
    if not rows:
        raise AlstaveError("no timed path to compare")
    return max(rows, key=lambda row: abs(row.error_pct))


# OPENSTA

def parse_sta(text, last_tap=LAST_TAP, stages=STAGES):
    """Whole-path delays in ns from the report lines of sta/delay_line.tcl."""
    delays = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = STA_LINE.fullmatch(line.strip())
        if not match:
            raise AlstaveError(f"OpenSTA line not understood: {line.strip()}")
        edge = match["edge"]
        if edge in delays:
            raise AlstaveError(f"OpenSTA reported the {edge} path twice")
        if int(match["stages"]) != stages:
            raise AlstaveError(f"OpenSTA {edge} path has {match['stages']} stages, "
                               f"expected {stages}")
        if match["end"] != last_tap:
            raise AlstaveError(f"OpenSTA {edge} path ends at {match['end']}, not {last_tap}")
        try:
            delays[edge] = float(match["arrival"])
        except ValueError:
            raise AlstaveError(f"OpenSTA {edge} arrival is not a number: "
                               f"{match['arrival']!r}") from None
        if not 0 < delays[edge] < float("inf"):
            raise AlstaveError(f"OpenSTA {edge} arrival is {match['arrival']}")
    missing = [edge for edge in EDGES if edge not in delays]
    if missing:
        raise AlstaveError(f"OpenSTA reported no {' or '.join(missing)} path")
    return delays


def run_sta(liberty, run_dir, netlist=NETLIST, top=TOP):
    sta = shutil.which("sta")
    if sta is None:
        raise AlstaveError("OpenSTA (sta) not found on PATH")
    for needed in (liberty, netlist, STA_SCRIPT):
        if not Path(needed).is_file():
            raise AlstaveError(f"OpenSTA input missing: {needed}")
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    driver = [
        f"set liberty {{{Path(liberty).resolve()}}}",
        f"set netlist {{{Path(netlist).resolve()}}}",
        f"set top {top}",
        f"set input_slew {INPUT_SLEW_NS}",
        f"set tap_load {SAMPLER_LOAD_PF}",
        f"set last_tap {{{LAST_TAP}}}",
        f"source {{{STA_SCRIPT.resolve()}}}",
    ]
    (run_dir / "run.tcl").write_text("\n".join(driver) + "\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=run_dir,
                            capture_output=True, text=True)
    (run_dir / "sta.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise AlstaveError(f"OpenSTA exited with {result.returncode} (run folder {run_dir})")
    try:
        return parse_sta(result.stdout + result.stderr)
    except AlstaveError as error:
        raise AlstaveError(f"{error} (run folder {run_dir})") from None


# NGSPICE

def chain_stages(cell_name=STAGE_CELL, stages=STAGES):
    cell = get_cell(cell_name)
    ports = read_subckt(cell)
    instances = []
    for index in range(stages):
        nodes = {"A": "in" if index == 0 else f"tap{index - 1}", "Y": f"tap{index}",
                 "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
        instances.append({"name": f"stage{index}", "cell": cell.name, "output": f"tap{index}",
                          "nodes": [nodes[port] for port in ports]})
    return instances


def edge_plan(corner, expected_ns, stages=STAGES):
    """Stimulus and stop times of both edges at one corner, from the expected path delay."""
    even = stages % 2 == 0
    first_stop = EDGE_START_NS + RAMP_NS + STOP_FACTOR * expected_ns
    stops = [first_stop * 2 ** extension for extension in range(EXTENSIONS + 1)]
    edges = []
    for edge in EDGES:
        rising = edge == "rise"
        edges.append({
            "name": edge,
            "start": 0.0 if rising else corner.vdd,
            "end": corner.vdd if rising else 0.0,
            "ramp_start": EDGE_START_NS,
            "ramp_end": EDGE_START_NS + RAMP_NS,
            "last_high": rising == even,
            "stops": stops,
        })
    return {"name": corner.name, "vdd": corner.vdd, "temp": corner.temp,
            "middle": corner.vdd / 2, "expected_ns": expected_ns, "edges": edges}


def render_deck(process, plans, stages=None):
    stages = stages or chain_stages()
    netlists = sorted({str(get_cell(stage["cell"]).netlist().resolve()) for stage in stages})
    stage_ns = min(plan["expected_ns"] for plan in plans) / len(stages)
    return spice.render("delay_line.sp.j2", process=process, models=kit.model_lines(process),
                        netlists=netlists, stages=stages, load_pf=SAMPLER_LOAD_PF,
                        last=stages[-1]["output"], corners=plans,
                        step=min(RAMP_NS, stage_ns) / STEPS_PER_STAGE)


def run_spice(process, plans, run_dir):
    """Whole-path delays in ns from one ngspice session, by (corner, edge)."""
    log = spice.run(render_deck(process, plans), run_dir)
    records = spice.parse(log, run_dir)
    keys = [f"{plan['name']}.{edge['name']}" for plan in plans for edge in plan["edges"]]
    delays = {}
    for key, record in zip(keys, spice.require(records, keys, run_dir)):
        if spice.number(record, "crossed", run_dir) != 1:
            raise spice.SpiceError(run_dir, f"{key}: the last tap did not cross within "
                                            f"{EXTENSIONS} extensions of the stop time")
        corner, edge = key.rsplit(".", 1)
        delays[corner, edge] = spice.number(record, "delay", run_dir) * 1e9
    return delays


# CHECK

def _timed(function, *args):
    start = time.monotonic()
    result = function(*args)
    return result, time.monotonic() - start


def missing_stage_cell(corner, liberty, rows):
    """Message and pass flag for a corner whose Liberty lacks the chain's cell."""
    key = pending_key(corner)
    if any(row.key == key for row in rows):
        return f"{corner}: {STAGE_CELL} not in {liberty}, no path built (pending {key})", True
    reason = f"{STAGE_CELL} is not in the {corner} Liberty, so the delay line is not built"
    return (f"{corner}: {STAGE_CELL} not in {liberty} and {PENDING} lacks its row; add:\n"
            f"{key}  {reason}"), False


def compare(sta_delays, spice_delays):
    rows = []
    for corner, delays in sta_delays.items():
        for edge in EDGES:
            if (corner, edge) in spice_delays:
                rows.append(Row(corner, edge, delays[edge], spice_delays[corner, edge]))
    return rows


def judge(rows):
    return [f"{row.corner} {row.edge}: OpenSTA {row.sta_ns:.4f} ns against ngspice "
            f"{row.spice_ns:.4f} ns, {row.error_pct:+.2f} %, past {LIMIT_PCT:g} %"
            for row in rows if not row.passed]


def report(rows):
    lines = [f"{'corner':<14} {'edge':<5} {'STA ns':>8} {'ngspice ns':>11} {'error %':>8}"]
    for row in rows:
        lines.append(f"{row.corner:<14} {row.edge:<5} {row.sta_ns:8.4f} {row.spice_ns:11.4f} "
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

    # LIBERTY PER CORNER
    libraries = {}
    pending_rows = None
    for corner in chosen:
        liberty = liberty_path(lib_dir, corner.name)
        try:
            cells = liberty_cells(liberty, f"{LIBRARY}__{corner.name}")
            if STAGE_CELL not in cells:
                if pending_rows is None:
                    pending_rows, _ = read_pending(PENDING)
                message, passed = missing_stage_cell(corner.name, liberty, pending_rows)
                (notes if passed else failures).append(message)
                shutil.rmtree(RUNS / corner.name, ignore_errors=True)  # drop an earlier run
                continue
        except AlstaveError as error:
            failures.append(f"{corner.name}: {error}")
            continue
        libraries[corner.name] = (corner, liberty, cells)

    times = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        # OPENSTA AND YOSYS
        sta_jobs = {}
        map_jobs = {}
        for name, (corner, liberty, cells) in libraries.items():
            sta_jobs[name] = pool.submit(_timed, run_sta, liberty, RUNS / name / "sta")
            map_jobs[name] = pool.submit(_timed, map_chain, liberty, cells, RUNS / name / "yosys")

        sta_delays = {}
        for name, job in sta_jobs.items():
            try:
                sta_delays[name], seconds = job.result()
                times.append(f"OpenSTA {name} {seconds:.1f} s")
            except AlstaveError as error:
                failures.append(f"{name}: {error}")

        # NGSPICE, ONE SESSION PER PROCESS
        spice_jobs = {}
        timed = [libraries[name][0] for name in sta_delays]
        for process, group in by_process(timed).items():
            plans = [edge_plan(corner, max(sta_delays[corner.name].values()))
                     for corner in group]
            spice_jobs[process] = pool.submit(_timed, run_spice, process, plans,
                                              RUNS / f"ngspice_{process}")

        for name, job in map_jobs.items():
            try:
                types, seconds = job.result()
                summary = ", ".join(f"{count} {cell}" for cell, count in sorted(types.items()))
                notes.append(f"{name}: Yosys mapped {summary}")
                times.append(f"Yosys {name} {seconds:.1f} s")
            except AlstaveError as error:
                failures.append(f"{name}: mapping: {error}")

        spice_delays = {}
        for process, job in spice_jobs.items():
            try:
                delays, seconds = job.result()
                spice_delays.update(delays)
                times.append(f"ngspice {process} {seconds:.1f} s")
            except AlstaveError as error:
                failures.append(f"{process}: {error}")

    # COMPARISON
    rows = compare(sta_delays, spice_delays)
    if rows:
        print(report(rows))
        row = worst(rows)
        print(f"worst: {row.corner} {row.edge} {row.error_pct:+.2f} % (limit {LIMIT_PCT:g} %)")
    for note in notes:
        print(note)
    if times:
        print("times: " + ", ".join(times))
    failures += judge(rows)
    compared = {(row.corner, row.edge) for row in rows}
    failures += [f"{name}: no comparison made" for name in libraries
                 if not all((name, edge) in compared for edge in EDGES)]
    for failure in failures:
        print(f"paths: {failure}", file=sys.stderr)
    return 1 if failures else 0
