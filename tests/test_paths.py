import re
import shutil
import subprocess
from pathlib import Path

import pytest

from alstave import AlstaveError, spice, waveform
from alstave.checks import capacitance, paths, timing
from alstave.corners import load_corners
from alstave.library import INPUT_STAGE, LAUNCH_CELLS, LAUNCH_LOAD, get_cell, read_subckt
from alstave.spice import SpiceError
from alstave.views.closed import closed_text

REPO = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "paths"
SYNTHETIC = CASES / "alstave_jm__tt_025C_1v80.lib"
SYNTHETIC_CLOSED = CASES / "alstave_jm__tt_025C_1v80_closed.lib"
TT = "tt_025C_1v80"


def report_text(setting=4, edges=paths.EDGES):
    """Lines of sta/delay_line.tcl, every path of the edges given to each tap in both analyses."""
    lines = []
    for edge in edges:
        for index, tap in enumerate(paths.TAPS):
            for analysis in ("min", "max"):
                arrival = 0.1 + 0.05 * index + (0.005 if edge == "fall" else 0.0)
                lines.append(f"ALSTAVE path {edge} {analysis} setting={setting} "
                             f"stages={index + 2} end={tap} arrival={arrival:.6f}")
    return "\n".join(lines) + "\n"


REPORT = report_text()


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


EDGE, LAUNCH = paths.CHAIN_EDGE, paths.LAUNCH


def timed(value=1.05):
    """OpenSTA delays of two settings at tt with both drivers, every edge, analysis and tap
    the same."""
    return {TT: {(driver, setting): {(edge, analysis, index): value for edge in paths.EDGES
                                     for analysis in ("min", "max")
                                     for index in range(paths.STAGES)}
                 for driver in paths.DRIVERS for setting in (2, 3)}}


SPICE = {(TT, setting, driver, edge, index): 1.0 for setting in (2, 3)
         for driver in paths.DRIVERS for edge in paths.EDGES for index in range(paths.STAGES)}


@pytest.mark.parametrize("driver", paths.DRIVERS)
def test_one_row_past_the_limit_fails_the_corner(driver):
    sta = timed()
    sta[TT][driver, 3]["fall", "min", 6] = 1.1001
    rows = paths.compare(sta, SPICE)
    failures = paths.judge(rows)
    assert len(rows) == 2 * 2 * 2 * 2 * paths.STAGES
    assert failures == [f"{TT} setting 3 fall min to tap[6] from {paths.LABELS[driver]}: "
                        f"OpenSTA 1.1001 ns against ngspice 1.0000 ns, +10.01 %, past 10 %"]


def test_every_tap_of_both_edges_is_judged_in_both_analyses_with_both_drivers():
    rows = paths.compare(timed(), SPICE)
    judged = {(row.driver, row.edge, row.analysis, row.tap) for row in rows if row.setting == 2}
    assert judged == {(driver, edge, analysis, index) for driver in paths.DRIVERS
                      for edge in paths.EDGES for analysis in ("min", "max")
                      for index in range(paths.STAGES)}


def test_ngspice_delay_of_the_other_driver_is_not_compared():
    spice = {key: value for key, value in SPICE.items() if key[2] == EDGE}
    rows = paths.compare(timed(), spice)
    assert {row.driver for row in rows} == {EDGE}
    assert paths.uncompared(rows, {TT: (2, 3)}) == [
        f"{TT}: no comparison made from the launch copy at setting 2, 3"]


@pytest.mark.parametrize("driver, key", [(EDGE, ("fall", "max", 6)), (LAUNCH, ("rise", "min", 15)),
                                         (LAUNCH, ("rise", "max", 0)), (EDGE, ("fall", "min", 0))])
def test_a_first_tap_or_other_analysis_past_the_limit_fails(driver, key):
    sta = timed()
    sta[TT][driver, 3][key] = 1.5
    failures = paths.judge(paths.compare(sta, SPICE))
    assert len(failures) == 1
    assert failures[0].startswith(f"{TT} setting 3 {key[0]} {key[1]} to tap[{key[2]}] "
                                  f"from {paths.LABELS[driver]}: ")


@pytest.mark.parametrize("missing", [(EDGE, "rise", 15, "max"), (LAUNCH, "rise", 0, "min"),
                                     (LAUNCH, "fall", 9, "max")])
def test_setting_without_every_tap_fails(missing):
    rows = [row for row in paths.compare(timed(), SPICE)
            if (row.setting, row.driver, row.edge, row.tap, row.analysis) != (3,) + missing]
    assert paths.uncompared(rows, {TT: (2, 3)}) == [
        f"{TT}: no comparison made from {paths.LABELS[missing[0]]} at setting 3"]


def test_every_setting_at_every_corner():
    for name in ("tt_025C_1v80", "ss_125C_1v62", "ff_n40C_1v98", "ff_n55C_1v98"):
        assert paths.settings(corner(name)) == list(range(8))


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
    delays = paths.parse_sta(REPORT, 4)
    assert len(delays) == 2 * 2 * paths.STAGES
    assert delays["rise", "max", 15] == pytest.approx(0.85)
    assert delays["fall", "min", 0] == pytest.approx(0.105)


def test_sta_report_of_one_edge_is_read():
    assert {edge for edge, _, _ in paths.parse_sta(report_text(4, ("fall",)), 4, ("fall",))} == {
        "fall"}


LAST_FALL = REPORT.splitlines()[-1]


@pytest.mark.parametrize("text, message", [
    (report_text(4, ("rise",)), "no min fall path to tap\\[0\\] and 31 more"),
    ("", "no min rise path to tap\\[0\\] and 63 more"),
    (REPORT.replace(LAST_FALL + "\n", ""), "no max fall path to tap\\[15\\]$"),
    (REPORT + "Warning: something\n", "not understood"),
    (REPORT.replace("stages=17", "stages=16", 1), "to tap\\[15\\] has 16 stages, expected 17"),
    (REPORT.replace("setting=4", "setting=5", 1), "at setting 5, expected 4"),
    (REPORT.replace("stages=17 end=tap[15]", "stages=17 end=tap[16]", 1), r"ends at tap\[16\]"),
    (REPORT.replace("stages=17 end=tap[15]", "stages=17 end=tap[14]", 1), "has 17 stages, expected 16"),
    (REPORT.replace("arrival=0.855000", "arrival=nan"), "arrival is nan"),
    (REPORT.replace("arrival=0.855000", "arrival=0.85.5"), "not a number"),
    (REPORT + LAST_FALL, "max fall path to tap\\[15\\] twice"),
])
def test_missing_or_garbled_sta_report_fails(text, message):
    with pytest.raises(AlstaveError, match=message):
        paths.parse_sta(text, 4)


def test_sta_times_the_synthetic_chain(tmp_path):
    # pdinv_1 at setting 0 falls in 0.104 ns at the 0.05 ns input slew and rises in
    # 0.12 ns, then dlinv_2 stages of 0.05 ns up to each tap
    delays = paths.run_sta(SYNTHETIC, 0, tmp_path / "sta")
    for index in range(paths.STAGES):
        for analysis in ("min", "max"):
            assert delays["rise", analysis, index] == pytest.approx(0.104 + (index + 1) * 0.05,
                                                                    abs=1e-6)
            assert delays["fall", analysis, index] == pytest.approx(0.12 + (index + 1) * 0.05,
                                                                    abs=1e-6)


def test_sta_times_the_synthetic_chain_at_the_slew_it_is_given(tmp_path):
    # pdinv_1 at setting 0 falls in 0.1 + 0.1 (slew - 0.01) ns, so 0.25 ns at `in` is 0.02 ns
    # later at every tap than 0.05 ns; every later table is flat in the slew
    views = {"rise": SYNTHETIC, "fall": SYNTHETIC_CLOSED}
    given = paths.run_sta(SYNTHETIC, 0, tmp_path / "given")
    driven = paths.run_driven(views, {(0, "rise"): 0.25, (0, "fall"): 0.05}, tmp_path / "driven")
    assert set(driven) == {0}
    for index in range(paths.STAGES):
        for analysis in ("min", "max"):
            assert driven[0]["rise", analysis, index] - given["rise", analysis, index] == (
                pytest.approx(0.02, abs=1e-6))
            assert driven[0]["fall", analysis, index] == pytest.approx(
                given["fall", analysis, index], abs=1e-6)


def test_each_launched_edge_is_timed_at_its_own_slew_and_view(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(paths, "run_sta", lambda liberty, setting, run_dir, edges, slew: (
        calls.append((liberty, setting, edges, slew)) or {}))
    views = {"rise": Path("open.lib"), "fall": Path("closed.lib")}
    paths.run_driven(views, {(3, "fall"): 0.031, (3, "rise"): 0.037, (5, "rise"): 0.036},
                     tmp_path)
    assert sorted(calls) == sorted([(Path("closed.lib"), 3, ("fall",), 0.031),
                                    (Path("open.lib"), 3, ("rise",), 0.037),
                                    (Path("open.lib"), 5, ("rise",), 0.036)])


def test_sta_follows_the_setting(tmp_path):
    # one step of 10 ps from setting 1 to 2; two selects swapped give -1, -2 or +3 steps
    views = {"rise": SYNTHETIC, "fall": SYNTHETIC_CLOSED}
    delays = paths.run_settings(views, (1, 2), tmp_path / "sta")
    for key in delays[1]:
        assert delays[2][key] - delays[1][key] == pytest.approx(0.01, abs=1e-6)


def setting_slews(text):
    """SYNTHETIC with pdinv_1's rise transition at setting k made 0.11 + 0.1 k ns, so that the
    falling stage after it, linear in its input slew, takes 0.05 + 0.01 k ns."""
    head, cell = text.split('cell ("alstave_jm__pdinv_1")')
    cell, tail = cell.split("\n    cell (", 1)
    groups = cell.split("timing () {")
    for index, group in enumerate(groups[1:], 1):
        when = re.search(r'when : "([^"]+)";', group)[1]
        setting = sum(1 << int(bit) for bit in re.findall(r"(?<!!)S(\d)", when))
        start = group.index("rise_transition")
        end = group.index("}", start)
        table = group[start:end].replace("0.1100000000", f"{0.11 + 0.1 * setting:.10f}")
        groups[index] = group[:start] + table + group[end:]
    return (head + 'cell ("alstave_jm__pdinv_1")' + "timing () {".join(groups)
            + "\n    cell (" + tail)


def patched_script(tmp_path, patch):
    script = tmp_path / paths.STA_SCRIPT
    script.parent.mkdir(parents=True)
    shutil.copy(REPO / paths.STA_SCRIPT, script)
    result = subprocess.run(["patch", "-p1", "--forward", "-i", str(CASES / patch)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return script


@pytest.mark.parametrize("setting", [0, 7])
def test_stage_after_pdinv_1_takes_the_slew_of_the_setting_in_both_analyses(tmp_path, setting):
    liberty = tmp_path / SYNTHETIC.name
    liberty.write_text(setting_slews(SYNTHETIC.read_text()))
    delays = paths.run_sta(liberty, setting, tmp_path / "sta", ("fall",))
    for analysis in ("min", "max"):
        assert delays["fall", analysis, 0] == pytest.approx(0.17 + 0.02 * setting, abs=1e-6)


def test_stage_after_pdinv_1_takes_a_merged_slew_with_case_analysis_alone(tmp_path, monkeypatch):
    # max analysis takes setting 7's 0.81 ns and min analysis setting 0's 0.11 ns
    liberty = tmp_path / SYNTHETIC.name
    liberty.write_text(setting_slews(SYNTHETIC.read_text()))
    monkeypatch.setattr(paths, "STA_SCRIPT", patched_script(tmp_path, "merged_slews.patch"))
    for setting, analysis, own, merged in ((0, "max", 0.17, 0.24), (7, "min", 0.31, 0.24)):
        delays = paths.run_sta(liberty, setting, tmp_path / "run", ("fall",))
        assert delays["fall", analysis, 0] == pytest.approx(merged, abs=1e-6)
        assert delays["fall", analysis, 0] != pytest.approx(own, abs=1e-3)


def test_pdinv_1_arcs_without_their_conditions_fail(tmp_path):
    liberty = tmp_path / SYNTHETIC.name
    liberty.write_text(re.sub(r' *when : "[^"]*";\n', "", SYNTHETIC.read_text()))
    with pytest.raises(AlstaveError, match="OpenSTA exited"):
        paths.run_sta(liberty, 3, tmp_path / "sta")
    assert ("setting 3 leaves 8 pdinv_1 arcs from A to Y, expected 1"
            in (tmp_path / "sta" / "sta.out").read_text())


@pytest.mark.parametrize("setting, live", [(3, 0), (7, 2)])
def test_setting_with_no_arc_or_two_arcs_fails(tmp_path, setting, live):
    # setting 3's arc carries setting 7's condition
    liberty = tmp_path / SYNTHETIC.name
    liberty.write_text(SYNTHETIC.read_text().replace('when : "!S2&S1&S0";', 'when : "S2&S1&S0";'))
    with pytest.raises(AlstaveError, match="OpenSTA exited"):
        paths.run_sta(liberty, setting, tmp_path / "sta")
    assert (f"setting {setting} leaves {live} pdinv_1 arcs from A to Y, expected 1"
            in (tmp_path / "sta" / "sta.out").read_text())


def test_each_edge_is_timed_from_the_view_of_its_sampler_state(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(paths, "run_sta", lambda liberty, setting, run_dir, edges: calls.append(
        (Path(liberty).name, edges)) or {})
    paths.run_settings({"rise": SYNTHETIC, "fall": SYNTHETIC_CLOSED}, (3,), tmp_path)
    assert sorted(calls) == [("alstave_jm__tt_025C_1v80.lib", ("rise",)),
                             ("alstave_jm__tt_025C_1v80_closed.lib", ("fall",))]
    assert [paths.liberty_path("lib", TT, paths.VIEWS[edge]).name for edge in paths.EDGES] == [
        "alstave_jm__tt_025C_1v80.lib", "alstave_jm__tt_025C_1v80_closed.lib"]


@pytest.mark.parametrize("liberty", ["alstave_jm__ss_125C_1v62.lib",
                                     "alstave_jm__ff_n40C_1v98.lib"])
def test_sta_without_a_chain_cell_fails(tmp_path, liberty):
    with pytest.raises(AlstaveError, match="OpenSTA exited"):
        paths.run_sta(CASES / liberty, 4, tmp_path / "sta")


def test_sta_without_liberty_fails(tmp_path):
    with pytest.raises(AlstaveError, match="input missing"):
        paths.run_sta(tmp_path / "alstave_jm__tt_025C_1v80.lib", 0, tmp_path / "sta")


# NGSPICE

@pytest.mark.parametrize("driver", paths.DRIVERS)
def test_spice_times_the_chain(tmp_path, driver):
    paths.launch_netlists(tmp_path / "extract")
    plan = paths.edge_plan(corner("tt_025C_1v80"), 4, 0.8, waveform.load(), driver)
    delays, slews = paths.run_spice("tt", [plan], tmp_path / "ngspice")
    assert set(delays) == {(TT, 4, driver, edge, index) for edge in paths.EDGES
                           for index in range(paths.STAGES)}
    assert set(slews) == {(TT, 4, driver, edge) for edge in paths.EDGES}
    for edge in paths.EDGES:
        arrivals = [delays[TT, 4, driver, edge, index] for index in range(paths.STAGES)]
        assert 0.03 < arrivals[0] and arrivals[-1] < 5
        assert all(later > earlier for earlier, later in zip(arrivals, arrivals[1:]))
        if driver == EDGE:
            assert slews[TT, 4, driver, edge] == pytest.approx(timing.INPUT_SLEW_NS, rel=0.002)
        else:
            # the launch copy sharpens the 50 ps edge on CK
            assert 0.015 < slews[TT, 4, driver, edge] < 0.045


def test_spice_deck_launches_in_from_ck_through_the_copy(monkeypatch):
    monkeypatch.setattr(paths.kit, "model_lines", lambda process: ["* models"])
    tt = corner(TT)
    plain = paths.render_deck("tt", [paths.edge_plan(tt, 4, 1.0, waveform.load())])
    driven = paths.render_deck("tt", [paths.edge_plan(tt, 4, 1.0, waveform.load(), LAUNCH)])
    assert re.search(r"^Vin in 0 ", plain, re.MULTILINE)
    assert "clkinv" not in plain and "copy_load" not in plain
    assert re.search(r"^Vin ck 0 ", driven, re.MULTILINE)
    first, last = LAUNCH_CELLS
    for name, cell, nets in (("launch0", first, ("ck", "ck_copy")),
                             ("launch1", last, ("ck_copy", "in"))):
        instance = re.findall(rf"^X{name} (.*) {cell.name}$", driven, re.MULTILINE)
        assert len(instance) == 1
        nodes = dict(zip(read_subckt(cell), instance[0].split()))
        assert (nodes["A"], nodes["Y"]) == nets
        assert f".include {cell.netlist().resolve()}" in driven
    loads = re.findall(rf"^Xcopy_load\d+ (.*) {paths.SAMPLER}$", driven, re.MULTILINE)
    assert len(loads) == LAUNCH_LOAD == paths.STAGES + 1
    ports = read_subckt(get_cell(paths.SAMPLER))
    assert {(dict(zip(ports, nodes.split()))["GATE_N"], dict(zip(ports, nodes.split()))["D"])
            for nodes in loads} == {("ck_copy", "0")}


def test_one_session_takes_one_driver(monkeypatch):
    monkeypatch.setattr(paths.kit, "model_lines", lambda process: ["* models"])
    tt = corner(TT)
    plans = [paths.edge_plan(tt, 4, 1.0, waveform.load(), driver) for driver in paths.DRIVERS]
    with pytest.raises(AlstaveError, match="one driver of in"):
        paths.render_deck("tt", plans)
    with pytest.raises(AlstaveError, match="unknown driver of in: nokit_buf"):
        paths.render_deck("tt", [paths.edge_plan(tt, 4, 1.0, waveform.load(), "nokit_buf")])


def test_spice_deck_holds_every_sampler_open_for_a_rise_and_closed_for_a_fall(monkeypatch):
    monkeypatch.setattr(paths.kit, "model_lines", lambda process: ["* models"])
    tt = corner(TT)
    deck = paths.render_deck("tt", [paths.edge_plan(tt, 4, 1.0, waveform.load())])
    ports = read_subckt(get_cell(paths.SAMPLER))
    samplers = re.findall(rf"^Xsample\S* (.*) {paths.SAMPLER}$", deck, re.MULTILINE)
    assert len(samplers) == paths.STAGES + 1
    assert {dict(zip(ports, nodes.split()))["GATE_N"] for nodes in samplers} == {"gate_n"}
    levels = re.findall(r"^alter @vgate_n\[dc\] = (\S+)$", deck, re.MULTILINE)
    edges = re.findall(r"^echo \"ALSTAVE begin \S+\.(rise|fall)\"$", deck, re.MULTILINE)
    assert dict(zip(edges, map(float, levels))) == {"rise": 0.0, "fall": tt.vdd}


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
    groups = {("tt", EDGE): list(range(8)), ("ss", EDGE): [3], ("ff", LAUNCH): [4, 4]}
    assert {name: len(plans) for name, (_, plans) in paths.sessions(groups, 2).items()} == {
        "tt_1": 6, "tt_2": 2, "ss": 1, "ff_launch": 2}
    assert list(paths.sessions(groups, 1)) == ["tt", "ss", "ff_launch"]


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

    def use(name, edit=lambda text: text):
        text = edit((CASES / name).read_text())
        monkeypatch.setattr(spice, "run", lambda deck, run_dir: text)
        plans = [paths.edge_plan(corner(corner_name), 4, 0.6, waveform.load())
                 for corner_name in ("ff_n40C_1v98", "ff_n55C_1v98")]
        return paths.run_spice("ff", plans, Path("build/runs/paths/test"))
    return use


FF_FALL_0, FF_FALL_15 = 0.0806257, 0.385519  # ns, ff_n55C_1v98, setting 4


def test_ff_session_is_read(canned):
    delays, slews = canned("ff_good.log")
    assert delays[("ff_n55C_1v98", 4, EDGE, "fall", 15)] == pytest.approx(FF_FALL_15)
    assert delays[("ff_n55C_1v98", 4, EDGE, "fall", 0)] == pytest.approx(FF_FALL_0)
    assert len(delays) == 2 * 2 * paths.STAGES
    assert slews[("ff_n40C_1v98", 4, EDGE, "rise")] == pytest.approx(timing.INPUT_SLEW_NS,
                                                                      rel=0.002)
    assert len(slews) == 2 * 2


def later_lower_crossing(seconds):
    """The ff log with the 20 percent crossing of the falling `in` at -40 C moved to seconds."""
    return lambda text: text.replace("in_lower=1.70225E-10 in_upper=1.20225E-10",
                                     f"in_lower={seconds} in_upper=1.20225E-10", 1)


def test_chain_edge_just_past_its_slew_fails(canned):
    # 50.6 ps at `in`, 1.2 percent over the 50 ps that OpenSTA is given
    with pytest.raises(SpiceError, match="ff_n40C_1v98.s4.chain_edge.fall: the chain edge "
                                         "reaches in with a slew of 0.0506 ns, OpenSTA is given "
                                         "0.05 ns"):
        canned("ff_good.log", later_lower_crossing("1.70825E-10"))


def test_chain_edge_just_inside_its_slew_is_read(canned):
    _, slews = canned("ff_good.log", later_lower_crossing("1.70625E-10"))
    assert slews[("ff_n40C_1v98", 4, EDGE, "fall")] == pytest.approx(0.0504)


def test_edge_without_a_slew_at_in_fails(canned):
    with pytest.raises(SpiceError, match="in_upper"):
        canned("ff_no_slew.log")


@pytest.mark.parametrize("name, message", [
    ("ff_wrong_temperature.log",
     "ff_n55C_1v98.s4.chain_edge.fall: analysis ran at -40 C, not -55 C"),
    ("ff_no_temperature.log",
     "ff_n55C_1v98.s4.chain_edge.rise: ngspice reported no analysis temperature"),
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
    assert "".join(f"paths: {name}: {cell} not in "
                   f"{CASES / f'alstave_jm__{name}{suffix}.lib'}, no path timed "
                   f"(pending jm_cells:liberty:{cell}/{name}/present in "
                   f"{CASES / 'pending_with_row'})\n" for suffix in ("", "_closed")) == err
    assert not (tmp_path / "runs").exists()


def test_missing_stage_cell_leaves_other_corners_checked(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(paths, "PENDING", CASES / "pending_with_row")
    monkeypatch.setattr(paths, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(paths, "SETTINGS", (2, 5))  # two settings keep ngspice short
    assert paths.main(lib_dir=CASES, corners=["tt_025C_1v80", "ss_125C_1v62"], jobs=1) != 0
    out, err = capsys.readouterr()
    assert "ss_125C_1v62: alstave_jm__dlinv_2 not in" in err
    for setting in (2, 5):
        for driver in paths.DRIVERS:
            assert re.search(rf"^tt_025C_1v80 +{driver} +{setting} rise  max   15 ", out,
                             re.MULTILINE)
            for index in range(paths.STAGES):
                assert re.search(rf"^tt_025C_1v80 +{driver} +{setting} fall  min +{index} ", out,
                                 re.MULTILINE)


@pytest.mark.parametrize("name, cell", LEFT_OUT)
def test_missing_stage_cell_without_pending_row_fails(tmp_path, monkeypatch, capsys, name, cell):
    assert run_without_stage_cell(tmp_path, monkeypatch, "pending_without_row", name) != 0
    err = capsys.readouterr().err
    assert "".join(f"paths: {name}: {cell} not in "
                   f"{CASES / f'alstave_jm__{name}{suffix}.lib'}, no path timed\n"
                   for suffix in ("", "_closed")) == err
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


# FALLING EDGE WITH THE SAMPLERS CLOSED

def falling_run(tmp_path, monkeypatch, capsys, figures=None):
    """The check at tt, setting 0, on the committed Liberty and its closed view, or on the
    open view with only its sampler's D given the figures, the closed view as it was before
    the chain stage was tabled with the closed line's edge."""
    lib_dir = tmp_path / "lib"
    lib_dir.mkdir()
    text = paths.open_path(REPO / "lib", TT).read_text()
    paths.open_path(lib_dir, TT).write_text(text)
    closed = paths.closed_path(REPO / "lib", TT).read_text()
    if figures is not None:
        closed = closed_text(text, TT, {(paths.SAMPLER, "D"): figures}, "test")
    paths.closed_path(lib_dir, TT).write_text(closed)
    monkeypatch.setattr(paths, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(paths, "SETTINGS", (0,))
    code = paths.main(lib_dir=lib_dir, corners=[TT], jobs=2)
    return code, capsys.readouterr()


def test_falling_edge_timed_with_open_samplers_fails(tmp_path, monkeypatch, capsys):
    # D as the open view gives it, 2.04 fF rising and 1.32 fF falling, against the closed
    # samplers that the falling edge meets: 30.5 percent slow at tap[15]
    liberty = capacitance.read_liberty(paths.open_path(REPO / "lib", TT), TT)
    code, output = falling_run(tmp_path, monkeypatch, capsys,
                               liberty[paths.SAMPLER].inputs["D"])
    assert code != 0
    late = re.search(rf"{TT} setting 0 fall min to tap\[15\] from the chain edge: .* "
                     rf"([+-][\d.]+) %, past 10 %", output.err)
    assert late and float(late[1]) > 20
    assert "rise" not in output.err


def committed_closed_d():
    """Rise and fall D capacitance of the sampler in the committed closed view at tt."""
    text = paths.closed_path(REPO / "lib", TT).read_text()
    group = text[text.index(f'cell ("{paths.SAMPLER}")'):]
    pin = group[group.index('pin ("D")'):]
    return {edge: float(re.search(rf"{edge}_capacitance : ([\d.]+);", pin)[1])
            for edge in ("rise", "fall")}


def launched_errors(output):
    """Errors in percent of the falling paths from the launch copy past 10 %, by (analysis,
    tap index)."""
    found = re.findall(rf"^paths: {TT} setting 0 fall (min|max) to tap\[(\d+)\] from the launch "
                       rf"copy: .* ([+-][\d.]+) %, past 10 %$", output.err, re.MULTILINE)
    return {(analysis, int(tap)): float(error) for analysis, tap, error in found}


def compared_taps(output, edge, analysis, driver):
    return re.findall(rf"^{TT} +{driver} +0 {edge:<5} {analysis} ", output.out, re.MULTILINE)


def test_falling_edge_from_the_launch_copy_with_the_transparent_line_tables_fails(
        tmp_path, monkeypatch, capsys):
    # The closed view before the chain stage was tabled with the closed line's edge and its
    # A read inside that line: the falling `in` from the launch copy runs +10.20 to +11.40
    # percent slow at tap[1] to tap[15] and +9.59 percent at tap[0], the fault that the
    # launch copy was added to show.
    code, output = falling_run(tmp_path, monkeypatch, capsys, committed_closed_d())
    assert code != 0
    errors = launched_errors(output)
    for analysis in ("min", "max"):
        assert errors[analysis, 1] > 11, errors
        assert {tap for tested, tap in errors if tested == analysis} == set(range(1, 16))
        # every tap was timed and compared, so the failure is a miss and not a missing run
        for driver in paths.DRIVERS:
            for edge in paths.EDGES:
                assert len(compared_taps(output, edge, analysis, driver)) == paths.STAGES
    assert not re.search(r"rise .* from the launch copy: .* past 10 %", output.err)
    assert "no comparison made" not in output.err


def test_every_path_timed_with_closed_samplers_passes(tmp_path, monkeypatch, capsys):
    code, output = falling_run(tmp_path, monkeypatch, capsys)
    assert code == 0, output.err
    for driver in paths.DRIVERS:
        for edge, analysis in (("rise", "min"), ("rise", "max"), ("fall", "min"), ("fall", "max")):
            assert len(compared_taps(output, edge, analysis, driver)) == paths.STAGES


# PDINV_1 SLEWS MERGED OVER THE SETTINGS

def merged_run(tmp_path, monkeypatch, capsys):
    """The check at tt, settings 0 and 7, on the committed Liberty, with a copy of
    sta/delay_line.tcl that fixes the setting by case analysis alone."""
    script = patched_script(tmp_path, "merged_slews.patch")
    monkeypatch.setattr(paths, "STA_SCRIPT", script)
    monkeypatch.setattr(paths, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(paths, "SETTINGS", (0, 7))
    code = paths.main(lib_dir=REPO / "lib", corners=[TT], jobs=2)
    return code, capsys.readouterr()


def test_first_taps_timed_with_merged_pdinv_1_slews_fail(tmp_path, monkeypatch, capsys):
    # Setting 0 in max analysis takes setting 7's slew at the pdinv_1 output and setting 7 in
    # min analysis takes setting 0's, and the stage after it is timed with that slew: +20.8
    # and -15.0 percent at tap[0] for a rising `in`.
    code, output = merged_run(tmp_path, monkeypatch, capsys)
    assert code != 0
    error = {}
    for setting, analysis in ((0, "max"), (7, "min")):
        found = re.search(rf"{TT} setting {setting} rise {analysis} to tap\[0\] from the chain "
                          rf"edge: .* "
                          rf"([+-][\d.]+) %, past 10 %$", output.err, re.MULTILINE)
        assert found, output.err
        error[setting] = float(found[1])
    assert error[0] > 20 and error[7] < -10

