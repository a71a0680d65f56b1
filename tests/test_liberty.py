import os

import pytest

from alstave import kitlib
from alstave.corners import load_corners
from alstave.kit import kit_liberty
from alstave.liberty import header, write_library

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


def test_driver_waveform_matches_the_kit(pair):
    ours, kit, _ = pair
    ours, kit = ours["normalized_driver_waveform"], kit["normalized_driver_waveform"]
    assert ours["name"] == kit["name"] == "ramp"
    assert ours["index_1"] == kit["index_1"]
    assert ours["index_2"] == kit["index_2"]
    # the kit computed its times from slews it printed rounded to 7 digits
    for our_row, kit_row in zip(ours["values"], kit["values"], strict=True):
        assert our_row == pytest.approx(kit_row, rel=1e-6, abs=1e-9)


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
