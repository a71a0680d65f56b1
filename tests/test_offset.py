import re
from pathlib import Path

import pytest

from alstave import AlstaveError
from alstave.monitor import offset

TEMPLATE = (Path(__file__).parent / "cases" / "offset" / "run.log").read_text()


def write_grid(folder, worst=()):
    """Nine tt runs with both settings at 0.05 LSB, but for (setting, vdd, temp, value) in worst."""
    for vdd in offset.VDD:
        for temp in offset.TEMP:
            values = {0: 0.05, 1: 0.05}
            values.update({setting: value for setting, at_vdd, at_temp, value in worst
                           if (at_vdd, at_temp) == (vdd, temp)})
            text = TEMPLATE
            for setting, value in values.items():
                text = re.sub(rf"(?m)^(offset_{setting}_lsb\s+=\s+)\S+", rf"\g<1>{value:.5e}", text)
            run = folder / f"tt_025C_1v80_temp_{temp}_vdd_{vdd}"
            run.mkdir(parents=True)
            (run / "run.log").write_text(text)
    return folder


def edit_log(folder, old, new):
    log = folder / "tt_025C_1v80_temp_25_vdd_1.8" / "run.log"
    log.write_text(re.sub(old, new, log.read_text(), flags=re.M))
    return log


@pytest.mark.parametrize("worst, setting", [
    (((0, 1.62, -55, -0.3), (1, 1.98, 125, 0.2)), 1),
    (((0, 1.62, -55, 0.2), (1, 1.98, 125, -0.3)), 0),
])
def test_smaller_worst_error_is_chosen(tmp_path, worst, setting):
    choice = offset.choose(offset.read_runs(write_grid(tmp_path, worst)))["tt"]
    assert choice.chosen.setting == setting
    assert choice.chosen.error == pytest.approx(0.2)
    assert [item.error for item in choice.settings] == pytest.approx(
        sorted((0.2, 0.3), reverse=setting == 1))


def test_equal_worst_errors_go_to_the_lower_setting(tmp_path):
    folder = write_grid(tmp_path, ((0, 1.98, 125, -0.2), (1, 1.62, -55, 0.2)))
    chosen = offset.choose(offset.read_runs(folder))["tt"].chosen
    assert (chosen.setting, chosen.offset) == (0, pytest.approx(-0.2))
    assert (chosen.point.vdd, chosen.point.temp) == (1.98, 125)


def test_missing_point_fails(tmp_path):
    write_grid(tmp_path)
    for path in (tmp_path / "tt_025C_1v80_temp_125_vdd_1.62").iterdir():
        path.unlink()
    (tmp_path / "tt_025C_1v80_temp_125_vdd_1.62").rmdir()
    with pytest.raises(AlstaveError, match="tt_025C_1v80 has no run at 1.62 V 125 C"):
        offset.read_runs(tmp_path)


@pytest.mark.parametrize("old, new, message", [
    (r"^(offset_1_lsb\s+=\s+)\S+", r"\g<1>5.OOOOOe-02", r"offset_1_lsb is not a number: '5.OOOOOe-02'"),
    (r"^offset_1_lsb .*\n", "", "no offset_1_lsb"),
    (r"^stage_ps .*\n", "", "no stage_ps"),
])
def test_garbled_or_missing_figure_fails_naming_its_log(tmp_path, old, new, message):
    log = edit_log(write_grid(tmp_path), old, new)
    with pytest.raises(AlstaveError, match=re.escape(str(log)) + ": " + message):
        offset.read_runs(tmp_path)


def test_one_setting_is_no_choice(tmp_path):
    write_grid(tmp_path)
    for log in tmp_path.glob("*/run.log"):
        log.write_text(re.sub(r"(?m)^offset_1_lsb .*\n", "", log.read_text()))
    with pytest.raises(AlstaveError, match="1 setting printed, at least 2"):
        offset.read_runs(tmp_path)
