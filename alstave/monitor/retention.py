import os
import sys
from pathlib import Path

from alstave import AlstaveError
from alstave.spice import read_wrdata

BAND = 0.10  # share of the supply a stored node may lose
WAVEFORMS = "retention.txt"


def read_waveforms(path):
    """Columns of the retention bench's wrdata file.

    The first column is time and the second the supply. Each latch follows
    as a pair of columns, its D and its storage node.
    """
    names, columns = read_wrdata(path)
    if len(names) < 4 or len(names) % 2:
        raise AlstaveError(f"{path}: header {names} is not time, supply and D, node pairs")
    return names, columns


def crossing(time, values, level, start=None):
    """First time at or after start where values pass level from the side they start on.

    Linear between samples. None where the level is never passed.
    """
    first = values[0] if start is None else interpolate(time, values, start)
    above = first > level
    previous = (time[0], values[0]) if start is None else (start, first)
    for moment, value in zip(time, values):
        if start is not None and moment <= start:
            continue
        if (value > level) != above:
            share = (level - previous[1]) / (value - previous[1])
            return previous[0] + share * (moment - previous[0])
        previous = (moment, value)
    return None


def interpolate(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            if span == 0:
                return values[index]
            share = (moment - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise AlstaveError(f"time {moment:.4g} s lies past the end of the run")


def hold_time(time, supply, drive, node, name):
    """Seconds from the D switch until the storage node leaves its band, and the stored value."""
    rail = supply[0]
    stored_one = drive[0] > rail / 2
    switch = crossing(time, drive, rail / 2)
    if switch is None:
        raise AlstaveError(f"{name}: D never switches to the opposite rail")

    # The node may overshoot its rail through charge injection when the gate
    # closes. That is a stronger level, so only the side towards the other
    # rail bounds the band.
    level = (1 - BAND) * rail if stored_one else BAND * rail
    at_switch = interpolate(time, node, switch)
    if (at_switch < level) if stored_one else (at_switch > level):
        return 0.0, stored_one
    leave = crossing(time, node, level, start=switch)
    if leave is None:
        raise AlstaveError(f"{name}: node stays inside its {BAND:.0%} band to the end of the run "
                           f"at {time[-1] * 1e9:.4g} ns (last {node[-1]:.4g} V, band edge "
                           f"{level:.4g} V), so the run gives no figure")
    return leave - switch, stored_one


def retention_ns(path):
    names, columns = read_waveforms(path)
    time, supply = columns[0], columns[1]
    if min(supply) <= 0:
        raise AlstaveError(f"{path}: supply column {names[1]} is not positive")

    times = {True: [], False: []}
    for column in range(2, len(columns), 2):
        held, stored_one = hold_time(time, supply, columns[column], columns[column + 1],
                                     names[column + 1])
        times[stored_one].append(held)
    if not times[True] or not times[False]:
        missing = "1" if not times[True] else "0"
        raise AlstaveError(f"{path}: no latch holds a stored {missing}")
    return min(times[True] + times[False]) * 1e9


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / WAVEFORMS
    try:
        value = retention_ns(path)
    except AlstaveError as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1
    print(f"retention_ns = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
