import re
from pathlib import Path

import pytest

from alstave import AlstaveError, spice, waveform
from alstave.characterise.engine import Characteriser
from alstave.corners import load_corners, select
from alstave.library import INPUT_STAGE, SELECTS, get_cell, setting_when
from alstave.views.liberty import sdf_condition
from test_figures import (agrees, attribute, group, groups, integral, number, tt_corner,
                          waveforms)
from test_figures import run_deck as figures_run_deck

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "cases" / "pdinv"
LIBERTY = ROOT / "lib" / "alstave_jm__tt_025C_1v80.lib"
PORTS = ["A", "S0", "S1", "S2", "VGND", "VNB", "VPB", "VPWR", "Y"]  # order the hand decks connect
SELECT_TOLERANCE = 0.01  # same charge, other deck, ammeter and integrator


# CONDITIONS

@pytest.mark.parametrize("when, condition", [
    ("!S2&!S1&!S0", "S2 == 1'b0 && S1 == 1'b0 && S0 == 1'b0"),
    ("S2&!S1&S0", "S2 == 1'b1 && S1 == 1'b0 && S0 == 1'b1"),
    ("B", "B == 1'b1"),
])
def test_sdf_condition_of_a_product(when, condition):
    assert sdf_condition(when) == condition


@pytest.mark.parametrize("when", ["S2|S1", "!!S0", "S2&(S1)"])
def test_sdf_condition_of_anything_else_fails(when):
    with pytest.raises(AlstaveError, match="not a product of pins"):
        sdf_condition(when)


def test_every_setting_has_its_own_arc():
    arcs = get_cell(INPUT_STAGE).arcs
    assert [arc.when for arc in arcs] == [setting_when(setting) for setting in range(8)]
    assert setting_when(6) == "S2&S1&!S0"


# THE STATE THAT IS SIMULATED

def simulated_setting(deck, key):
    """The S2 S1 S0 setting that the side sources of one record hold, read from the deck."""
    body = deck[deck.index(f"ALSTAVE begin {key}"):deck.index(f"ALSTAVE end {key}")]
    setting = 0
    for bit, pin in enumerate(reversed(SELECTS)):
        match = re.search(rf"alter @v{pin.lower()}\[pwl\] = \[ 0 (\S+) ", body)
        if match is None:
            raise AlstaveError(f"{key}: no source for {pin}")
        setting |= (float(match.group(1)) > 0.9) << bit
    return setting


@pytest.fixture(scope="module")
def deck():
    corners = select(load_corners(ROOT / "signoff" / "jm_cells.limits.toml"), ["tt_025C_1v80"])
    characteriser = Characteriser(INPUT_STAGE, corners, Path("unused"), ROOT)
    records = []
    for setting, arc in enumerate(get_cell(INPUT_STAGE).arcs):
        request = characteriser.delay_request("tt_025C_1v80", arc, "rise", 0.05, 0.005)
        records.append(characteriser._template_record(f"s{setting}", request))
    return "".join(spice.render(record["template"], record=record) for record in records)


def test_each_arc_simulates_the_state_its_when_names(deck):
    assert [simulated_setting(deck, f"s{setting}") for setting in range(8)] == list(range(8))


def test_a_deck_with_s1_and_s0_swapped_fails(deck):
    swapped = deck.replace("@vs1[", "@vtemp[").replace("@vs0[", "@vs1[").replace("@vtemp[", "@vs0[")
    read = [simulated_setting(swapped, f"s{setting}") for setting in range(8)]
    assert read != list(range(8))
    assert [setting for setting in range(8) if read[setting] != setting] == [1, 2, 5, 6]


# SELECT CAPACITANCE

def select_capacitance(text):
    cell = group(text, rf'cell\s*\("{INPUT_STAGE}"\)')
    pin = group(cell, r'pin\s*\("S0"\)')
    if groups(pin, r"timing\s*\(\)"):
        raise AlstaveError("S0 has a timing group")
    return {edge: number(attribute(pin, f"{edge}_capacitance"), f"S0 {edge}")
            for edge in ("rise", "fall")}


@pytest.fixture(scope="module")
def select_charge(tmp_path_factory):
    """S0 capacitance with A low and S1, S2 low, charge until settled over the swing, in pF."""
    corner = tt_corner()
    runs = tmp_path_factory.mktemp("pdinv")
    characteriser = Characteriser(INPUT_STAGE, [corner], Path("unused"), ROOT)
    slews, loads = characteriser.index_points(corner.name)
    slew, load = slews[2] * 1e-9, loads[1] * 1e-12  # the engine's capacitance point
    shape = waveform.load(ROOT / waveform.CHAIN_EDGE)
    start = 0.05e-9
    points = {edge: [(0.0, begin)] + shape.edge(start + shape.middle * slew, slew, begin, end)
              for edge, begin, end in (("rise", 0.0, corner.vdd), ("fall", corner.vdd, 0.0))}
    sources = [f"Vs0_{edge} drive_{edge} 0 pwl(" + " ".join(f"{time:.9g} {level:.9g}"
                                                          for time, level in points[edge]) + ")"
               for edge in ("rise", "fall")]
    run_dir, _ = figures_run_deck("select_charge", corner, runs, INPUT_STAGE, PORTS, DECKS,
                                  sources, load=load)
    waves = waveforms(run_dir / "select_charge.txt")
    # Y must have settled at its high rail by the end of the window
    assert waves["v(y_rise)"][-1] == pytest.approx(corner.vdd, abs=0.02 * corner.vdd)
    return {edge: abs(integral(waves["time"], waves[f"i(vsense_{edge})"], start, 1.55e-9))
            / corner.vdd * 1e12 for edge in ("rise", "fall")}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_select_capacitance_matches_series_ammeter(select_charge, edge):
    engine = select_capacitance(LIBERTY.read_text())[edge]
    assert agrees(engine, select_charge[edge], SELECT_TOLERANCE), (
        f"S0 {edge}_capacitance {engine:.6g} pF, ammeter {select_charge[edge]:.6g} pF")


def test_select_tolerance_catches_a_factor_of_two():
    assert not agrees(2.0, 1.0, SELECT_TOLERANCE)
