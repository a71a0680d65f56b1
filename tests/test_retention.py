import re
from pathlib import Path

import numpy
import pytest

from alstave import AlstaveError, spice
from alstave.kit import model_lines
from alstave.monitor import retention

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.98
SWITCH = 1e-9
STEP = 0.1e-9
NAMES = ["time", "v(vpwr)"]


def latch(times, stored_one, leave, floor=None):
    """D and storage node of one latch whose node drifts linearly out of its band.

    The node reaches the band edge leave seconds after the D switch, unless
    floor stops the drift first at that distance from the starting rail.
    """
    rail = VDD if stored_one else 0.0
    toward = -1 if stored_one else 1
    slope = retention.BAND * VDD / leave
    drive, node = [], []
    for moment in times:
        share = min(max((moment - SWITCH + STEP) / (2 * STEP), 0.0), 1.0)
        drive.append(rail + toward * VDD * share)
        drift = slope * max(moment - SWITCH, 0.0)
        if floor is not None:
            drift = min(drift, floor)
        node.append(rail + toward * drift)
    return drive, node


def write(path, latches, end):
    times = [index * STEP for index in range(int(round(end / STEP)) + 1)]
    names = list(NAMES)
    columns = [times, [VDD] * len(times)]
    for number, (stored_one, leave, floor) in enumerate(latches):
        drive, node = latch(times, stored_one, leave, floor)
        names += [f"v(d{number})", f"v(x{number}.store)"]
        columns += [drive, node]
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


# SHORTER OF THE TWO

@pytest.mark.parametrize("one_ns, zero_ns", [(30, 50), (50, 30)])
@pytest.mark.parametrize("one_first", [True, False])
def test_shorter_of_stored_one_and_zero(tmp_path, one_ns, zero_ns, one_first):
    latches = [(True, one_ns * 1e-9, None), (False, zero_ns * 1e-9, None)]
    if not one_first:
        latches.reverse()
    path = write(tmp_path / "retention.txt", latches, 80e-9)
    assert retention.retention_ns(path) == pytest.approx(30, abs=1e-6)


def test_overshoot_beyond_the_rail_is_inside_the_band(tmp_path):
    overshoot = 0.15
    path = write(tmp_path / "retention.txt", [(True, 40e-9, None), (False, 90e-9, None)], 200e-9)
    text = path.read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    for row in rows:
        if float(row[0]) > SWITCH:
            row[3] = f"{float(row[3]) + overshoot:.10e}"
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    edge = retention.BAND * VDD
    assert retention.retention_ns(path) == pytest.approx(40 * (edge + overshoot) / edge, rel=1e-6)


def test_both_stored_values_are_needed(tmp_path):
    path = write(tmp_path / "retention.txt", [(True, 30e-9, None), (True, 50e-9, None)], 80e-9)
    with pytest.raises(AlstaveError, match="no latch holds a stored 0"):
        retention.retention_ns(path)


# NODE THAT STAYS IN ITS BAND

@pytest.mark.parametrize("stored_one", [True, False])
def test_node_that_never_leaves_fails(tmp_path, stored_one, monkeypatch, capsys):
    latches = [(stored_one, 30e-9, 0.05 * VDD), (not stored_one, 30e-9, None)]
    write(tmp_path / "retention.txt", latches, 80e-9)
    with pytest.raises(AlstaveError, match="stays inside its 10% band"):
        retention.retention_ns(tmp_path / "retention.txt")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert retention.main() != 0
    assert "retention_ns" not in capsys.readouterr().out


# BAND EDGE

@pytest.mark.parametrize("stored_one", [True, False])
def test_band_edge_just_inside_fails(tmp_path, stored_one):
    floor = retention.BAND * VDD * (1 - 1e-4)
    latches = [(stored_one, 20e-9, floor), (not stored_one, 30e-9, None)]
    path = write(tmp_path / "retention.txt", latches, 80e-9)
    with pytest.raises(AlstaveError, match="stays inside"):
        retention.retention_ns(path)


@pytest.mark.parametrize("stored_one", [True, False])
def test_band_edge_just_past_gives_the_crossing(tmp_path, stored_one):
    floor = retention.BAND * VDD * (1 + 1e-4)
    latches = [(stored_one, 20e-9, floor), (not stored_one, 30e-9, None)]
    path = write(tmp_path / "retention.txt", latches, 80e-9)
    assert retention.retention_ns(path) == pytest.approx(20, abs=1e-6)


# BAD WAVEFORM FILES

def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(AlstaveError, match="no waveform file"):
        retention.retention_ns(tmp_path / "retention.txt")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert retention.main() != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("case", ["garbled.txt", "truncated.txt", "no_header.txt"])
def test_garbled_file_fails(case):
    with pytest.raises(AlstaveError):
        retention.retention_ns(CASES / "retention" / case)


def test_good_file_prints_the_figure(tmp_path, monkeypatch, capsys):
    write(tmp_path / "retention.txt", [(True, 30e-9, None), (False, 50e-9, None)], 80e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert retention.main() == 0
    assert capsys.readouterr().out == "retention_ns = 30\n"


# D LOAD

def setup_lines():
    return model_lines("tt") + [
        f".include {ROOT / 'cells' / 'alstave_jm__dynlatch_1.spice'}",
        ".temp 25",
        ".option gmin=1e-15",  # as signoff's [spice] options
        ".param vdd=1.8",
    ]


def checked_run(deck, run_dir):
    log = spice.run(deck, run_dir)
    trouble = spice.error_lines(log.splitlines())
    if trouble:
        raise AlstaveError(f"{run_dir}: {trouble[0]}")
    return log


def printed(log, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if match is None:
        raise AlstaveError(f"{name} not printed")
    return float(match.group(1))


@pytest.fixture(scope="module")
def loads(tmp_path_factory):
    runs = tmp_path_factory.mktemp("dynlatch")

    bench = (ROOT / "benches" / "dynlatch_load.sp").read_text().splitlines()
    deck = "\n".join(bench[:1] + setup_lines() + bench[1:]) + "\n"
    log = checked_run(deck, runs / "bench")
    low, high = printed(log, "d_low_ff"), printed(log, "d_high_ff")

    # small-signal capacitance at 41 D levels, summed over the swing
    second = (CASES / "dynlatch" / "d_charge_ac.sp").read_text()
    second = second.replace(".include setup.spice", "\n".join(setup_lines()))
    log = checked_run(second, runs / "second")
    points = [(float(share), float(value))
              for share, value in re.findall(r"^capacitance_at (\S+) (\S+)", log, re.M)]
    if len(points) != 41:
        raise AlstaveError(f"{runs / 'second'}: {len(points)} capacitance points, 41 expected")
    shares, capacitances = numpy.array(points).T
    charge_ff = numpy.trapezoid(capacitances, shares * 1.8) * 1e15
    return low, high, charge_ff / 1.8


TOLERANCE = 0.02  # same charge by a second method; the two agree to 0.1 percent at tt


def test_d_capacitance_with_gate_n_low_matches_small_signal_sum(loads):
    low, _, second = loads
    assert low == pytest.approx(second, rel=TOLERANCE)


def test_tolerance_separates_a_value_taken_with_gate_n_high(loads):
    _, high, second = loads
    assert high != pytest.approx(second, rel=TOLERANCE)
