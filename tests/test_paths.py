import re
from pathlib import Path

import pytest

from alstave import AlstaveError, spice, waveform
from alstave.checks import paths, timing
from alstave.corners import load_corners
from alstave.library import INPUT_STAGE, get_cell, read_subckt
from alstave.spice import SpiceError

REPO = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "paths"
SYNTHETIC = CASES / "alstave_jm__tt_025C_1v80.lib"

REPORT = ("ALSTAVE path rise setting=4 stages=17 end=tap[15] arrival=0.795000\n"
          "ALSTAVE path fall setting=4 stages=17 end=tap[15] arrival=0.800000\n")


@pytest.fixture(autouse=True)
def repo_root(monkeypatch):
    monkeypatch.chdir(REPO)


def corner(name):
    return next(corner for corner in load_corners() if corner.name == name)


# LIMIT AND WORST CASE

@pytest.mark.parametrize("sta_ns, passed", [
    (1.1001, False), (1.0999, True), (0.8999, False), (0.9001, True)])
def test_limit_at_ten_percent(sta_ns, passed):
    row = paths.SettingRow("tt_025C_1v80", "rise", sta_ns, 1.0, 0)
    assert row.passed is passed
    assert bool(paths.judge([row])) is not passed


def test_one_row_past_the_limit_fails_the_corner():
    sta = {"tt_025C_1v80": {setting: {"rise": 1.05, "fall": 1.05} for setting in (2, 3)}}
    sta["tt_025C_1v80"][3]["fall"] = 1.1001
    rows = paths.compare(sta, {("tt_025C_1v80", setting, edge): 1.0
                               for setting in (2, 3) for edge in paths.EDGES})
    failures = paths.judge(rows)
    assert len(rows) == 4
    assert len(failures) == 1 and "tt_025C_1v80 setting 3 fall" in failures[0]


def test_setting_without_both_edges_fails():
    rows = [paths.SettingRow("tt_025C_1v80", edge, 1.0, 1.0, setting)
            for setting in range(8) for edge in paths.EDGES if (setting, edge) != (5, "rise")]
    assert paths.uncompared(rows, {"tt_025C_1v80": range(8)}) == [
        "tt_025C_1v80: no comparison made at setting 5"]


def test_every_setting_at_tt_and_chain_b_elsewhere(monkeypatch):
    # settings that differ by process, so that a corner taking another's would show
    monkeypatch.setattr(paths, "CHAIN_B_SETTING", {"tt": 1, "ss": 2, "ff": 3})
    assert paths.settings(corner("tt_025C_1v80")) == list(range(8))
    assert paths.settings(corner("ss_125C_1v62")) == [2]
    assert paths.settings(corner("ff_n55C_1v98")) == [3]


@pytest.mark.parametrize("errors, expected", [((-12, 11), -12), ((12, -11), 12)])
def test_worst_is_the_same_in_both_orders(errors, expected):
    rows = [paths.SettingRow(f"c{index}", "rise", 1 + error / 100, 1.0, 0)
            for index, error in enumerate(errors)]
    for order in (rows, rows[::-1]):
        assert paths.worst(order).error_pct == pytest.approx(expected)


def test_worst_of_nothing_fails():
    with pytest.raises(AlstaveError):
        paths.worst([])


# OPENSTA

def test_sta_report_is_read():
    assert paths.parse_sta(REPORT, 4) == {"rise": 0.795, "fall": 0.8}


@pytest.mark.parametrize("text, message", [
    (REPORT.splitlines()[0], "no fall path"),
    ("", "no rise or fall path"),
    (REPORT + "Warning: something\n", "not understood"),
    (REPORT.replace("stages=17", "stages=16", 1), "16 stages"),
    (REPORT.replace("setting=4", "setting=5", 1), "at setting 5, expected 4"),
    (REPORT.replace("end=tap[15]", "end=tap[14]", 1), r"ends at tap\[14\]"),
    (REPORT.replace("0.800000", "nan"), "arrival is nan"),
    (REPORT + REPORT.splitlines()[0], "twice"),
])
def test_missing_or_garbled_sta_report_fails(text, message):
    with pytest.raises(AlstaveError, match=message):
        paths.parse_sta(text, 4)


def test_sta_times_the_synthetic_chain(tmp_path):
    # pdinv_1 at setting 0 falls in 0.104 ns at the 0.05 ns input slew and rises in
    # 0.12 ns, then 16 dlinv_2 stages of 0.05 ns
    delays = paths.run_sta(SYNTHETIC, 0, tmp_path / "sta")
    assert delays["rise"] == pytest.approx(0.104 + 16 * 0.05, abs=1e-6)
    assert delays["fall"] == pytest.approx(0.12 + 16 * 0.05, abs=1e-6)


def test_sta_follows_the_setting(tmp_path):
    # one step of 10 ps from setting 1 to 2; two selects swapped give -1, -2 or +3 steps
    delays = paths.run_settings(SYNTHETIC, (1, 2), tmp_path / "sta")
    for edge in paths.EDGES:
        assert delays[2][edge] - delays[1][edge] == pytest.approx(0.01, abs=1e-6)


@pytest.mark.parametrize("liberty", ["alstave_jm__ss_125C_1v62.lib",
                                     "alstave_jm__ff_n40C_1v98.lib"])
def test_sta_without_a_chain_cell_fails(tmp_path, liberty):
    with pytest.raises(AlstaveError, match="OpenSTA exited"):
        paths.run_sta(CASES / liberty, 4, tmp_path / "sta")


def test_sta_without_liberty_fails(tmp_path):
    with pytest.raises(AlstaveError, match="input missing"):
        paths.run_sta(tmp_path / "alstave_jm__tt_025C_1v80.lib", 0, tmp_path / "sta")


# NGSPICE

def test_spice_times_the_chain(tmp_path):
    plan = paths.edge_plan(corner("tt_025C_1v80"), 4, 0.8, waveform.load())
    delays = paths.run_spice("tt", [plan], tmp_path / "ngspice")
    assert set(delays) == {("tt_025C_1v80", 4, "rise"), ("tt_025C_1v80", 4, "fall")}
    assert all(0.1 < delay < 5 for delay in delays.values())


@pytest.mark.parametrize("setting, levels", [(1, (0, 0, 1)), (2, (0, 1, 0))])
def test_spice_deck_ties_the_selects_to_the_rails(monkeypatch, setting, levels):
    monkeypatch.setattr(paths.kit, "model_lines", lambda process: ["* models"])
    ss = corner("ss_125C_1v62")
    deck = paths.render_deck("ss", [paths.edge_plan(ss, setting, 1.0, waveform.load())])

    instance = re.search(rf"^Xstage0 (.*) {INPUT_STAGE}$", deck, re.MULTILINE)
    nodes = dict(zip(read_subckt(get_cell(INPUT_STAGE)), instance[1].split()))
    sources = {node: name.lower() for name, node in re.findall(r"^V(\w+) (\w+) 0 ", deck,
                                                                re.MULTILINE)}
    values = dict(re.findall(r"^alter @v(\w+)\[dc\] = (\S+)$", deck, re.MULTILINE))
    for pin, level in zip(("S2", "S1", "S0"), levels):
        assert float(values[sources[nodes[pin]]]) == level * ss.vdd, pin


def test_sessions_split_the_sweep_over_the_workers():
    groups = {"tt": list(range(8)), "ss": [3], "ff": [4, 4]}
    assert {name: len(plans) for name, (_, plans) in paths.sessions(groups, 2).items()} == {
        "tt_1": 6, "tt_2": 2, "ss": 1, "ff": 2}
    assert list(paths.sessions(groups, 1)) == ["tt", "ss", "ff"]


def test_spice_chain_that_never_crosses_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(timing, "EXTENSIONS", 0)  # the stop times
    monkeypatch.setattr(paths, "EXTENSIONS", 0)  # the message
    plan = paths.edge_plan(corner("tt_025C_1v80"), 0, 0.1, waveform.load())
    with pytest.raises(SpiceError, match="did not cross within 0 extensions"):
        paths.run_spice("tt", [plan], tmp_path / "ngspice")


@pytest.fixture
def canned(monkeypatch):
    """run_spice() of the two ff corners on a stored log instead of an ngspice session."""
    monkeypatch.setattr(paths.kit, "model_lines", lambda process: ["* models"])

    def use(name):
        monkeypatch.setattr(spice, "run", lambda deck, run_dir: (CASES / name).read_text())
        plans = [paths.edge_plan(corner(corner_name), 4, 0.6, waveform.load())
                 for corner_name in ("ff_n40C_1v98", "ff_n55C_1v98")]
        return paths.run_spice("ff", plans, Path("build/runs/paths/test"))
    return use


def test_ff_session_is_read(canned):
    delays = canned("ff_good.log")
    assert delays[("ff_n55C_1v98", 4, "fall")] == pytest.approx(0.610399)
    assert len(delays) == 4


@pytest.mark.parametrize("name, message", [
    ("ff_wrong_temperature.log", "ff_n55C_1v98.s4.fall: analysis ran at -40 C, not -55 C"),
    ("ff_no_temperature.log", "ff_n55C_1v98.s4.rise: ngspice reported no analysis temperature"),
])
def test_record_at_another_or_no_temperature_fails(canned, name, message):
    with pytest.raises(SpiceError, match=f"{message}.*run folder build/runs/paths/test"):
        canned(name)


def test_stop_time_is_extended_a_fixed_number_of_times():
    stops = paths.edge_plan(corner("ss_125C_1v62"), 3, 1.0, waveform.load())["edges"][0]["stops"]
    assert len(stops) == paths.EXTENSIONS + 1
    assert stops[-1] == pytest.approx(stops[0] * 2 ** paths.EXTENSIONS)


# CORNER WITHOUT A CHAIN CELL (design review finding 9)

LEFT_OUT = [("ss_125C_1v62", "alstave_jm__dlinv_2"), ("ff_n40C_1v98", "alstave_jm__pdinv_1")]


def run_without_stage_cell(tmp_path, monkeypatch, pending, name="ss_125C_1v62"):
    monkeypatch.setattr(paths, "PENDING", CASES / pending)
    monkeypatch.setattr(paths, "RUNS", tmp_path / "runs")
    return paths.main(lib_dir=CASES, corners=[name], jobs=1)


@pytest.mark.parametrize("name, cell", LEFT_OUT)
def test_missing_stage_cell_with_pending_row_fails(tmp_path, monkeypatch, capsys, name, cell):
    assert run_without_stage_cell(tmp_path, monkeypatch, "pending_with_row", name) != 0
    err = capsys.readouterr().err
    assert (f"paths: {name}: {cell} not in "
            f"{CASES / f'alstave_jm__{name}.lib'}, no path timed "
            f"(pending jm_cells:liberty:{cell}/{name}/present in "
            f"{CASES / 'pending_with_row'})\n"
            ) == err
    assert not (tmp_path / "runs").exists()


def test_missing_stage_cell_leaves_other_corners_checked(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(paths, "PENDING", CASES / "pending_with_row")
    monkeypatch.setattr(paths, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(paths, "SETTINGS", (2, 5))  # two settings keep ngspice short
    assert paths.main(lib_dir=CASES, corners=["tt_025C_1v80", "ss_125C_1v62"], jobs=1) != 0
    out, err = capsys.readouterr()
    assert "ss_125C_1v62: alstave_jm__dlinv_2 not in" in err
    for setting in (2, 5):
        for edge in paths.EDGES:
            assert re.search(rf"^tt_025C_1v80 +{setting} {edge} ", out, re.MULTILINE)


@pytest.mark.parametrize("name, cell", LEFT_OUT)
def test_missing_stage_cell_without_pending_row_fails(tmp_path, monkeypatch, capsys, name, cell):
    assert run_without_stage_cell(tmp_path, monkeypatch, "pending_without_row", name) != 0
    err = capsys.readouterr().err
    assert (f"paths: {name}: {cell} not in "
            f"{CASES / f'alstave_jm__{name}.lib'}, no path timed\n") == err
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
