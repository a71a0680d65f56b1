from pathlib import Path

import pytest

from alstave import AlstaveError, paths
from alstave.corners import load_corners
from alstave.spice import SpiceError

REPO = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "paths"
SYNTHETIC = CASES / "alstave_jm__tt_025C_1v80.lib"

REPORT = ("ALSTAVE path rise stages=16 end=tap[15] arrival=0.795000\n"
          "ALSTAVE path fall stages=16 end=tap[15] arrival=0.800000\n")


@pytest.fixture(autouse=True)
def repo_root(monkeypatch):
    monkeypatch.chdir(REPO)


def corner(name):
    return next(corner for corner in load_corners() if corner.name == name)


# LIMIT AND WORST CASE

@pytest.mark.parametrize("sta_ns, passed", [
    (1.1001, False), (1.0999, True), (0.8999, False), (0.9001, True)])
def test_limit_at_ten_percent(sta_ns, passed):
    row = paths.Row("tt_025C_1v80", "rise", sta_ns, 1.0)
    assert row.passed is passed
    assert bool(paths.judge([row])) is not passed


def test_one_row_past_the_limit_fails_the_corner():
    rows = paths.compare({"tt_025C_1v80": {"rise": 1.05, "fall": 1.1001}},
                         {("tt_025C_1v80", "rise"): 1.0, ("tt_025C_1v80", "fall"): 1.0})
    failures = paths.judge(rows)
    assert len(failures) == 1 and "tt_025C_1v80 fall" in failures[0]


@pytest.mark.parametrize("errors, expected", [((-12, 11), -12), ((12, -11), 12)])
def test_worst_is_the_same_in_both_orders(errors, expected):
    rows = [paths.Row(f"c{index}", "rise", 1 + error / 100, 1.0)
            for index, error in enumerate(errors)]
    for order in (rows, rows[::-1]):
        assert paths.worst(order).error_pct == pytest.approx(expected)


def test_worst_of_nothing_fails():
    with pytest.raises(AlstaveError):
        paths.worst([])


# OPENSTA

def test_sta_report_is_read():
    assert paths.parse_sta(REPORT) == {"rise": 0.795, "fall": 0.8}


@pytest.mark.parametrize("text, message", [
    (REPORT.splitlines()[0], "no fall path"),
    ("", "no rise or fall path"),
    (REPORT + "Warning: something\n", "not understood"),
    (REPORT.replace("stages=16", "stages=15", 1), "15 stages"),
    (REPORT.replace("end=tap[15]", "end=tap[14]", 1), r"ends at tap\[14\]"),
    (REPORT.replace("0.800000", "nan"), "arrival is nan"),
    (REPORT + REPORT.splitlines()[0], "twice"),
])
def test_missing_or_garbled_sta_report_fails(text, message):
    with pytest.raises(AlstaveError, match=message):
        paths.parse_sta(text)


def test_sta_times_the_synthetic_chain(tmp_path):
    # 16 stages of 0.05 ns, except the first fall at the 0.05 ns input slew
    delays = paths.run_sta(SYNTHETIC, tmp_path / "sta")
    assert delays["rise"] == pytest.approx(0.044 + 7 * 0.05 + 8 * 0.05, abs=1e-6)
    assert delays["fall"] == pytest.approx(16 * 0.05, abs=1e-6)


def test_sta_without_the_stage_cell_fails(tmp_path):
    with pytest.raises(AlstaveError, match="OpenSTA exited"):
        paths.run_sta(CASES / "alstave_jm__ss_125C_1v62.lib", tmp_path / "sta")


def test_sta_without_liberty_fails(tmp_path):
    with pytest.raises(AlstaveError, match="input missing"):
        paths.run_sta(tmp_path / "alstave_jm__tt_025C_1v80.lib", tmp_path / "sta")


# NGSPICE

def test_spice_times_the_chain(tmp_path):
    plan = paths.edge_plan(corner("tt_025C_1v80"), 0.8)
    delays = paths.run_spice("tt", [plan], tmp_path / "ngspice")
    assert set(delays) == {("tt_025C_1v80", "rise"), ("tt_025C_1v80", "fall")}
    assert all(0.1 < delay < 5 for delay in delays.values())


def test_spice_chain_that_never_crosses_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "EXTENSIONS", 0)
    plan = paths.edge_plan(corner("tt_025C_1v80"), 0.1)
    with pytest.raises(SpiceError, match="did not cross within 0 extensions"):
        paths.run_spice("tt", [plan], tmp_path / "ngspice")


def test_stop_time_is_extended_a_fixed_number_of_times():
    stops = paths.edge_plan(corner("ss_125C_1v62"), 1.0)["edges"][0]["stops"]
    assert len(stops) == paths.EXTENSIONS + 1
    assert stops[-1] == pytest.approx(stops[0] * 2 ** paths.EXTENSIONS)


# CORNER WITHOUT THE STAGE CELL (design review finding 9)

def run_without_stage_cell(tmp_path, monkeypatch, pending):
    monkeypatch.setattr(paths, "PENDING", CASES / pending)
    monkeypatch.setattr(paths, "RUNS", tmp_path / "runs")
    return paths.main(lib_dir=CASES, corners=["ss_125C_1v62"], jobs=1)


def test_missing_stage_cell_with_pending_row_passes(tmp_path, monkeypatch, capsys):
    assert run_without_stage_cell(tmp_path, monkeypatch, "pending_with_row") == 0
    assert "pending alstave:views:delay_line/ss_125C_1v62" in capsys.readouterr().out
    assert not (tmp_path / "runs").exists()


def test_missing_stage_cell_without_pending_row_fails(tmp_path, monkeypatch, capsys):
    assert run_without_stage_cell(tmp_path, monkeypatch, "pending_without_row") != 0
    err = capsys.readouterr().err
    assert ("alstave:views:delay_line/ss_125C_1v62  alstave_jm__dlinv_1 is not in the "
            "ss_125C_1v62 Liberty, so the delay line is not built") in err
    assert not (tmp_path / "runs").exists()


def test_missing_stage_cell_without_pending_file_fails(tmp_path, monkeypatch, capsys):
    assert run_without_stage_cell(tmp_path, monkeypatch, "no_such_file") != 0
    assert "pending list missing" in capsys.readouterr().err


def test_missing_liberty_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(paths, "RUNS", tmp_path / "runs")
    assert paths.main(lib_dir=tmp_path, corners=["tt_025C_1v80"], jobs=1) != 0
    assert "Liberty missing" in capsys.readouterr().err


def test_unknown_corner_fails(capsys):
    assert paths.main(lib_dir=CASES, corners=["nokit_025C_1v80"], jobs=1) != 0
    assert "corner not in the limits file" in capsys.readouterr().err


def test_sta_failure_in_a_worker_fails_the_check(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(paths, "RUNS", tmp_path / "runs")
    assert paths.main(lib_dir=CASES / "bad_pins", corners=["tt_025C_1v80"], jobs=1) != 0
    err = capsys.readouterr().err
    assert "tt_025C_1v80: OpenSTA exited" in err
    assert "tt_025C_1v80: no comparison made" in err
