import os
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from alstave import kitlib, waveform
from alstave.characterise.engine import ArcTables, CellCorner
from alstave.characterise.latch import ConstraintTables
from alstave.corners import load_corners
from alstave.kit import kit_liberty
from alstave.library import KIT_REFERENCE, get_cell
from alstave.views.liberty import cell_lines, header, render_library, write_library

EXACT = [
    "delay_model", "time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
    "pulling_resistance_unit", "capacitive_load_unit", "default_max_transition",
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_derate_from_library", "bus_naming_style", "in_place_swap_mode",
]


def numeric(value):
    if isinstance(value, list):
        return [numeric(item) for item in value]
    words = [word.strip(' "') for word in str(value).split(",")]
    try:
        return [float(word) for word in words]
    except ValueError:
        return words


@pytest.fixture(scope="module", params=[corner.name for corner in load_corners()])
def pair(request, tmp_path_factory):
    corner = next(corner for corner in load_corners() if corner.name == request.param)
    path = tmp_path_factory.mktemp("lib") / f"{corner.name}.lib"
    text = "\n".join(header(corner, {(7, 7), (9, 11)}, "alstave build")) + "}\n"
    path.write_text(text)
    return kitlib.header(path), kitlib.header(kit_liberty(corner.process)), corner


def test_units_and_thresholds_match_the_kit(pair):
    ours, kit, _ = pair
    for name in EXACT:
        assert numeric(ours[name]) == numeric(kit[name]), name


def test_driver_waveform_is_the_chain_edge_at_the_kit_slews(pair):
    ours, kit, _ = pair
    ours, kit = ours["normalized_driver_waveform"], kit["normalized_driver_waveform"]
    shape = waveform.load()
    assert ours["name"] == "chain_edge"
    assert ours["index_1"] == kit["index_1"]
    assert ours["index_2"] == pytest.approx([share for _, share in shape.points])
    for slew, row in zip(ours["index_1"], ours["values"], strict=True):
        assert [value / slew for value in row] == pytest.approx(
            [time for time, _ in shape.points], abs=1e-6)


def test_kit_reference_keeps_the_kit_ramp(tmp_path):
    corner = load_corners()[0]
    path = tmp_path / "kit.lib"
    path.write_text("\n".join(header(corner, {(7, 7)}, "alstave build", KIT_REFERENCE)) + "}\n")
    ours = kitlib.header(path)["normalized_driver_waveform"]
    kit = kitlib.header(kit_liberty(corner.process))["normalized_driver_waveform"]
    assert ours["name"] == kit["name"] == "ramp"
    assert ours["index_1"] == kit["index_1"]
    assert ours["index_2"] == kit["index_2"]
    # the kit computed its times from slews it printed rounded to 7 digits
    for our_row, kit_row in zip(ours["values"], kit["values"], strict=True):
        assert our_row == pytest.approx(kit_row, rel=1e-6, abs=1e-9)


def test_signoff_replays_the_committed_shape():
    config = tomllib.loads(Path("signoff/jm_cells.toml").read_text())
    points = config["models"]["waveform"]
    shape = waveform.load()
    assert len(points) == len(shape.points)
    for (time, share), (committed_time, committed_share) in zip(points, shape.points):
        assert (time, share) == pytest.approx((committed_time, committed_share), abs=1e-4)


def test_templates_follow_the_kit_style(pair):
    ours, kit, _ = pair
    kit_delay = kit["templates"]["del_1_7_7"]
    kit_power = kit["templates"]["power_outputs_1"]
    for name, rows, columns in (("del_1_7_7", 7, 7), ("del_1_9_11", 9, 11)):
        template = ours["templates"][name]
        assert template["kind"] == kit_delay["kind"]
        assert template["variables"] == kit_delay["variables"]
        assert template["indices"] == {"index_1": list(range(1, rows + 1)),
                                       "index_2": list(range(1, columns + 1))}
    template = ours["templates"]["power_outputs_9_11"]
    assert template["kind"] == kit_power["kind"]
    assert template["variables"] == kit_power["variables"]
    assert ours["templates"]["driver_waveform_template"] == kit["templates"]["driver_waveform_template"]


def test_operating_conditions_are_the_corner(pair):
    ours, _, corner = pair
    assert ours["default_operating_conditions"] == corner.name
    assert float(ours["nom_voltage"]) == corner.vdd
    assert float(ours["nom_temperature"]) == corner.temp
    assert ('model extrapolation' in ours.get("comment", "")) == (corner.temp < -40)


def test_library_is_written_whole_or_not_at_all(tmp_path, monkeypatch):
    path = tmp_path / "lib" / "alstave_jm__tt_025C_1v80.lib"
    write_library(path, "library (x) {\n}\n")

    def broken(source, target):
        raise OSError("disk full")

    monkeypatch.setattr(os, "replace", broken)
    with pytest.raises(OSError):
        write_library(path, "library (y) {\n}\n")
    assert path.read_text() == "library (x) {\n}\n"
    assert sorted(item.name for item in path.parent.iterdir()) == [path.name]


# CONDITIONAL ARCS

def tables(arc):
    grid = [[0.1, 0.2], [0.3, 0.4]]
    return ArcTables(arc.related, arc.pin, arc.sense, arc.when, [0.01, 0.1], [0.001, 0.01],
                     *([grid] * 6))


def written(name, leakage_when):
    cell = get_cell(name)
    result = CellCorner(cell.name, "tt_025C_1v80", arcs=[tables(arc) for arc in cell.arcs],
                        pin_capacitance={pin: (0.002, 0.002) for pin in cell.inputs},
                        leakage=[(leakage_when, 0.01)],
                        max_capacitance={pin: 0.07 for pin in cell.outputs})
    return "\n".join(cell_lines(result))


def test_xor_arcs_carry_their_condition_and_sense():
    text = written("sky130_fd_sc_hd__xor2_1", "!A & !B")
    timing = re.findall(r'related_pin : "(\w)";\s+\S+ \("del_1_2_2"\) \{[^}]*\}\s+'
                        r'timing_sense : "(\w+)";\s+timing_type : "combinational";\s+'
                        r'when : "([!\w]+)";', text)
    assert timing == [("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
                      ("B", "positive_unate", "!A"), ("B", "negative_unate", "A")]
    assert len(re.findall(r'internal_power \(\) \{(?:[^{}]*\{[^{}]*\})*[^{}]*when : "', text)) == 4


def test_unconditional_arc_has_no_when():
    text = written("sky130_fd_sc_hd__nand2_1", "A & B")
    assert "when" not in text.replace('when : "A & B"', "")
    assert text.count('timing_sense : "negative_unate"') == 2


# DYNAMIC LATCH

LATCH_SLEWS = [0.01, 0.5, 1.5]
LATCH_LEAKAGE = [("D&!GATE_N&!Q_N", 0.011), ("!D&!GATE_N&Q_N", 0.012), ("D&GATE_N&!Q_N", 0.013),
                 ("D&GATE_N&Q_N", 0.014), ("!D&GATE_N&!Q_N", 0.015), ("!D&GATE_N&Q_N", 0.016)]


def constraint(kind, offset):
    rise = [[offset + 0.1 * row + 0.01 * column for column in range(3)] for row in range(3)]
    fall = [[value + 0.001 for value in row] for row in rise]
    return ConstraintTables(kind, "D", "GATE_N", LATCH_SLEWS, LATCH_SLEWS, rise, fall)


def latch_result():
    cell = get_cell("alstave_jm__dynlatch_1")
    pulse = ConstraintTables("min_pulse_width", "GATE_N", "GATE_N", LATCH_SLEWS, [],
                             fall=[0.31, 0.84, 2.51], output="Q_N")
    return CellCorner(cell.name, "tt_025C_1v80",
                      arcs=[replace(tables(arc), kind=arc.kind) for arc in cell.arcs],
                      pin_capacitance={"D": (0.0011, 0.0012), "GATE_N": (0.0021, 0.0022)},
                      leakage=list(LATCH_LEAKAGE), max_capacitance={"Q_N": 0.05},
                      constraints=[constraint("setup_rising", 0.0), constraint("hold_rising", 0.5),
                                   pulse],
                      input_power={"GATE_N": (LATCH_SLEWS, [0.041, 0.042, 0.043],
                                              [0.051, 0.052, 0.053])})


@pytest.fixture(scope="module")
def latch_library(tmp_path_factory):
    corner = next(corner for corner in load_corners() if corner.name == "tt_025C_1v80")
    path = tmp_path_factory.mktemp("latch") / "alstave_jm__tt_025C_1v80.lib"
    path.write_text(render_library(corner, [latch_result()], "alstave build"))
    return path


def pin_group(text, pin):
    head = f'pin ("{pin}") {{'
    start = text.index(head) + len(head)
    return text[start:kitlib.block_end(text, start, pin) - 1]


def table_values(body):
    values = re.search(r"values\((.*?)\);", body, re.S).group(1)
    return [float(word) for word in re.findall(r"[-\d.]+", values)]


def test_latch_group_and_clock_pin(latch_library):
    text = latch_library.read_text()
    assert re.search(r'latch \("IQ","IQ_N"\) \{\s+data_in : "D";\s+enable : "!GATE_N";\s+\}', text)
    assert re.search(r'clock : "false";', pin_group(text, "D"))
    assert re.search(r'clock : "true";', pin_group(text, "GATE_N"))
    assert re.findall(r'value : ([\d.]+);\s+when : "([!&\w]+)";', text) == \
        [(f"{value:.10f}", when) for when, value in LATCH_LEAKAGE]


def test_latch_setup_and_hold_carry_d_rising_and_falling(latch_library):
    result = latch_result()
    found = re.findall(r'timing \(\) \{\s+fall_constraint \("vio_3_3_1"\) \{([^}]*)\}\s+'
                       r'related_pin : "GATE_N";\s+rise_constraint \("vio_3_3_1"\) \{([^}]*)\}\s+'
                       r'timing_type : "(\w+)";\s+violation_delay_degrade_pct : 10\.0+;\s+\}',
                       pin_group(latch_library.read_text(), "D"))
    assert [kind for *_, kind in found] == ["setup_rising", "hold_rising"]
    for (fall, rise, _), table in zip(found, result.constraints[:2], strict=True):
        assert table_values(rise) == pytest.approx([value for row in table.rise for value in row])
        assert table_values(fall) == pytest.approx([value for row in table.fall for value in row])
        assert numeric(re.search(r'index_1\((.*?)\)', rise).group(1)) == LATCH_SLEWS
        assert numeric(re.search(r'index_2\((.*?)\)', rise).group(1)) == LATCH_SLEWS


def test_latch_gate_carries_pulse_width_and_input_power(latch_library):
    gate = pin_group(latch_library.read_text(), "GATE_N")
    pulse = re.search(r'fall_constraint \("constraint_3_0_1"\) \{([^}]*)\}\s+'
                      r'related_output_pin : "Q_N";\s+related_pin : "GATE_N";\s+'
                      r'timing_type : "min_pulse_width";\s+violation_delay_degrade_pct : 10\.0+;',
                      gate)
    assert table_values(pulse.group(1)) == [0.31, 0.84, 2.51]
    power = re.search(r'internal_power \(\) \{\s+fall_power \("power_inputs_3"\) \{([^}]*)\}\s+'
                      r'rise_power \("power_inputs_3"\) \{([^}]*)\}', gate)
    assert table_values(power.group(1)) == [0.051, 0.052, 0.053]
    assert table_values(power.group(2)) == [0.041, 0.042, 0.043]
    assert "internal_power" not in pin_group(latch_library.read_text(), "D")


def test_latch_gate_arc_is_a_non_unate_falling_edge(latch_library):
    timing = re.findall(r'related_pin : "(\w+)";\s+rise_transition \("del_1_2_2"\) \{[^}]*\}\s+'
                        r'timing_sense : "(\w+)";\s+timing_type : "(\w+)";',
                        pin_group(latch_library.read_text(), "Q_N"))
    assert timing == [("D", "negative_unate", "combinational"),
                      ("GATE_N", "non_unate", "falling_edge")]


def test_latch_templates_are_declared_like_the_kit(latch_library):
    ours = kitlib.templates(latch_library)
    kit = kitlib.templates(kit_liberty("tt"))
    text = latch_library.read_text()
    used = set(re.findall(r'\w+ \("(\w+)"\) \{\s+index_1', text[text.index('cell ("'):]))
    assert used == {"vio_3_3_1", "constraint_3_0_1", "power_inputs_3", "del_1_2_2",
                    "power_outputs_2_2"}
    assert used <= set(ours)
    assert ours["vio_3_3_1"] == kit["vio_3_3_1"]
    assert ours["constraint_3_0_1"] == kit["constraint_3_0_1"]
    assert ours["power_inputs_3"]["variables"] == kit["power_inputs_1"]["variables"]


def test_every_cell_names_the_library_waveform(latch_library):
    text = latch_library.read_text()
    assert text.count('driver_waveform_rise : "chain_edge";') == 1
    assert text.count('driver_waveform_fall : "chain_edge";') == 1
    assert 'driver_waveform_name : "chain_edge";' in text
