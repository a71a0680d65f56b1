import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from alstave import AlstaveError

DECKS = Path(__file__).parent / "decks"
MARK = "ALSTAVE"

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# ngspice reports trouble in several forms, none of which stops a batch run
ERROR_PATTERNS = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\bfailed!"),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"\bsingular matrix\b", re.IGNORECASE),
    re.compile(r"\bunknown (subckt|model|parameter)\b", re.IGNORECASE),
    re.compile(r"\bcould not find\b", re.IGNORECASE),
]

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(DECKS)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)
_environment.filters["si"] = lambda value: f"{value:.6g}"


class SpiceError(AlstaveError):
    """An ngspice run that failed or could not be read, with its run folder."""

    def __init__(self, run_dir, message):
        super().__init__(run_dir, message)
        self.run_dir = Path(run_dir)
        self.message = message

    def __str__(self):
        return f"{self.message} (run folder {self.run_dir})"


def render(template, **context):
    return _environment.get_template(template).render(**context)


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise AlstaveError("ngspice not found on PATH")
    return path


def run(deck, run_dir):
    """Run one ngspice session in its own folder and return its log."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / "deck.sp").write_text(deck)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    with open(run_dir / "ngspice.log", "w") as log:
        result = subprocess.run([ngspice(), "-b", "deck.sp"], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (run_dir / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(run_dir, f"ngspice exited with {result.returncode}")
    return text


TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


@dataclass
class Record:
    key: str
    values: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    temperatures: list = field(default_factory=list)  # as ngspice reports them
    closed: bool = False


def error_lines(lines):
    return [line.strip() for line in lines if any(p.search(line) for p in ERROR_PATTERNS)]


def parse(log, run_dir):
    """Split a session log into the records that the deck opened and closed.

    A deck writes 'ALSTAVE begin KEY' before a measurement, 'ALSTAVE value
    name=number ...' lines, and 'ALSTAVE end KEY' after it. ngspice errors
    between the two belong to the record; errors outside any record, an
    unclosed record and an unreadable line stop the run.
    """
    records = {}
    current = None
    outside = []
    for number, line in enumerate(log.splitlines(), 1):
        words = line.split()
        if words[:1] != [MARK]:
            if current is None:
                outside.append(line)
            else:
                current.errors += error_lines([line])
                temperature = TEMPERATURE.search(line)
                if temperature:
                    current.temperatures.append(float(temperature.group(1)))
            continue
        if len(words) < 2 or words[1] not in ("begin", "value", "end"):
            raise SpiceError(run_dir, f"line {number} not understood: {line.strip()}")
        verb = words[1]
        if verb == "begin":
            if current is not None or len(words) != 3:
                raise SpiceError(run_dir, f"line {number}: misplaced begin")
            key = words[2]
            if key in records:
                raise SpiceError(run_dir, f"line {number}: record {key} written twice")
            current = records[key] = Record(key)
        elif verb == "end":
            if current is None or words[2:] != [current.key]:
                raise SpiceError(run_dir, f"line {number}: misplaced end")
            current.closed = True
            current = None
        else:
            if current is None:
                raise SpiceError(run_dir, f"line {number}: value outside a record")
            for word in words[2:]:
                name, sign, text = word.partition("=")
                if not sign or not name:
                    raise SpiceError(run_dir, f"line {number}: garbled value {word!r}")
                current.values[name] = text
    if current is not None:
        raise SpiceError(run_dir, f"record {current.key} never closed; ngspice stopped early")
    errors = error_lines(outside)
    if errors:
        raise SpiceError(run_dir, f"ngspice error: {errors[0]}")
    return records


def number(record, name, run_dir, strict=True):
    """A measured value of a record as a float; a failed or garbled one stops the run.

    With strict False, ngspice errors elsewhere in the record are let pass,
    for a value such as the final output level that is read before the
    measures that depend on it.
    """
    if strict and record.errors:
        raise SpiceError(run_dir, f"{record.key}: ngspice error: {record.errors[0]}")
    if name not in record.values:
        raise SpiceError(run_dir, f"{record.key}: no value {name}")
    text = record.values[name]
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(run_dir, f"{record.key}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SpiceError(run_dir, f"{record.key}: {name} is {text}")
    return value


def check_temperature(record, temp, run_dir):
    """Every analysis of a record ran at the corner's temperature, and there was one."""
    if not record.temperatures:
        raise SpiceError(run_dir, f"{record.key}: ngspice reported no analysis temperature")
    wrong = [value for value in record.temperatures if abs(value - temp) > 1e-6]
    if wrong:
        raise SpiceError(run_dir, f"{record.key}: analysis ran at {wrong[0]:g} C, not {temp:g} C")


def require(records, keys, run_dir):
    missing = [key for key in keys if key not in records]
    if missing:
        raise SpiceError(run_dir, f"no output for {', '.join(missing[:3])}"
                         + (f" and {len(missing) - 3} more" if len(missing) > 3 else ""))
    return [records[key] for key in keys]


def read_wrdata(path, strict=False):
    """Names and columns of a file that wrdata wrote with wr_vecnames and wr_singlescale.

    The first column is time. It may hold still at a breakpoint, unless strict, and never
    runs backwards.
    """
    path = Path(path)
    if not path.is_file():
        raise AlstaveError(f"{path}: no waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise AlstaveError(f"{path}: no samples")
    names = lines[0]
    if names[0] != "time":
        raise AlstaveError(f"{path}: first column is {names[0]}, not time")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise AlstaveError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise AlstaveError(f"{path}:{number}: not a number in {words}") from None
        if not all(math.isfinite(value) for value in values):
            raise AlstaveError(f"{path}:{number}: value not finite")
        if rows and values[0] < rows[-1][0]:
            raise AlstaveError(f"{path}:{number}: time runs backwards")
        if strict and rows and values[0] == rows[-1][0]:
            raise AlstaveError(f"{path}:{number}: time does not rise")
        rows.append(values)
    return names, [list(column) for column in zip(*rows)]


PRINTED = re.compile(r"^\s*(?P<name>\w+)\s*=\s*(?P<value>\S+)")


def printed_figures(log, wanted):
    """Figures that a bench run's log printed as 'name = number', each once, by name.

    wanted(name) picks the figures; a garbled, repeated or infinite one stops the reading.
    """
    log = Path(log)
    if not log.is_file():
        raise AlstaveError(f"{log}: missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if not match or not wanted(match["name"]):
            continue
        name, text = match["name"], match["value"]
        if name in found:
            raise AlstaveError(f"{log}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise AlstaveError(f"{log}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise AlstaveError(f"{log}: {name} is {text}")
        found[name] = value
    return found
