import argparse
import math
import re
from dataclasses import dataclass
from pathlib import Path

from alstave import AlstaveError
from alstave.spice import printed_figures

SAMPLE = re.compile(r"_sample_(\d+)$")


@dataclass(frozen=True)
class Spread:
    name: str
    samples: int
    mean: float
    sigma: float

    @property
    def relative(self):
        return self.sigma / abs(self.mean)


def sample_folders(folder):
    """Run folders of one bench's mismatch samples, in sample order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise AlstaveError(f"{folder}: no such folder of mismatch samples")
    found = sorted((int(match.group(1)), path) for path in folder.iterdir()
                   if path.is_dir() and (match := SAMPLE.search(path.name)))
    return [path for _, path in found]


def read_sample(path, names):
    """The figures a sample's run.log printed as 'name = value', each exactly once."""
    log = Path(path) / "run.log"
    found = printed_figures(log, lambda name: name in names)
    missing = [name for name in names if name not in found]
    if missing:
        raise AlstaveError(f"{log}: no {', '.join(missing)}")
    return found


def spread(name, values):
    """Mean and sample standard deviation of one figure over the samples."""
    if len(values) < 2:
        raise AlstaveError(f"{name}: {len(values)} sample, at least 2 are needed for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    if sigma == 0:
        raise AlstaveError(f"{name}: all {len(values)} samples are equal, so mismatch was not applied")
    return Spread(name, len(values), mean, sigma)


def spreads(folder, names):
    folders = sample_folders(folder)
    if not folders:
        raise AlstaveError(f"{folder}: no sample folders")
    values = {name: [] for name in names}
    for path in folders:
        for name, value in read_sample(path, names).items():
            values[name].append(value)
    return [spread(name, values[name]) for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alstave.monitor.mismatch")
    parser.add_argument("folder", help="a bench's folder of samples from signoff sim")
    parser.add_argument("names", nargs="+", help="figures the bench prints")
    options = parser.parse_args(argv)
    try:
        found = spreads(options.folder, options.names)
    except AlstaveError as error:
        raise SystemExit(f"alstave.monitor.mismatch: {error}")
    print(f"{'figure':<16} {'samples':>7} {'mean':>10} {'sigma':>10} {'sigma/mean':>10}"
          f" {'mean-3sigma':>12} {'mean+3sigma':>12}")
    for item in found:
        print(f"{item.name:<16} {item.samples:>7} {item.mean:>10.4g} {item.sigma:>10.4g}"
              f" {item.relative:>10.4f} {item.mean - 3 * item.sigma:>12.4g}"
              f" {item.mean + 3 * item.sigma:>12.4g}")


if __name__ == "__main__":
    main()
