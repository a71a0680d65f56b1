import hashlib
import json
import math
import re
import shutil
from pathlib import Path

import pytest
from click.testing import CliRunner

from alstave import AlstaveError
from alstave.checks import constraints
from alstave.checks.constraints import Entry, compare, load_report, signoff_median, summarise, worst
from alstave.cli import main

CASES = Path(__file__).parent / "cases" / "constraints"
OURS = CASES / "ours.lib"
KIT = CASES / "kit.lib"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
TT, SS = "tt_025C_1v80", "ss_100C_1v60"


def entry_at(entries, kind, table, point):
    found = [entry for entry in entries
             if (entry.kind, entry.table, entry.point) == (kind, table, point)]
    assert len(found) == 1
    return found[0]


def planted(tmp_path, source, old, new, count=1):
    """A copy of a case Liberty with one change."""
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


# ENTRIES

def test_hand_calculated_entries():
    entries, unmatched = compare(OURS, KIT)
    assert unmatched == []
    assert len(entries) == 20

    setup = entry_at(entries, "setup_rising", "fall_constraint", (0.01, 0.01))
    assert (setup.ours_ps, setup.kit_ps) == pytest.approx((110.0, 100.0))
    assert setup.difference_ps == pytest.approx(10.0)
    assert setup.error_pct == pytest.approx(10.0)

    # a hold of -20 ps against -25 ps is later, by 20 percent of 25 ps
    hold = entry_at(entries, "hold_rising", "rise_constraint", (0.01, 0.01))
    assert (hold.ours_ps, hold.kit_ps) == pytest.approx((-20.0, -25.0))
    assert hold.difference_ps == pytest.approx(5.0)
    assert hold.error_pct == pytest.approx(20.0)

    pulse = entry_at(entries, "min_pulse_width", "fall_constraint", (0.01,))
    assert pulse.difference_ps == pytest.approx(-12.0)
    assert pulse.error_pct == pytest.approx(-100 * 12 / 210)


def test_error_of_a_zero_kit_value():
    def at(ours, kit):
        return Entry(FLOP, "D", "CLK", "hold_rising", "rise_constraint", (0.01, 0.01), ours, kit)

    assert at(0.0, 0.0).error_pct == 0.0
    assert at(3.0, 0.0).error_pct == math.inf
    assert at(-3.0, 0.0).error_pct == -math.inf
    assert at(3.0, 0.0).difference_ps == 3.0


def test_worst_by_error_and_by_difference_are_other_entries():
    summaries = {summary.kind: summary for summary in summarise(compare(OURS, KIT)[0])}
    assert [summaries[kind].count for kind in ("setup", "hold", "min_pulse_width")] == [8, 8, 4]

    hold = summaries["hold"]
    assert (hold.by_error.table, hold.by_error.point) == ("rise_constraint", (0.01, 0.01))
    assert hold.by_error.error_pct == pytest.approx(20.0)
    assert (hold.by_difference.table, hold.by_difference.point) == ("fall_constraint", (0.01, 0.5))
    assert hold.by_difference.difference_ps == pytest.approx(-40.0)

    setup = summaries["setup"]
    assert setup.by_error.error_pct == pytest.approx(100 * 3 / 18)
    assert setup.by_difference.difference_ps == pytest.approx(30.0)
    assert setup.by_error != setup.by_difference

    pulse = summaries["min_pulse_width"]
    assert pulse.by_error.error_pct == pytest.approx(100 * 10 / 170)
    assert pulse.by_difference.difference_ps == pytest.approx(-12.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_takes_the_larger_size_in_either_order(reverse):
    small = Entry(FLOP, "D", "CLK", "setup_rising", "rise_constraint", (0.01, 0.01), 110.0, 100.0)
    large = Entry(FLOP, "D", "CLK", "setup_rising", "fall_constraint", (0.01, 0.01), 78.9, 100.0)
    ordered = [large, small] if reverse else [small, large]
    assert worst(ordered, lambda chosen: chosen.error_pct) is large
    assert worst(ordered, lambda chosen: chosen.difference_ps) is large

    # just past: an error of 10.01 percent against one of -10 percent
    above = Entry(FLOP, "D", "CLK", "hold_rising", "rise_constraint", (0.5, 0.01), -89.99, -100.0)
    below = Entry(FLOP, "D", "CLK", "hold_rising", "fall_constraint", (0.5, 0.01), -110.0, -100.0)
    ordered = [below, above] if reverse else [above, below]
    assert above.error_pct == pytest.approx(10.01)
    assert worst(ordered, lambda chosen: chosen.error_pct) is above


# FAULTS PLANTED IN COPIES

def test_missing_kit_table_fails(tmp_path):
    kit = planted(tmp_path, KIT, '"hold_rising"', '"hold_falling"')
    with pytest.raises(AlstaveError, match="no hold_rising .* pin D to CLK"):
        compare(OURS, kit)


def test_missing_kit_cell_fails(tmp_path):
    kit = planted(tmp_path, KIT, FLOP, "sky130_fd_sc_hd__dfxtp_2")
    with pytest.raises(AlstaveError, match=f"no cell {FLOP}"):
        compare(OURS, kit)


def test_kit_table_without_ours_is_listed(tmp_path):
    text = OURS.read_text()
    pulse = re.compile(r'\n\s*rise_constraint \("constraint_2_0_1"\) \{[^}]*\}')
    assert len(pulse.findall(text)) == 1
    ours = tmp_path / OURS.name
    ours.write_text(pulse.sub("", text))
    entries, unmatched = compare(ours, KIT)
    assert len(entries) == 18
    assert len(unmatched) == 1
    assert "pin CLK min_pulse_width rise_constraint to CLK" in unmatched[0]


def test_other_index_points_fail(tmp_path):
    ours = planted(tmp_path, OURS, "0.0100000000, 0.5000000000",
                   "0.0100000000, 0.5010000000")
    with pytest.raises(AlstaveError, match="index points .* differ"):
        compare(ours, KIT)


def test_an_extra_index_point_fails(tmp_path):
    ours = planted(tmp_path, OURS, 'index_1("0.0100000000, 0.5000000000");\n'
                   '                    values("0.1980000000, 0.8500000000");',
                   'index_1("0.0100000000, 0.5000000000, 1.5");\n'
                   '                    values("0.1980000000, 0.8500000000, 2.5");')
    with pytest.raises(AlstaveError, match="index points .* differ"):
        compare(ours, KIT)


@pytest.mark.parametrize("point, same", [("0.5000000000", True), ("0.5000000001", True),
                                         ("0.5000000010", False)])
def test_index_points_agree_to_one_part_in_a_billion(tmp_path, point, same):
    ours = planted(tmp_path, OURS, "0.0100000000, 0.5000000000", f"0.0100000000, {point}")
    if same:
        assert len(compare(ours, KIT)[0]) == 20
    else:
        with pytest.raises(AlstaveError, match="index points .* differ"):
            compare(ours, KIT)


def test_swapped_axes_fail(tmp_path):
    ours = planted(tmp_path, OURS, 'variable_1 : "related_pin_transition";\n'
                   '        variable_2 : "constrained_pin_transition";',
                   'variable_1 : "constrained_pin_transition";\n'
                   '        variable_2 : "related_pin_transition";')
    with pytest.raises(AlstaveError, match="axes of template vio_2_2_1"):
        compare(ours, KIT)


@pytest.mark.parametrize("garbled", ["0.11O0000000", "nan", "0.1100000000 0.1"])
def test_garbled_value_fails(tmp_path, garbled):
    ours = planted(tmp_path, OURS, "0.1100000000", garbled)
    with pytest.raises(AlstaveError, match="setup_rising fall_constraint"):
        compare(ours, KIT)


def test_garbled_kit_value_fails(tmp_path):
    kit = planted(tmp_path, KIT, "-0.0250000000", "-0.025.0")
    with pytest.raises(AlstaveError, match="hold_rising rise_constraint"):
        compare(OURS, kit)


def test_other_constraint_kind_fails(tmp_path):
    ours = planted(tmp_path, OURS, '"hold_rising"', '"hold_falling"')
    with pytest.raises(AlstaveError, match="hold_falling is not compared"):
        compare(ours, KIT)


def test_two_tables_of_one_arc_fail(tmp_path):
    ours = planted(tmp_path, OURS, '"hold_rising"', '"setup_rising"')
    with pytest.raises(AlstaveError, match="two setup_rising"):
        compare(ours, KIT)


def test_table_outside_a_pin_fails(tmp_path):
    ours = planted(tmp_path, OURS, 'pin ("D")', 'bus ("D")')
    with pytest.raises(AlstaveError, match="4 constraint tables lie outside"):
        compare(ours, KIT)


def test_missing_time_unit_fails(tmp_path):
    ours = planted(tmp_path, OURS, 'time_unit : "1ns";', "")
    with pytest.raises(AlstaveError, match="time_unit"):
        compare(ours, KIT)


def test_time_units_are_scaled(tmp_path):
    text = OURS.read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";')
    text = re.sub(r"-?\d+\.\d{10}", lambda match: f"{float(match.group()) * 1000:.7f}", text)
    ours = tmp_path / OURS.name
    ours.write_text(text)
    scaled, _ = compare(ours, KIT)
    plain, _ = compare(OURS, KIT)
    assert [one.point for one in scaled] == [one.point for one in plain]
    assert [one.ours_ps for one in scaled] == pytest.approx([one.ours_ps for one in plain])


# SIGNOFF REPORT

def report_copy(tmp_path, case, liberties, digest=None):
    """A case report whose inputs name the given Liberty files by their sha256, or by digest."""
    data = json.loads((CASES / case).read_text())
    for liberty in liberties:
        data["inputs"][liberty] = digest or hashlib.sha256(Path(liberty).read_bytes()).hexdigest()
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    return path


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "kit_reference.toml", tmp_path / "signoff")
    (tmp_path / "lib").mkdir()
    shutil.copy(OURS, tmp_path / "lib" / f"kit_reference__{TT}.lib")
    shutil.copy(CASES / "no_constraints.lib", tmp_path / "lib" / f"kit_reference__{SS}.lib")
    monkeypatch.setattr(constraints, "kit_liberty_at", lambda corner: KIT)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_median_is_read(project):
    liberty = f"lib/kit_reference__{TT}.lib"
    report = report_copy(project, "report.json", [liberty])
    assert signoff_median(load_report(report), report, TT, liberty) == 8.25


def test_missing_report_fails(project):
    with pytest.raises(AlstaveError, match="signoff report missing"):
        load_report(project / "report.json")


def test_truncated_report_fails():
    with pytest.raises(AlstaveError, match="truncated.json"):
        load_report(CASES / "truncated.json")


@pytest.mark.parametrize("case, message", [
    ("no_figure.json", "no figure kit_median_error_tt_025C_1v80_constraints_pct"),
    ("text_figure.json", "is '8.25', not a percentage"),
])
def test_figure_missing_or_text_fails(project, case, message):
    liberty = f"lib/kit_reference__{TT}.lib"
    report = report_copy(project, case, [liberty])
    with pytest.raises(AlstaveError, match=message):
        signoff_median(load_report(report), report, TT, liberty)


def test_report_of_another_liberty_fails(project):
    liberty = f"lib/kit_reference__{TT}.lib"
    report = report_copy(project, "report.json", [liberty], digest="0" * 64)
    with pytest.raises(AlstaveError, match="has changed since signoff read it"):
        signoff_median(load_report(report), report, TT, liberty)
    report = report_copy(project, "report.json", [])
    with pytest.raises(AlstaveError, match="not among the inputs"):
        signoff_median(load_report(report), report, TT, liberty)


# COMMAND

def test_command_prints_text_and_markdown(project):
    report = report_copy(project, "report.json", [f"lib/kit_reference__{TT}.lib"])
    result = CliRunner().invoke(main, ["report", "constraints", "--report", str(report)])
    assert result.exit_code == 0, result.output
    output = result.output
    assert "signoff kit_median_error_tt_025C_1v80_constraints_pct = 8.25 percent" in output
    assert ("worst error +20.0 percent at sky130_fd_sc_hd__dfxtp_1 D/CLK rise_constraint at "
            "(0.01, 0.01) ns: ours -20.0 ps, kit -25.0 ps, difference +5.0 ps") in output
    assert "worst difference -40.0 ps at sky130_fd_sc_hd__dfxtp_1 D/CLK fall_constraint" in output
    assert "The error is (ours - kit) / |kit|" in output
    assert ("| tt_025C_1v80 | hold | 8 | +20.0 | sky130_fd_sc_hd__dfxtp_1 D/CLK rise_constraint "
            "at (0.01, 0.01) ns | -20.0 | -25.0 | +5.0 | -40.0 |") in output
    assert "| ss_100C_1v60 | setup | 0 | | no tables |" in output
    assert "| tt_025C_1v80 | 8.25 |" in output
    assert "| ss_100C_1v60 | no constraint tables |" in output


def test_command_fails_without_the_corner_figure(project):
    report = report_copy(project, "no_figure.json", [f"lib/kit_reference__{TT}.lib"])
    result = CliRunner().invoke(main, ["report", "constraints", "--report", str(report)])
    assert result.exit_code == 1
    assert "no figure kit_median_error_tt_025C_1v80_constraints_pct" in result.output


def test_command_fails_without_a_report(project):
    result = CliRunner().invoke(main, ["report", "constraints"])
    assert result.exit_code == 1
    assert "signoff report missing: build/signoff/kit_reference/report.json" in result.output


def test_command_without_report_says_so(project):
    result = CliRunner().invoke(main, ["report", "constraints", "--no-report"])
    assert result.exit_code == 0, result.output
    assert "signoff's median was not read (--no-report)" in result.output
    assert "| tt_025C_1v80 | not read (--no-report) |" in result.output


def test_command_fails_on_a_corner_without_liberty(project):
    result = CliRunner().invoke(main, ["report", "constraints", "--no-report",
                                       "--corners", "ff_n40C_1v95"])
    assert result.exit_code == 1
    assert "no Liberty for ff_n40C_1v95" in result.output


def test_command_fails_with_nothing_to_compare(project):
    result = CliRunner().invoke(main, ["report", "constraints", "--no-report",
                                       "--corners", SS])
    assert result.exit_code == 1
    assert "nothing was compared" in result.output


def test_command_fails_on_a_missing_liberty(project):
    (project / "lib" / f"kit_reference__{SS}.lib").unlink()
    result = CliRunner().invoke(main, ["report", "constraints", "--no-report"])
    assert result.exit_code == 1
    assert "Liberty file missing: lib/kit_reference__ss_100C_1v60.lib" in result.output

