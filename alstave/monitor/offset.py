import argparse
import re
from dataclasses import dataclass
from pathlib import Path

from alstave import AlstaveError
from alstave.spice import printed_figures

BENCH = "pdinv_offset"
VDD = (1.62, 1.8, 1.98)
TEMP = (-55, 25, 125)
STEP_POINT = (1.8, 25)  # supply and temperature where the step between settings is given
OFFSET = re.compile(r"^offset_(\d+)_lsb$")
STAGE = "stage_ps"
RUN = re.compile(r"(?P<corner>.+?)(?P<point>(?:_(?:temp|vdd)_-?\d+(?:\.\d+)?)+)")
PAIR = re.compile(r"_(temp|vdd)_(-?\d+(?:\.\d+)?)")


@dataclass(frozen=True)
class Point:
    corner: str
    vdd: float
    temp: float

    @property
    def process(self):
        return self.corner.split("_")[0]

    def __str__(self):
        return f"{self.corner} {self.vdd:g} V {self.temp:g} C"


@dataclass(frozen=True)
class Run:
    point: Point
    stage_ps: float
    offsets: dict  # setting to offset error in LSB
    log: Path


@dataclass(frozen=True)
class Worst:
    setting: int
    error: float  # largest absolute offset error, in LSB
    offset: float  # the signed offset error there
    point: Point


@dataclass(frozen=True)
class Choice:
    process: str
    chosen: Worst
    settings: tuple  # Worst of every setting, in setting order


@dataclass(frozen=True)
class Step:
    corner: str
    stage_ps: float
    steps_lsb: tuple  # from each setting to the next

    def ps(self, lsb):
        return lsb * self.stage_ps / 2

    @staticmethod
    def eighths(lsb):
        return lsb * 4

    @property
    def mean_lsb(self):
        return sum(self.steps_lsb) / len(self.steps_lsb)


# RUN LOGS

def parse_point(folder):
    """Corner, supply and temperature of one run folder, such as tt_025C_1v80_temp_25_vdd_1.8."""
    folder = Path(folder)
    match = RUN.fullmatch(folder.name)
    pairs = dict(PAIR.findall(match["point"])) if match else {}
    if set(pairs) != {"vdd", "temp"}:
        raise AlstaveError(f"{folder}: run folder name gives no supply and temperature")
    return Point(match["corner"], float(pairs["vdd"]), float(pairs["temp"]))


def read_run(folder):
    """The offset figures and stage delay that one run's log printed, each exactly once."""
    log = Path(folder) / "run.log"
    point = parse_point(folder)
    found = printed_figures(log, lambda name: name == STAGE or OFFSET.match(name))
    if STAGE not in found:
        raise AlstaveError(f"{log}: no {STAGE}")
    if found[STAGE] <= 0:
        raise AlstaveError(f"{log}: {STAGE} is {found[STAGE]:g}, not positive")
    offsets = {int(OFFSET.match(name).group(1)): value
               for name, value in found.items() if name != STAGE}
    return Run(point, found[STAGE], offsets, log)


def bench_folder(folder):
    """The bench's folder of runs, given it or the --out folder of signoff sim."""
    folder = Path(folder)
    inner = folder / "spec" / BENCH
    if inner.is_dir():
        return inner
    if not folder.is_dir():
        raise AlstaveError(f"{folder}: no such folder of {BENCH} runs")
    return folder


def read_runs(folder):
    """Every run of the bench, checked for the full grid at each corner and equal settings."""
    folder = bench_folder(folder)
    runs = [read_run(path) for path in sorted(folder.iterdir()) if path.is_dir()]
    if not runs:
        raise AlstaveError(f"{folder}: no run folders")

    # grid per corner
    grid = {(vdd, float(temp)) for vdd in VDD for temp in TEMP}
    seen = {}
    for run in runs:
        point = run.point
        key = (point.vdd, point.temp)
        if key not in grid:
            raise AlstaveError(f"{run.log.parent}: {point.vdd:g} V {point.temp:g} C is not a "
                               f"point of the grid")
        if key in seen.setdefault(point.corner, set()):
            raise AlstaveError(f"{run.log.parent}: {point} is run twice")
        seen[point.corner].add(key)
    for corner, keys in sorted(seen.items()):
        missing = sorted(grid - keys)
        if missing:
            where = ", ".join(f"{vdd:g} V {temp:g} C" for vdd, temp in missing)
            raise AlstaveError(f"{folder}: {corner} has no run at {where}")

    # same settings in every log
    settings = sorted(set().union(*(run.offsets for run in runs)))
    for run in runs:
        missing = [setting for setting in settings if setting not in run.offsets]
        if missing:
            raise AlstaveError(f"{run.log}: no " + ", ".join(f"offset_{setting}_lsb"
                                                            for setting in missing))
    if len(settings) < 2:
        raise AlstaveError(f"{folder}: {len(settings)} setting printed, at least 2 are needed "
                           f"to choose one")
    return runs


# CHOICE

def worst_of(runs, setting):
    run = max(runs, key=lambda run: abs(run.offsets[setting]))
    offset = run.offsets[setting]
    return Worst(setting, abs(offset), offset, run.point)


def choose(runs):
    """Per process, the setting whose largest absolute offset error over its runs is least.

    Equal errors go to the lower setting, which loads the chain input less.
    """
    processes = {}
    for run in runs:
        processes.setdefault(run.point.process, []).append(run)
    choices = {}
    for process, own in sorted(processes.items()):
        settings = tuple(worst_of(own, setting) for setting in sorted(own[0].offsets))
        chosen = min(settings, key=lambda worst: (worst.error, worst.setting))
        choices[process] = Choice(process, chosen, settings)
    return choices


def steps(runs):
    """Per corner, the delay step from each setting to the next at STEP_POINT."""
    found = {}
    for run in runs:
        if (run.point.vdd, run.point.temp) != STEP_POINT:
            continue
        settings = sorted(run.offsets)
        found[run.point.corner] = Step(
            run.point.corner, run.stage_ps,
            tuple(run.offsets[high] - run.offsets[low] for low, high in zip(settings, settings[1:])))
    return [found[corner] for corner in sorted(found)]


# REPORT

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alstave.monitor.offset")
    parser.add_argument("folder", help=f"the {BENCH} runs of signoff sim, or its --out folder")
    options = parser.parse_args(argv)
    try:
        runs = read_runs(options.folder)
    except AlstaveError as error:
        raise SystemExit(f"alstave.monitor.offset: {error}")

    for choice in choose(runs).values():
        chosen = choice.chosen
        print(f"{choice.process}: setting {chosen.setting}, worst {chosen.offset:+.4f} LSB "
              f"at {chosen.point}")
        for worst in choice.settings:
            print(f"  setting {worst.setting}  worst {worst.offset:+8.4f} LSB  at {worst.point}")

    vdd, temp = STEP_POINT
    print(f"step between settings at {vdd:g} V {temp:g} C, mean (least to greatest)")
    for step in steps(runs):
        low, high = min(step.steps_lsb), max(step.steps_lsb)
        print(f"  {step.corner:<14} t {step.stage_ps:6.2f} ps  "
              f"{step.ps(step.mean_lsb):5.2f} ps ({step.ps(low):.2f} to {step.ps(high):.2f})  "
              f"{step.eighths(step.mean_lsb):.3f} t/8 ({step.eighths(low):.3f} to "
              f"{step.eighths(high):.3f})")


if __name__ == "__main__":
    main()
