import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from alstave import AlstaveError

LIMIT_PCT = 10.0
EDGES = ("rise", "fall")

# STIMULUS
INPUT_SLEW_NS = 0.05  # 20-80 percent, as in set_input_transition
EDGE_START_NS = 0.1
STOP_FACTOR = 2.0  # stop time over the OpenSTA path delay
EXTENSIONS = 3  # each doubles the stop time
STEPS_PER_STAGE = 20


# COMPARISON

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


def worst(rows):
    """The row with the largest error in either direction."""
    if not rows:
        raise AlstaveError("no timed path to compare")
    return max(rows, key=lambda row: abs(row.error_pct))


# OPENSTA

def run_script(script, variables, run_dir):
    """Run an OpenSTA script in its own folder with Tcl variables set; its output."""
    sta = shutil.which("sta")
    if sta is None:
        raise AlstaveError("OpenSTA (sta) not found on PATH")
    files = [value for value in variables.values() if isinstance(value, Path)]
    for needed in files + [script]:
        if not Path(needed).is_file():
            raise AlstaveError(f"OpenSTA input missing: {needed}")
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    driver = [f"set {name} {{{value.resolve() if isinstance(value, Path) else value}}}"
              for name, value in variables.items()]
    driver.append(f"source {{{Path(script).resolve()}}}")
    (run_dir / "run.tcl").write_text("\n".join(driver) + "\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=run_dir,
                            capture_output=True, text=True)
    (run_dir / "sta.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise AlstaveError(f"OpenSTA exited with {result.returncode} (run folder {run_dir})")
    return result.stdout + result.stderr


# NGSPICE

def stop_times(expected_ns, shape):
    """The first stop time of a path transient, from its expected delay, and its extensions."""
    first_stop = EDGE_START_NS + shape.span * INPUT_SLEW_NS + STOP_FACTOR * expected_ns
    return [first_stop * 2 ** extension for extension in range(EXTENSIONS + 1)]


def edge_stimulus(corner, edge, shape):
    """The input edge at one corner, shaped as the library's own driver waveform."""
    start, end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    middle = EDGE_START_NS + shape.middle * INPUT_SLEW_NS
    return {"name": edge, "start": start, "end": end,
            "points": [(0.0, start)] + shape.edge(middle, INPUT_SLEW_NS, start, end)}


# JOBS

def timed_call(function, *args):
    start = time.monotonic()
    result = function(*args)
    return result, time.monotonic() - start


def collect(jobs, failures, times, label):
    """Results of the timed jobs that finished, by name; a failed job is a failure."""
    results = {}
    for name, job in jobs.items():
        try:
            results[name], seconds = job.result()
            times.append(f"{label} {name} {seconds:.1f} s")
        except AlstaveError as error:
            failures.append(f"{name}: {error}")
    return results


def spice_results(jobs, failures, times):
    """Delays of every finished ngspice job, merged into one dictionary."""
    delays = {}
    for found in collect(jobs, failures, times, "ngspice").values():
        delays.update(found)
    return delays


def finish(command, rows, notes, times, failures, corners):
    """Print the notes, times and failures; a corner without both edges compared fails."""
    for note in notes:
        print(note)
    if times:
        print("times: " + ", ".join(times))
    compared = {(row.corner, row.edge) for row in rows}
    failures = failures + [f"{name}: no comparison made" for name in corners
                           if not all((name, edge) in compared for edge in EDGES)]
    for failure in failures:
        print(f"{command}: {failure}", file=sys.stderr)
    return 1 if failures else 0
