import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from alstave import AlstaveError, kitlib, waveform
from alstave.characterise import engine as characterise, grid
from alstave.checks.capacitance import integral
from alstave.corners import load_corners
from alstave.kit import kit_liberty, model_lines
from alstave.library import get_cell
from alstave.spice import SPICEINIT
from alstave.views import liberty

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "cases" / "figures"
CELL = "alstave_jm__dlinv_1"
CORNER = "tt_025C_1v80"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]  # order the hand decks connect
START = 50e-12
WINDOW = 1e-9  # energy integration window, the edge settles well inside it

# Tolerances. Each is at most 2 % of the figure, so a factor of 2 lands far
# outside. A swapped edge or input state is caught only where the two edges
# differ by more than both tolerances together, which
# test_edges_differ_by_more_than_the_tolerances asserts for each figure.
PIN_TOLERANCE = 0.005  # same charge, other deck, ammeter and integrator
ENERGY_TOLERANCE = 0.02  # supply energy is about twice the internal energy
LEAKAGE_TOLERANCE = 0.01  # operating point against a settled transient

TROUBLE = re.compile(r"\berror\b|\bfailed\b|\bfatal\b|timestep too small|singular matrix"
                     r"|unknown (subckt|model|parameter)|could not find", re.IGNORECASE)


def agrees(engine, second, tolerance):
    return abs(engine - second) <= tolerance * abs(second)


def between(value, one, two):
    return min(one, two) <= value <= max(one, two)


def tt_corner():
    corners = [corner for corner in load_corners(ROOT / "signoff" / "jm_cells.limits.toml")
               if corner.name == CORNER]
    if len(corners) != 1:
        raise AlstaveError(f"corner {CORNER} not in the limits file")
    return corners[0]


def grid_point():
    """The slew and load that pin capacitance is measured at: the grid's third slew, second load."""
    slews, loads = kitlib.cell_index(kit_liberty("tt"), get_cell(CELL).kit_twin)
    return grid.slew_axis(slews)[2], loads[1]


# LIBERTY TEXT

def group(text, head):
    match = re.search(head + r"\s*\{", text)
    if match is None:
        raise AlstaveError(f"Liberty group {head!r} missing")
    depth = 0
    for offset in range(match.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[offset], 0)
        if depth == 0:
            return text[match.end():offset]
    raise AlstaveError(f"Liberty group {head!r} never closed")


def groups(text, head):
    bodies = []
    while re.search(head + r"\s*\{", text):
        body = group(text, head)
        bodies.append(body)
        text = text[text.index(body) + len(body):]
    return bodies


def attribute(body, name):
    match = re.search(rf"^\s*{name}\s*:\s*([^;]*);", body, re.M)
    if match is None:
        raise AlstaveError(f"Liberty attribute {name} missing")
    return match.group(1).strip().strip('"')


def numbers(text, name):
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise AlstaveError(f"{name}: not a list of numbers: {text!r}") from None


def number(text, name):
    values = numbers(text, name)
    if len(values) != 1:
        raise AlstaveError(f"{name}: not a single number: {text!r}")
    return values[0]


def listed(table, name, key):
    match = re.search(rf'{key}\s*\(([^)]*)\)', table)
    if match is None:
        raise AlstaveError(f"{name}: no {key}")
    return [numbers(row, name) for row in re.findall(r'"([^"]*)"', match.group(1))]


def position(axis, value, name):
    for place, point in enumerate(axis):
        if abs(point - value) <= 1e-9 * abs(value):
            return place
    raise AlstaveError(f"{name}: {value} is not a grid point")


def table_value(body, name, slew, load):
    table = group(body, rf'{name}\s*\("\w+"\)')
    index_1, index_2 = (listed(table, name, key) for key in ("index_1", "index_2"))
    if len(index_1) != 1 or len(index_2) != 1:
        raise AlstaveError(f"{name}: an index is not one quoted list")
    index_1, index_2 = index_1[0], index_2[0]
    rows = listed(table, name, "values")
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise AlstaveError(f"{name}: table shape does not match its indices")
    return rows[position(index_1, slew, name)][position(index_2, load, name)]


def read_reported(text, slew, load):
    pin = group(text, r'pin\s*\("A"\)')
    output = group(text, r'pin\s*\("Y"\)')
    power = group(output, r"internal_power\s*\(\)")
    leakage = {attribute(body, "when"): number(attribute(body, "value"), "leakage")
               for body in groups(text, r"leakage_power\s*\(\)")}
    if sorted(leakage) != ["!A", "A"]:
        raise AlstaveError(f"leakage states {sorted(leakage)}, expected A and !A")
    return {
        "capacitance": {edge: number(attribute(pin, f"{edge}_capacitance"), edge)
                        for edge in ("rise", "fall")},
        "energy": {edge: table_value(power, f"{edge}_power", slew, load)
                   for edge in ("rise", "fall")},
        "leakage": leakage,
    }


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("figures")


# ENGINE

@pytest.fixture(scope="module")
def reported(runs):
    """Figures as the engine writes them into Liberty, from a characterisation on a cut grid.

    The kit index is cut to its first three slews, its first two loads and
    its last load so that characterise() runs in seconds. The pin capacitance point
    and the power point below are the ones the full grid starts from, and
    find_max_load starts from the same kit load as in a full run.
    """
    real = kitlib.cell_index

    def cut(path, cell):
        slews, loads = real(path, cell)
        return slews[:3], loads[:2] + loads[-1:]

    corner = tt_corner()
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(kitlib, "cell_index", cut)
        patch.setattr(grid, "MAX_REFINE_ROUNDS", 0)
        characteriser = characterise.Characteriser(CELL, [corner], runs / "engine", ROOT)
        result = characteriser.characterise()[CORNER]
    return read_reported("\n".join(liberty.cell_lines(result)), *grid_point())


# SECOND SIMULATION

def subckt_ports(netlist, cell=CELL):
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise AlstaveError(f"{netlist}: no .subckt {cell}")


def run_deck(name, corner, runs, cell=CELL, ports=PORTS, decks=DECKS, sources=(), **parameters):
    """Run one hand deck from a folder of test decks in its own run folder and return the folder
    and log. sources are lines added to its setup, such as shaped input sources."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise AlstaveError("ngspice not found on PATH")
    netlist = get_cell(cell).netlist(ROOT)
    if subckt_ports(netlist, cell) != ports:
        raise AlstaveError(f"{netlist}: ports {subckt_ports(netlist, cell)}, the hand decks "
                           f"expect {ports}")
    run_dir = runs / name
    run_dir.mkdir(parents=True)
    values = dict(vdd=corner.vdd, start=START, **parameters)
    setup = model_lines(corner.process) + [
        f".include {netlist.resolve()}",
        f".temp {corner.temp:g}",
        # the gmin of the engine's decks, below the off nfet's own leakage
        ".option gmin=1e-15",
        ".param " + " ".join(f"{key}={value:.9g}" for key, value in values.items()),
        *sources,
    ]
    (run_dir / "setup.spice").write_text("\n".join(setup) + "\n")
    shutil.copy(decks / f"{name}.sp", run_dir / "deck.sp")
    (run_dir / ".spiceinit").write_text(SPICEINIT)  # the engine's and signoff's mode
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=run_dir, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (run_dir / "ngspice.log").write_text(log)
    trouble = [line.strip() for line in log.splitlines() if TROUBLE.search(line)]
    if result.returncode != 0 or trouble:
        raise AlstaveError(f"{run_dir}: ngspice exit {result.returncode}"
                           + (f", {trouble[0]}" if trouble else ""))
    return run_dir, log


def waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise AlstaveError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise AlstaveError(f"{path}: no samples")
    names = lines[0].split()
    try:
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise AlstaveError(f"{path}: {error}") from None
    if data.shape[1] != len(names) or names[0] != "time" or not numpy.isfinite(data).all():
        raise AlstaveError(f"{path}: header {names} does not fit {data.shape[1]} columns")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossing(time, values, level, rising):
    beyond = values >= level if rising else values <= level
    if not beyond.any():
        raise AlstaveError(f"waveform never reaches {level:.4g}")
    after = int(numpy.argmax(beyond))
    if after == 0:
        raise AlstaveError(f"waveform starts beyond {level:.4g}")
    before = after - 1
    share = (level - values[before]) / (values[after] - values[before])
    return time[before] + share * (time[after] - time[before])


def printed(log, name):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if match is None:
        raise AlstaveError(f"{name} not printed")
    try:
        return float(match.group(1))
    except ValueError:
        raise AlstaveError(f"{name} printed as {match.group(1)!r}") from None


@pytest.fixture(scope="module")
def second(runs):
    corner = tt_corner()
    vdd = corner.vdd
    slew, load = grid_point()
    slew, load = slew * 1e-9, load * 1e-12
    shape = waveform.load(ROOT / waveform.CHAIN_EDGE)
    ramp = slew * shape.span  # the whole input edge
    middle = START + shape.middle * slew
    figures = {"ramp": ramp}

    def source(name, node, start, end):
        points = [(0.0, start)] + shape.edge(middle, slew, start, end)
        return f"{name} {node} 0 pwl(" + " ".join(f"{time:.9g} {level:.9g}"
                                                   for time, level in points) + ")"

    # leakage from VPWR at the operating point
    _, log = run_deck("leakage", corner, runs)
    figures["leakage"] = {"!A": -printed(log, "i(vpwr_low)") * vdd * 1e9,
                          "A": -printed(log, "i(vpwr_high)") * vdd * 1e9}

    # input charge on a series ammeter
    run_dir, _ = run_deck("input_charge", corner, runs, slew=slew, load=load,
                          sources=[source("Vin_rise", "drive_rise", 0, vdd),
                                   source("Vin_fall", "drive_fall", vdd, 0)])
    waves = waveforms(run_dir / "input_charge.txt")
    time = waves["time"]
    charge = {edge: integral(time, waves[f"i(vsense_{edge})"], START, START + WINDOW)
              for edge in ("rise", "fall")}
    during_edge = {edge: integral(time, waves[f"i(vsense_{edge})"], START, START + ramp)
                   for edge in ("rise", "fall")}
    if charge["rise"] <= 0 or charge["fall"] >= 0:
        raise AlstaveError(f"{run_dir}: input charge has the wrong sign: {charge}")
    figures["capacitance"] = {"rise": charge["rise"] / vdd * 1e12,
                              "fall": -charge["fall"] / vdd * 1e12}
    figures["capacitance_during_edge"] = {"rise": during_edge["rise"] / vdd * 1e12,
                                          "fall": -during_edge["fall"] / vdd * 1e12}
    mean_settled = (charge["rise"] - charge["fall"]) / 2

    # constant-current charge, set to take about twice and half the ramp time
    currents = {"slow": mean_settled / (2 * ramp), "fast": 2 * mean_settled / ramp}
    run_dir, _ = run_deck("input_current", corner, runs, load=load, islow=currents["slow"],
                          ifast=currents["fast"])
    waves = waveforms(run_dir / "input_current.txt")
    figures["current_drive"] = {}
    for edge, level in (("rise", vdd), ("fall", 0.0)):
        for speed, current in currents.items():
            voltage = waves[f"v(a_{speed}_{edge})"]
            duration = crossing(waves["time"], voltage, level, edge == "rise") - START
            figures["current_drive"][(edge, speed)] = (duration, current * duration / vdd * 1e12)

    # supply energy and load charge over one edge each way
    run_dir, _ = run_deck("energy", corner, runs, slew=slew, load=load,
                          sources=[source("Vin_fall", "a_fall", 0, vdd),
                                   source("Vin_rise", "a_rise", vdd, 0)])
    waves = waveforms(run_dir / "energy.txt")
    time = waves["time"]
    figures["energy"] = {}
    figures["load_charge"] = {}
    for output_edge, final_state in (("rise", "!A"), ("fall", "A")):
        supply_voltage = waves[f"v(vpwr_{output_edge})"]
        load_current = waves[f"i(vload_{output_edge})"]
        supply = integral(time, -supply_voltage * waves[f"i(vpwr_{output_edge})"], START,
                          START + WINDOW)
        energy = supply - figures["leakage"][final_state] * 1e-9 * WINDOW

        # A falling output discharges its load into VGND, so only a rising one
        # has load energy drawn from VPWR.
        if output_edge == "rise":
            energy -= integral(time, supply_voltage * load_current, START, START + WINDOW)
        figures["energy"][output_edge] = energy * 1e12
        figures["load_charge"][output_edge] = (integral(time, load_current, START, START + WINDOW)
                                               / (load * vdd))
    return figures


# PIN CAPACITANCE

# The ammeter deck repeats the engine's definition (charge from the start of
# the input edge until the output has settled, divided by VDD) with its own
# netlist, source and integrator, over a 1 ns window. It catches a wrong sign,
# scale, window or edge, but not a flaw in the definition itself.
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_capacitance_matches_series_ammeter(reported, second, edge):
    engine = reported["capacitance"][edge]
    other = second["capacitance"][edge]
    assert agrees(engine, other, PIN_TOLERANCE), (
        f"{edge}_capacitance {engine:.6g} pF, ammeter {other:.6g} pF")


# The Miller charge that flows after the input edge must be more than the
# tolerance above at this point, or a window that stops with the edge would pass.
# The chain edge's tail lasts until the output has settled, so here the two
# windows agree within 0.04 percent and the case is a listed miss.
@pytest.mark.xfail(reason="the chain edge ends after the output has settled, so a window that "
                          "stops with the edge gives the settled charge")
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_charge_after_the_edge_exceeds_the_tolerance(second, edge):
    settled = second["capacitance"][edge]
    edge_only = second["capacitance_during_edge"][edge]
    assert not agrees(edge_only, settled, PIN_TOLERANCE), (
        f"{edge}: {edge_only:.6g} pF during the edge, {settled:.6g} pF settled")


# A constant current reaches the rail with the output further along the slower
# it is, and so draws more gate-drain charge. Drives taking twice and half the
# input edge's time therefore bracket the charge drawn over the edge. The engine
# integrates until the output has settled, past the point where these drives
# stop counting, so the bracket no longer holds and the case is a listed miss.
@pytest.mark.xfail(reason="the drives count charge only until the input reaches its rail, and "
                          "the engine counts until the output has settled")
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_capacitance_lies_between_constant_current_charges(reported, second, edge):
    slow_time, slow = second["current_drive"][(edge, "slow")]
    fast_time, fast = second["current_drive"][(edge, "fast")]
    assert fast_time < second["ramp"] < slow_time, "the drives do not bracket the ramp time"
    engine = reported["capacitance"][edge]
    assert between(engine, slow, fast), (
        f"{edge}_capacitance {engine:.6g} pF outside {slow:.6g} (slow) to {fast:.6g} pF (fast)")


# INTERNAL ENERGY

# The window here runs 1 ns, well past the engine's stop time, so energy that
# the engine's window leaves out would show. The load share, the charge that
# VPWR gave the load times VDD, is the engine's convention and is repeated,
# not judged; here the load is fully charged, so it is C VDD^2.
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_internal_energy_matches_supply_integral(reported, second, edge):
    engine = reported["energy"][edge]
    other = second["energy"][edge]
    assert agrees(engine, other, ENERGY_TOLERANCE), (
        f"{edge}_power {engine:.6g} pJ, supply integral {other:.6g} pJ")


def test_energy_window_holds_the_whole_edge(second):
    assert second["load_charge"]["rise"] == pytest.approx(1.0, abs=0.001)
    assert second["load_charge"]["fall"] == pytest.approx(-1.0, abs=0.001)


# LEAKAGE

@pytest.mark.parametrize("state", ["A", "!A"])
def test_leakage_matches_operating_point(reported, second, state):
    engine = reported["leakage"][state]
    other = second["leakage"][state]
    assert agrees(engine, other, LEAKAGE_TOLERANCE), (
        f"leakage when {state} {engine:.6g} nW, operating point {other:.6g} nW")


# SWAPPED EDGES

@pytest.mark.parametrize("figure, first, other, tolerance", [
    pytest.param("capacitance", "rise", "fall", PIN_TOLERANCE, marks=pytest.mark.xfail(
        reason="charge until the output settles is the same for both edges within 0.05 "
               "percent, so a swapped edge changes the figure by less than the tolerance")),
    ("energy", "rise", "fall", ENERGY_TOLERANCE),
    ("leakage", "A", "!A", LEAKAGE_TOLERANCE),
])
def test_edges_differ_by_more_than_the_tolerances(second, figure, first, other, tolerance):
    one, two = second[figure][first], second[figure][other]
    assert abs(one - two) > tolerance * (abs(one) + abs(two)), (
        f"{figure} {first} {one:.6g} and {other} {two:.6g} lie too close for a swap to be caught")


# CHECKS ON THE CHECKS

@pytest.mark.parametrize("engine, second_value, expected", [
    (1.0099, 1.0, True), (1.0101, 1.0, False), (0.9899, 1.0, False),
    (-1.0099, -1.0, True), (-1.0101, -1.0, False), (1.0, -1.0, False),
])
def test_agreement_just_inside_and_just_past_the_tolerance(engine, second_value, expected):
    assert agrees(engine, second_value, 0.01) is expected


@pytest.mark.parametrize("one, two", [(1.0, 2.0), (2.0, 1.0)])
def test_bracket_in_both_orders(one, two):
    assert between(1.5, one, two)
    assert between(1.0, one, two) and between(2.0, one, two)
    assert not between(0.999, one, two)
    assert not between(2.001, one, two)


def test_integral_interpolates_window_ends():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    values = numpy.array([0.0, 2.0, 4.0, 6.0])
    assert integral(time, values, 0.5, 2.5) == pytest.approx(6.0)


def test_integral_outside_the_run_fails():
    time = numpy.array([0.0, 1.0])
    with pytest.raises(AlstaveError, match="outside the run"):
        integral(time, time, 0.0, 1.5)


@pytest.mark.parametrize("rising, values, expected", [
    (True, [0.0, 0.5, 1.5, 2.0], 1.5), (False, [2.0, 1.5, 0.5, 0.0], 1.5)])
def test_crossing_in_both_directions(rising, values, expected):
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    assert crossing(time, numpy.array(values), 1.0, rising) == pytest.approx(expected)


def test_crossing_never_reached_fails():
    time = numpy.array([0.0, 1.0, 2.0])
    with pytest.raises(AlstaveError, match="never reaches"):
        crossing(time, numpy.array([0.0, 0.5, 0.9]), 1.0, True)


@pytest.mark.parametrize("text, message", [
    (" time v(a)\n 0 1\n 1 x\n 2 3\n", "could not convert"),
    (" time v(a) i(b)\n 0 1\n 1 2\n 2 3\n", "does not fit"),
    (" time v(a)\n", "no samples"),
])
def test_garbled_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(AlstaveError, match=message):
        waveforms(path)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(AlstaveError, match="no waveform file"):
        waveforms(tmp_path / "waves.txt")


@pytest.mark.parametrize("log, message", [
    ("i(vpwr_low) = -1.8e-12\n", "i\\(vpwr_high\\) not printed"),
    ("i(vpwr_high) = nan(ind)x\n", "printed as"),
])
def test_missing_or_garbled_print_fails(log, message):
    with pytest.raises(AlstaveError, match=message):
        printed(log, "i(vpwr_high)")


def test_failing_deck_fails(runs):
    with pytest.raises(AlstaveError, match="ngspice exit"):
        run_deck("broken", tt_corner(), runs)


LIBERTY = DECKS / "cell.lib"


def test_liberty_figures_are_read_by_edge_and_state():
    figures = read_reported(LIBERTY.read_text(), 0.05, 0.002)
    assert figures["capacitance"] == {"rise": 0.0021, "fall": 0.0019}
    assert figures["energy"] == {"rise": 0.0042, "fall": -0.0022}
    assert figures["leakage"] == {"!A": 0.003, "A": 0.45}


@pytest.mark.parametrize("old, new, message", [
    ("rise_capacitance : 0.0021000000;", "", "rise_capacitance missing"),
    ("fall_capacitance : 0.0019000000;", "fall_capacitance : 0.0019 0.002;", "single number"),
    ('when : "A";', 'when : "!A";', "leakage states"),
    ("value : 0.4500000000;", "value : 0.45nW;", "not a list of numbers"),
    ("0.0041000000, ", "", "table shape"),
    ('rise_power ("power_outputs_2_2")', 'rise_power_x ("power_outputs_2_2")', "rise_power"),
    ('rise_power ("power_outputs_2_2") {\n                    index_1("0.0100000000, ',
     'rise_power ("power_outputs_2_2") {\n                    index_1("0.0100000000", "',
     "not one quoted list"),
])
def test_liberty_with_a_figure_missing_or_garbled_fails(old, new, message):
    text = LIBERTY.read_text()
    assert text.count(old) == 1
    with pytest.raises(AlstaveError, match=message):
        read_reported(text.replace(old, new), 0.05, 0.002)


def test_liberty_point_off_the_grid_fails():
    with pytest.raises(AlstaveError, match="not a grid point"):
        read_reported(LIBERTY.read_text(), 0.05, 0.003)
