import math
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from alstave import AlstaveError
from alstave.characterise.flipflop import FlipFlopCharacteriser
from alstave.corners import load_corners, select
from alstave.kit import model_lines
from alstave.library import extract
from alstave.library import EXTRACTED_DIR, get_cell, read_subckt
from alstave.spice import SPICEINIT
from test_figures import TROUBLE

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "cases" / "flipflop"
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]  # order the deck connects
SLEW = 0.01  # ns, clock and data
LIGHT_LOAD = 0.0005  # pF, the kit's first load point, as characterise() takes it
BAND = 0.1  # Q within 10 % of the supply of its rail counts as there
DEGRADE = 0.1  # the kit's violation_delay_degrade_pct of 10

# SWEEP
SPACING = 0.001  # ns
SIDE = 5  # offsets on each side of the bisection's figure
CLOCK = 1.5  # ns, 50 % point of the timed clock edge
AHEAD = 0.75  # ns, data offset of the reference trial
SETTLE = 0.5  # ns, from the end of the clock edge to the check window
KEEP = 1.0  # ns, length of the check window
STEP = 0.001  # ns, also the largest step

TRIAL = re.compile(r"SWEEP trial offset=(\S+) delay=(\S*) low=(\S+) high=(\S+)")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


# SECOND SIMULATION

def project(root):
    """A root holding the extracted dfxtp_1."""
    cell = get_cell(CELL)
    extract([cell], ROOT / "signoff" / "kit_reference.toml", root / "extract",
            root / EXTRACTED_DIR)
    if read_subckt(cell, root) != PORTS:
        raise AlstaveError(f"{cell.netlist(root)}: ports differ from {PORTS}")
    return root


def sweep_offsets(passing):
    return [passing + (index - SIDE) * SPACING for index in range(2 * SIDE + 1)]


def run_sweep(corner, root, run_dir, offsets):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise AlstaveError("ngspice not found on PATH")
    run_dir.mkdir(parents=True)
    values = {"vdd": corner.vdd, "slew": SLEW * 1e-9, "load": LIGHT_LOAD * 1e-12,
              "clock": CLOCK * 1e-9, "ahead": AHEAD * 1e-9, "first": offsets[0] * 1e-9,
              "spacing": SPACING * 1e-9, "count": len(offsets), "settle": SETTLE * 1e-9,
              "keep": KEEP * 1e-9, "step": STEP * 1e-9}
    setup = model_lines(corner.process) + [
        f".include {get_cell(CELL).netlist(root).resolve()}",
        f".temp {corner.temp:g}",
        ".param " + " ".join(f"{key}={value:.9g}" for key, value in values.items()),
    ]
    (run_dir / "setup.spice").write_text("\n".join(setup) + "\n")
    shutil.copy(DECKS / "setup_sweep.sp", run_dir / "deck.sp")
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=run_dir, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (run_dir / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise AlstaveError(f"{run_dir}: ngspice exit {result.returncode}")
    return log


def value(text, name, index):
    try:
        number = float(text)
    except ValueError:
        raise AlstaveError(f"trial {index}: {name} {text!r} is not a number") from None
    if not math.isfinite(number):
        raise AlstaveError(f"trial {index}: {name} is {text}")
    return number


def read_trial(index, lines, temp):
    results = [TRIAL.fullmatch(line.strip()) for line in lines if line.startswith("SWEEP trial")]
    if len(results) != 1 or results[0] is None:
        raise AlstaveError(f"trial {index}: no single readable result line")
    offset, delay, low, high = results[0].groups()
    temperatures = [value(match.group(1), "temperature", index)
                    for line in lines for match in [TEMPERATURE.search(line)] if match]
    if temperatures != [temp]:
        raise AlstaveError(f"trial {index}: analysis temperatures {temperatures}, not {temp:g}")

    # a missed capture leaves the delay measure without a crossing, and nothing else may fail
    trouble = [line.strip() for line in lines
               if TROUBLE.search(line) and not line.startswith("SWEEP")]
    foreign = [line for line in trouble if "delay" not in line]
    if foreign or (trouble and delay) or not (trouble or delay):
        raise AlstaveError(f"trial {index}: " + (foreign + trouble)[0] if trouble
                           else f"trial {index}: delay missing without an ngspice error")
    return {"offset": value(offset, "offset", index) * 1e9,
            "delay": value(delay, "delay", index) * 1e9 if delay else None,
            "low": value(low, "low", index), "high": value(high, "high", index)}


def read_sweep(log, offsets, temp):
    """Trials by index, -1 for the reference: offset and delay in ns, and Q's least and greatest
    voltage in the check window. The delay is None where Q never crossed."""
    trials, index, lines = {}, None, []
    for line in log.splitlines():
        if line.startswith("SWEEP begin "):
            if index is not None:
                raise AlstaveError(f"trial {index} never closed")
            index, lines = line.split()[2], []
        elif line.startswith("SWEEP end "):
            if index is None or line.split()[2:] != [index]:
                raise AlstaveError(f"{line.strip()!r} closes no open trial")
            trials[index] = read_trial(index, lines, temp)
            index = None
        elif index is not None:
            lines.append(line)
        elif TROUBLE.search(line):
            raise AlstaveError(f"ngspice: {line.strip()}")
    if index is not None:
        raise AlstaveError(f"trial {index} never closed")

    expected = [AHEAD] + list(offsets)
    names = [str(number) for number in range(-1, len(offsets))]
    if sorted(trials, key=int) != names:
        raise AlstaveError(f"trials {sorted(trials, key=int)}, expected -1 to {len(offsets) - 1}")
    for name, offset in zip(names, expected):
        # ngspice prints six significant digits
        if abs(trials[name]["offset"] - offset) > 1e-6:
            raise AlstaveError(f"trial {name} ran at {trials[name]['offset']:.6g} ns, not "
                               f"{offset:.6g} ns")
    return {int(name): trial for name, trial in trials.items()}


# VERDICTS

def captured(trial, reference, vdd):
    """Q stood within BAND of the high rail over the window, and its delay crossed and was
    pushed out by no more than DEGRADE of the reference."""
    if max(abs(trial["low"] - vdd), abs(trial["high"] - vdd)) > BAND * vdd:
        return False
    return trial["delay"] is not None and trial["delay"] - reference <= DEGRADE * reference


def least_passing(verdicts):
    """Index of the least passing offset, with verdicts in rising offset order. A sweep that
    never fails, never passes or fails again above its least passing offset is undecided."""
    if all(verdicts) or not any(verdicts):
        raise AlstaveError(f"undecided sweep: {sum(verdicts)} of {len(verdicts)} offsets pass")
    first = verdicts.index(True)
    if not all(verdicts[first:]):
        raise AlstaveError(f"undecided sweep: offset {verdicts.index(False, first)} fails above "
                           f"the least passing offset {first}")
    return first


# NGSPICE TEST

def test_ngspice_sweep_finds_the_bisected_setup(tmp_path):
    started = time.monotonic()
    corner = select(load_corners(ROOT / "signoff" / "kit_reference.limits.toml"), [CORNER])[0]
    root = project(tmp_path / "root")

    characteriser = FlipFlopCharacteriser(CELL, [corner], tmp_path / "engine", root)
    characteriser.constraint_loads[CORNER] = (LIGHT_LOAD,)
    # Only setup is searched, to keep the run short. Every trial sets all of its sources, so
    # its figure does not depend on the other trials in its session.
    characteriser.purposes = lambda: (("setup", True),)
    search = characteriser.search_constraints({CORNER: ([SLEW], [SLEW])})
    bisected = search[(CORNER, "setup", SLEW, SLEW, 1, LIGHT_LOAD)]

    offsets = sweep_offsets(bisected.passing)
    log = run_sweep(corner, root, tmp_path / "sweep", offsets)
    trials = read_sweep(log, offsets, corner.temp)
    reference = trials[-1]
    if reference["delay"] is None or reference["delay"] <= 0:
        raise AlstaveError(f"reference trial with D {AHEAD} ns ahead has no clock-to-Q delay")
    if not captured(reference, reference["delay"], corner.vdd):
        raise AlstaveError(f"reference trial with D {AHEAD} ns ahead missed the capture")
    verdicts = [captured(trials[index], reference["delay"], corner.vdd)
                for index in range(len(offsets))]
    found = least_passing(verdicts)

    print(f"setup of D rising at {SLEW} ns slews: bisection {bisected.passing * 1000:.3f} ps "
          f"(reference delay {bisected.reference * 1000:.3f} ps), sweep "
          f"{offsets[found] * 1000:.3f} ps (reference delay {reference['delay'] * 1000:.3f} ps), "
          f"{time.monotonic() - started:.1f} s")
    assert abs(found - SIDE) <= 1, (
        f"sweep's least passing offset {offsets[found] * 1000:.3f} ps, bisection "
        f"{bisected.passing * 1000:.3f} ps, {found - SIDE} steps of {SPACING * 1000:g} ps apart")


# CHECKS OF THE SWEEP'S OWN READING

@pytest.mark.parametrize("delay, passed", [
    (0.2749, True),
    (0.2751, False),
    (None, False),
])
def test_push_out_limit_is_ten_percent_of_the_reference(delay, passed):
    trial = {"delay": delay, "low": 1.8, "high": 1.8}
    assert captured(trial, 0.25, 1.8) is passed


@pytest.mark.parametrize("low, high, passed", [
    (1.621, 1.8, True),
    (1.619, 1.8, False),
    (1.8, 1.979, True),
    (1.8, 1.981, False),
])
def test_q_must_stay_within_the_band_of_the_high_rail(low, high, passed):
    assert captured({"delay": 0.25, "low": low, "high": high}, 0.25, 1.8) is passed


@pytest.mark.parametrize("verdicts, first", [
    ([False, True, True], 1),
    ([False, False, True], 2),
])
def test_least_passing_offset(verdicts, first):
    assert least_passing(verdicts) == first


@pytest.mark.parametrize("verdicts", [
    [True, True, True],
    [False, False, False],
    [False, True, False, True],
])
def test_undecided_sweep_fails(verdicts):
    with pytest.raises(AlstaveError, match="undecided"):
        least_passing(verdicts)


SAMPLE_OFFSETS = [0.03, 0.04, 0.05]


def test_sample_log_reads_every_trial():
    trials = read_sweep((DECKS / "sweep_sample.txt").read_text(), SAMPLE_OFFSETS, 25)
    verdicts = [captured(trials[index], trials[-1]["delay"], 1.8) for index in range(3)]
    assert trials[0]["delay"] is None
    assert verdicts == [False, False, True]


@pytest.mark.parametrize("old, new, message", [
    ("low=1.79997 high=1.8\nSWEEP end 2", "low=1.7999x high=1.8\nSWEEP end 2", "not a number"),
    ("SWEEP end 2\n", "", "never closed"),
    ("SWEEP begin 2", "SWEEP begin 3", "closes no open trial"),
    ("No. of Data Rows : 3640", "Error: measure  low  : out of interval", "measure  low"),
    ("low                 =  2.118124e-09",
     "Error: measure  high  : out of interval\nlow                 =  2.118124e-09", "measure  high"),
    ("Error: measure  delay  trig(TARG) : out of interval\nError: &delay: no such variable.\n"
     " meas tran delay trig v(clk) val=9.000000e-01 td=1.000000e-09 rise=1 targ v(q) "
     "val=9.000000e-01 td=1.000000e-09 rise=1 failed!\n", "", "delay missing"),
    ("offset=4E-11", "offset=4.1E-11", "ran at"),
    ("TEMP = 25.000000", "TEMP = 27.000000", "temperatures"),
])
def test_garbled_sample_log_fails(old, new, message):
    text = (DECKS / "sweep_sample.txt").read_text()
    assert old in text
    with pytest.raises(AlstaveError, match=re.escape(message)):
        read_sweep(text.replace(old, new, 1), SAMPLE_OFFSETS, 25)


def test_sample_log_short_of_a_trial_fails():
    with pytest.raises(AlstaveError, match="expected -1 to 3"):
        read_sweep((DECKS / "sweep_sample.txt").read_text(), SAMPLE_OFFSETS + [0.06], 25)
