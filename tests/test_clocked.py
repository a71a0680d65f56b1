import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from alstave import AlstaveError, spice
from alstave.checks import clocked, gatelevel
from alstave.corners import load_corners, select
from alstave.kitlib import block_end
from alstave.liberty_cells import liberty_cells
from alstave.library import KIT_CELLS, SUPPLY_PINS
from alstave.waveform import LOWER, MIDDLE, RAMP, UPPER

sys.path.insert(0, str(Path(__file__).parent / "cases" / "clocked"))
import clocked_lib  # noqa: E402

REPO = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "clocked"
SYNTHETIC = CASES / "kit_reference__tt_025C_1v80.lib"
STA_TEXT = "".join(line for line in (CASES / "sta_paths.txt").read_text().splitlines(True)
                   if not line.startswith("#"))
LINES = STA_TEXT.splitlines()
SPAN = RAMP.span * clocked.INPUT_SLEW_NS
FLOP = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(autouse=True)
def repo_root(monkeypatch):
    monkeypatch.chdir(REPO)


@pytest.fixture
def cells():
    return liberty_cells(SYNTHETIC, "kit_reference__tt_025C_1v80")


@pytest.fixture
def readout(cells, tmp_path):
    return clocked.map_readout(SYNTHETIC, cells, tmp_path / "yosys")


def without(tmp_path, *names):
    """A copy of the synthetic library without the cells named."""
    text = SYNTHETIC.read_text()
    for name in names:
        start = text.index(f'    cell ("{name}")')
        text = text[:start] + text[block_end(text, text.index("{", start) + 1, SYNTHETIC):]
    liberty = tmp_path / "lib" / SYNTHETIC.name
    liberty.parent.mkdir()
    liberty.write_text(text)
    assert not set(names) & set(liberty_cells(liberty))
    return liberty


def edited(old, new, count=1):
    assert STA_TEXT.count(old) >= count
    return STA_TEXT.replace(old, new, count)


# OPENSTA LINES

def test_sta_report_is_read():
    paths, none = clocked.parse_sta(STA_TEXT)
    assert none == []
    fall, rise = paths["fall"], paths["rise"]
    assert (fall.clock_to_q_ns, fall.logic_ns, fall.setup_ns) == pytest.approx((0.30, 0.21, 0.13))
    assert fall.whole_ns == pytest.approx(0.64)
    assert rise.whole_ns == pytest.approx(0.53)
    assert (fall.launch, fall.capture) == ("g60", "g55")
    data = fall.data_path()
    assert (data.start, data.end, data.edge) == ("g60/Q", "g55/D", "rise")
    assert len(data.stages) == 5


def test_sta_report_without_the_other_edge_is_read():
    text = "\n".join(LINES[:15] + ["ALSTAVE none end=rise"])
    paths, none = clocked.parse_sta(text)
    assert list(paths) == ["fall"] and none == ["rise"]


FIRST = LINES[1]
LAST = LINES[13]


@pytest.mark.parametrize("text, message", [
    ("", "0 paths reported"),
    ("\n".join(LINES[:15]), "1 paths reported"),
    ("\n".join(LINES[:5] + LINES[6:]), "has 12 of its 13 points"),
    ("\n".join(LINES[:14] + LINES[15:]), "fall path has no setup check line"),
    ("\n".join(LINES[:15] + LINES[15:29]), "rise path has no setup check line"),
    (STA_TEXT + "Warning: something\n", "not understood"),
    (STA_TEXT + "ALSTAVE none end=rise\n", "not understood"),
    (edited("arrival=0.510000", "arrival=0.51O"), "not a number"),
    (edited("arrival=0.420000", "arrival=nan"), "arrival is nan"),
    (edited("setup=0.130000", "setup=inf"), "setup is inf"),
    (edited("slack=9.360001", "slack=9.35"), "do not add up"),
    (edited("setup=0.130000 period", "setup=0.130000  period"), "not understood"),
    ("\n".join(LINES[:15] * 2), "both paths end with a fall"),
    (edited("end=fall points=13", "end=rise points=13"), "rise path ends with a fall"),
    (edited(FIRST, FIRST.replace("edge=rise", "edge=fall")), "launch clock g60/CLK makes a fall"),
    (edited(FIRST, FIRST.replace("arrival=0.000000", "arrival=0.010000")),
     "reaches g60/CLK at 0.01 ns, not at the ideal edge"),
    (edited(LINES[20], LINES[20].replace("g23/B", "g23/A")), "leaves the pins"),
])
def test_missing_or_garbled_sta_report_fails(text, message):
    with pytest.raises(AlstaveError, match=message):
        clocked.parse_sta(text)


@pytest.mark.parametrize("old, new, message", [
    # the path starts at a gate, at the Q pin, or at a flip-flop of another kind
    (FIRST, FIRST.replace("pin=g60/CLK cell=sky130_fd_sc_hd__dfxtp_1",
                          "pin=g61/A cell=sky130_fd_sc_hd__nand2_1"),
     "g61/A .* is not the CLK pin"),
    (FIRST, FIRST.replace("g60/CLK", "g60/Q"), "g60/Q .* is not the CLK pin"),
    (FIRST, FIRST.replace("dfxtp_1", "dfrtp_1"), "is not the CLK pin of a dfxtp_1"),
    (LINES[2], LINES[2].replace("g60/Q", "g61/Q"), "g61/Q is not the output of g60"),
    # the path ends at a gate or at another pin of a dfxtp_1
    (LAST, LAST.replace("pin=g55/D cell=sky130_fd_sc_hd__dfxtp_1",
                        "pin=g40/A cell=sky130_fd_sc_hd__inv_1"), "g40/A .* is not the D pin"),
    (LAST, LAST.replace("g55/D", "g55/CLK"), "g55/CLK .* is not the D pin"),
])
def test_path_off_the_registers_fails(old, new, message):
    with pytest.raises(AlstaveError, match=message):
        clocked.parse_sta(edited(old, new))


@pytest.mark.parametrize("slack, passed", [("9.359995", True), ("9.359985", False),
                                         ("9.360005", True), ("9.360015", False)])
def test_whole_path_must_be_the_period_less_the_slack(slack, passed):
    text = edited("slack=9.360001", f"slack={slack}")
    if passed:
        clocked.parse_sta(text)
    else:
        with pytest.raises(AlstaveError, match="do not add up"):
            clocked.parse_sta(text)


def test_opposite_path_longer_than_the_worst_fails():
    text = edited("setup=0.110000 period=10.000000 slack=9.470000",
                  "setup=0.230000 period=10.000000 slack=9.350000")
    with pytest.raises(AlstaveError, match="rise path .* is longer than the worst path"):
        clocked.parse_sta(text)


# YOSYS AND OPENSTA ON THE SYNTHETIC LIBRARY

def test_synthetic_library_is_its_generator_output():
    assert SYNTHETIC.read_text() == clocked_lib.text()


def test_readout_maps_onto_dfxtp_1(readout):
    design = readout.design
    assert sum(instance.cell == FLOP for instance in design.instances.values()) == 21
    assert len(readout.registers) == 21
    assert len(readout.logic.inputs) == 16 and len(readout.logic.outputs) == 5
    assert all(instance.cell != FLOP for instance in readout.logic.instances.values())


def test_sta_times_the_mapped_readout(tmp_path, readout):
    paths, none = clocked.run_sta(SYNTHETIC, tmp_path / "yosys" / "mapped.v", tmp_path / "sta")
    assert none == [] and set(paths) == {"rise", "fall"}
    fall = paths["fall"]
    # flat tables: Q rises in 0.30 ns, five gates, and the setup of a falling D
    assert fall.clock_to_q_ns == pytest.approx(0.30, abs=1e-6)
    assert fall.setup_ns == pytest.approx(0.13, abs=1e-6)
    assert fall.whole_ns == pytest.approx(0.64, abs=1e-6)
    vectors = clocked.sensitise(readout, paths)
    for edge, path in paths.items():
        level = clocked.words(readout, path, vectors[edge])
        moved = [port for port in level.before if level.before[port] != level.after[port]]
        assert moved == ["t[11]"]
        assert level.after["t[11]"] == (path.data_path().edge == "rise")


def test_library_without_dfxtp_1_does_not_map(tmp_path):
    liberty = without(tmp_path, FLOP)
    with pytest.raises(AlstaveError, match="yosys exited"):
        clocked.map_readout(liberty, liberty_cells(liberty), tmp_path / "yosys")
    with pytest.raises(AlstaveError, match="dfxtp_1 not in"):
        clocked.time_corner(None, liberty, liberty_cells(liberty), tmp_path / "corner")


def case_rtl(tmp_path, name):
    folder = tmp_path / "rtl"
    folder.mkdir()
    shutil.copy(REPO / "rtl" / "therm_encoder.v", folder)
    shutil.copy(CASES / name, folder / "therm_readout.v")
    return folder / "therm_readout.v"


def test_latch_stops_yosys(tmp_path, cells, monkeypatch):
    # dfflibmap maps the latch onto dlxtn_1 with its enable inverted, and the storage check stops
    assert "sky130_fd_sc_hd__dlxtn_1" in cells
    monkeypatch.setattr(clocked, "RTL", case_rtl(tmp_path, "latched_readout.v"))
    with pytest.raises(AlstaveError, match="yosys exited"):
        clocked.map_readout(SYNTHETIC, cells, tmp_path / "yosys")
    log = (tmp_path / "yosys" / "yosys.log").read_text()
    assert "to \\sky130_fd_sc_hd__dlxtn_1 cells" in log
    assert "ERROR: Assertion failed: selection is not empty: t:*__df*" in log


def test_latch_without_a_library_latch_stops_yosys(tmp_path, monkeypatch):
    liberty = without(tmp_path, "sky130_fd_sc_hd__dlxtn_1")
    monkeypatch.setattr(clocked, "RTL", case_rtl(tmp_path, "latched_readout.v"))
    with pytest.raises(AlstaveError, match="yosys exited"):
        clocked.map_readout(liberty, liberty_cells(liberty), tmp_path / "yosys")
    assert "D latches are not supported" in (tmp_path / "yosys" / "yosys.log").read_text()


def test_other_flip_flop_stops_yosys(tmp_path):
    # a copy of the synthetic library whose only flip-flop is named dfxtp_2
    liberty = tmp_path / "kit_reference__tt_025C_1v80.lib"
    liberty.write_text(SYNTHETIC.read_text().replace(f'cell ("{FLOP}")',
                                                     'cell ("sky130_fd_sc_hd__dfxtp_2")'))
    with pytest.raises(AlstaveError, match="yosys exited"):
        clocked.map_readout(liberty, liberty_cells(liberty), tmp_path / "yosys")
    assert "Assertion failed" in (tmp_path / "yosys" / "yosys.log").read_text()


def test_falling_edge_register_fails(tmp_path, cells, monkeypatch):
    monkeypatch.setattr(clocked, "RTL", case_rtl(tmp_path, "negedge_readout.v"))
    # dfflibmap takes a dfxtp_1 behind an inverter on the clock, which the netlist check refuses
    with pytest.raises(AlstaveError, match="g\\d+/A is on the clock net"):
        clocked.map_readout(SYNTHETIC, cells, tmp_path / "yosys")


# JUDGEMENT

def row(error_pct, edge="rise", corner="tt_025C_1v80"):
    return clocked.Row(corner, edge, 1 + error_pct / 100, 1.0, 0.3, 0.5, 0.2, "run", 1.0)


@pytest.mark.parametrize("error_pct, passed", [(10.1, False), (9.9, True), (-10.1, False),
                                               (-9.9, True)])
def test_limit_at_ten_percent(error_pct, passed):
    assert row(error_pct).passed is passed
    assert bool(clocked.judge([row(error_pct)])) is not passed


@pytest.mark.parametrize("errors, expected", [((-7, 4), -7), ((7, -4), 7), ((3, -9.5), -9.5),
                                              ((12, -11), 12)])
def test_worst_edge_is_the_same_in_both_orders(errors, expected):
    rows = [row(errors[0], "rise"), row(errors[1], "fall")]
    for order in (rows, rows[::-1]):
        assert clocked.worst(order).error_pct == pytest.approx(expected)


def test_report_prints_every_part():
    text = clocked.report([row(4.0)])
    assert re.search(r"^tt_025C_1v80 +rise +0\.3000 +0\.5000 +0\.2000 +1\.0400 +1\.0000 +\+4\.00",
                     text, re.M)
    assert "FAIL" in clocked.report([row(-10.1)])


# TRIALS

RECORDS = spice.parse((CASES / "trials.txt").read_text(), "recorded")


def trial(name):
    return clocked.read_trial(RECORDS[f"tt_025C_1v80.fall.{name}"], "recorded", 1.8, 0)


def test_recorded_trials_are_read():
    reference = trial("reference")
    assert reference.delay == pytest.approx(0.324721)
    assert clocked.captured(reference, reference.delay)
    late = trial("late")
    assert late.delay == pytest.approx(0.36)
    assert not clocked.captured(late, reference.delay)  # 10.9 % past the reference


def record(**values):
    found = spice.Record("tt_025C_1v80.fall.edited", temperatures=[25.0], closed=True)
    found.values = {"period_ns": "0.9", "held_low": "1.8", "held_high": "1.8", "keep_low": "0",
                    "keep_high": "0", "delay": "3.3e-10"} | values
    return found


@pytest.mark.parametrize("held_low, passed", [("1.621", True), ("1.619", False)])
def test_old_level_must_hold_within_ten_percent_of_the_supply(held_low, passed):
    if passed:
        clocked.read_trial(record(held_low=held_low), "edited", 1.8, 0)
    else:
        with pytest.raises(spice.SpiceError, match="left its old level"):
            clocked.read_trial(record(held_low=held_low), "edited", 1.8, 0)


@pytest.mark.parametrize("keep_high, reached", [("0.179", True), ("0.181", False)])
def test_new_level_must_stand_within_ten_percent_of_the_supply(keep_high, reached):
    result = clocked.read_trial(record(keep_high=keep_high), "edited", 1.8, 0)
    assert (result.delay is not None) is reached


@pytest.mark.parametrize("delay, passed", [(1.1 * 0.99, True), (1.1 * 1.01, False)])
def test_capture_limit_is_ten_percent_of_the_reference(delay, passed):
    result = clocked.Trial(1.0, (1.8, 1.8), (0.0, 0.0), delay)
    assert clocked.captured(result, 1.0) is passed


def test_miss_at_the_sta_figure_fails_with_its_run_folder():
    with pytest.raises(AlstaveError, match=r"never reaches its new level .*run folder bracket_run"):
        clocked.check_at_sta(trial("sta"), "bracket_run")
    clocked.check_at_sta(trial("late"), "bracket_run")


@pytest.mark.parametrize("name, message", [
    ("race", "left its old level between the launch and capture edges"),
    ("uncrossed", "no value delay"),
    ("garbled", "keep_low is not a number"),
])
def test_bad_trial_fails_with_its_run_folder(name, message):
    with pytest.raises(spice.SpiceError, match=f"{message}.*run folder recorded"):
        trial(name)


# BISECTION

OLD_RESOLUTION = 1.5 / 2 ** 9  # of OpenSTA's path, from 0.5 to 2.0 in 9 halvings
STA_NS = 0.64


def fake(threshold, calls):
    def run(step, period):
        calls.append((step, period))
        return period >= threshold
    return run


@pytest.mark.parametrize("threshold", [0.6123, 1.271, 0.5001])
def test_bisection_converges_on_the_threshold(threshold):
    calls = []
    missing, least = clocked.bisect(0.5, 1.5, fake(threshold, calls), steps=12)
    assert [step for step, _ in calls] == list(range(12))
    assert missing < threshold <= least <= threshold + 1.0 / 2 ** 12
    assert least - missing == pytest.approx(1.0 / 2 ** 12)


def test_first_split_is_at_the_period_given():
    calls = []
    clocked.bisect(0.9, 1.2, fake(1.05, calls), steps=3, first=1.0)
    assert [period for _, period in calls] == pytest.approx([1.0, 1.1, 1.05])


def trial_at(period, captures):
    return clocked.Trial(period, (1.8, 1.8), (0.0, 0.0) if captures else (1.8, 1.8),
                         0.33 if captures else None)


def test_ends_that_capture_at_the_short_end_or_miss_at_the_long_end_fail():
    short, long = trial_at(0.576, False), trial_at(0.711, True)
    assert clocked.beyond(short, long, 0.32) == ()
    assert clocked.beyond(trial_at(0.576, True), long, 0.32) == ("short",)
    assert clocked.beyond(short, trial_at(0.711, False), 0.32) == ("long",)
    assert clocked.beyond(trial_at(0.576, True), trial_at(0.711, False), 0.32) == ("short", "long")


def test_bracket_ends_are_past_the_ten_percent_bound():
    # the error is over the ngspice figure, so a least period of 1.105 passes and 1.1 is no end
    assert row_at(clocked.SHORT_END).error_pct > clocked.LIMIT_PCT
    assert row_at(clocked.LONG_END).error_pct < -clocked.LIMIT_PCT
    assert row_at(1.105).passed
    assert clocked.LONG_END - 1 / 0.9 < 1e-3


def row_at(share, beyond=(), missing=None):
    return clocked.Row("tt_025C_1v80", "fall", STA_NS, share * STA_NS, 0.3, 0.21, 0.13, "run", 1.0,
                       beyond, None if missing is None else missing * STA_NS)


# errors of +10.13 % and +9.96 % at the missing ends 0.9080 and 0.9095, and of -9.91 % and
# -10.03 % at the capturing ends 1.1100 and 1.1115
@pytest.mark.parametrize("missing, capturing, passed", [
    (0.9080, 0.9094, False), (0.9095, 0.9110, True), (1.1080, 1.1100, True),
    (1.1100, 1.1115, False),
])
def test_bracket_across_the_bound_fails_as_undecided(missing, capturing, passed):
    found = row_at(capturing, missing=missing)
    assert found.passed is passed
    failures = clocked.judge([found])
    assert bool(failures) is not passed
    if failures and abs(found.error_pct) <= clocked.LIMIT_PCT:
        assert "can't tell whether the least period is within 10 %" in failures[0]


def plan(sta_ns=STA_NS):
    return clocked.EdgePlan("tt_025C_1v80", "fall", "tt", 1.8, 25.0, 0, sta_ns, 2.0, 1e-3,
                            {"watch": [], "words": ("0", "1")})


def sessions(threshold, calls, long_misses=False):
    """Stands in for run_trials: a period of threshold times OpenSTA's path or more captures,
    and with long_misses the long end misses all the same."""
    def run(plan, trials, run_dir, purpose):
        calls.append((Path(run_dir).name, [period for _, period, _ in trials]))
        return {name: (None, trial_at(period, period >= threshold * plan.sta_ns
                                      and not (long_misses and name == "long")))
                for name, period, _ in trials}
    return run


def edge(monkeypatch, tmp_path, threshold, long_misses=False):
    calls = []
    monkeypatch.setattr(clocked, "run_trials", sessions(threshold, calls, long_misses))
    return clocked.run_edge(plan(), tmp_path), calls


@pytest.mark.parametrize("threshold, long_misses, ends, message", [
    (0.899, False, ("short",), r"ngspice captures at the short end 0\.5760 ns, so it is faster "
                               r"than OpenSTA by more than 10 % \(bracket 0\.9 to 1\.112 of "
                               r"OpenSTA's 0\.6400 ns, run folder run\)"),
    (1.1121, False, ("long",), r"ngspice misses at the long end 0\.7117 ns, so it is slower than "
                               r"OpenSTA by more than 10 % \(bracket"),
    (0.5, True, ("short", "long"), r"ngspice captures at the short end 0\.5760 ns, so it is "
                                   r"faster than OpenSTA by more than 10 % and misses at the long "
                                   r"end 0\.7117 ns, so it loses the capture at a longer period"),
])
def test_end_of_the_bracket_fails_the_bound_naming_it(monkeypatch, tmp_path, threshold,
                                                      long_misses, ends, message):
    result, calls = edge(monkeypatch, tmp_path, threshold, long_misses)
    assert result.beyond == ends and result.missing_ns is None
    assert [name for name, _ in calls] == ["bracket"]
    end = clocked.SHORT_END if "short" in ends else clocked.LONG_END
    assert result.spice_ns == pytest.approx(end * STA_NS)
    failed = row_at(end, ends)
    assert not failed.passed
    assert re.fullmatch(f"tt_025C_1v80 fall: {message}.*", clocked.judge([failed])[0])
    line = clocked.report([failed]).splitlines()[1]
    assert line.endswith("FAIL")
    assert ("<=0.5760 >=+11.11" if "short" in ends else ">0.7117 <-10.07") in " ".join(line.split())


@pytest.mark.parametrize("threshold, passed", [(0.901, False), (0.9095, True), (1.099, True),
                                               (1.11, True)])
def test_least_period_just_inside_an_end_is_found(monkeypatch, tmp_path, threshold, passed):
    result, calls = edge(monkeypatch, tmp_path, threshold)
    assert result.beyond == ()
    assert result.missing_ns < threshold * STA_NS <= result.spice_ns
    assert result.spice_ns - result.missing_ns <= OLD_RESOLUTION * STA_NS
    assert len(calls) == 1 + clocked.BISECTION_STEPS
    # 0.901 is inside the bracket but an error of +10.99 %
    assert row_at(result.spice_ns / STA_NS, missing=result.missing_ns / STA_NS).passed is passed


def test_resolution_is_no_coarser_than_before(monkeypatch, tmp_path):
    widths = []
    for index in range(1, 400):
        threshold = clocked.SHORT_END + (clocked.LONG_END - clocked.SHORT_END) * index / 400
        result, _ = edge(monkeypatch, tmp_path, threshold)
        assert result.missing_ns < threshold * STA_NS <= result.spice_ns
        widths.append((result.spice_ns - result.missing_ns) / STA_NS)
    assert max(widths) <= OLD_RESOLUTION
    assert max(widths) == pytest.approx((clocked.LONG_END - 1) / 2 ** clocked.BISECTION_STEPS)
    assert min(widths) == pytest.approx((1 - clocked.SHORT_END) / 2 ** clocked.BISECTION_STEPS)


@pytest.mark.parametrize("threshold", [0.93, 0.999, 1.0, 1.001, 1.07])
def test_trial_at_the_sta_period_is_the_first_split(monkeypatch, tmp_path, threshold):
    result, calls = edge(monkeypatch, tmp_path, threshold)
    assert calls[0] == ("bracket", [2.0, clocked.SHORT_END * STA_NS, clocked.LONG_END * STA_NS,
                                    STA_NS])
    steps = calls[1:]
    assert [name for name, _ in steps] == [f"bisect_{step:02d}"
                                           for step in range(1, clocked.BISECTION_STEPS + 1)]
    assert all(periods != [STA_NS] for _, periods in steps)
    # the same search with the OpenSTA period simulated as its own step
    simulated = []
    expected = clocked.bisect(clocked.SHORT_END * STA_NS, clocked.LONG_END * STA_NS,
                              fake(threshold * STA_NS, simulated), clocked.BISECTION_STEPS + 1,
                              STA_NS)
    assert simulated[0] == (0, STA_NS)
    assert [periods for _, periods in steps] == [[period] for _, period in simulated[1:]]
    assert (result.missing_ns, result.spice_ns) == expected


# SEQUENCE

def crossings(points, share):
    """Times at which a PWL clock crosses a share of the supply, either way."""
    found = []
    for (t0, s0), (t1, s1) in zip(points, points[1:]):
        if s0 != s1 and min(s0, s1) <= share < max(s0, s1):
            found.append(t0 + (t1 - t0) * (share - s0) / (s1 - s0))
    return found


@pytest.mark.parametrize("period", [0.4, 0.64, 2.0])
def test_sequence_order_and_spacing(period):
    line = clocked.timeline(period, 2.0)
    middles = crossings(line.clock, MIDDLE)
    rises = middles[::2]
    assert rises == pytest.approx(list(line.prepare) + [line.launch, line.capture])
    assert line.capture - line.launch == pytest.approx(period)
    assert line.change - SPAN / 2 > line.prepare[1] + SPAN / 2 + clocked.HOLD_MARGIN_NS
    assert line.launch - SPAN / 2 > line.change + SPAN / 2 + clocked.HOLD_MARGIN_NS
    assert line.held == pytest.approx((line.launch - SPAN / 2, line.capture))
    assert line.capture < line.keep[0] < line.keep[1] == line.stop
    # the ideal ramp has the slew of the inputs
    low, high = crossings(line.clock, LOWER)[-1], crossings(line.clock, UPPER)[-1]
    assert high - low == pytest.approx(clocked.INPUT_SLEW_NS)


@pytest.mark.parametrize("period, refused", [(SPAN * 0.9, True), (2 * SPAN * 0.999, True),
                                             (2 * SPAN * 1.001, False)])
def test_period_shorter_than_the_clock_ramps_is_refused(period, refused):
    if refused:
        with pytest.raises(AlstaveError, match="refused: the clock's rise and fall"):
            clocked.timeline(period, 2.0)
    else:
        clocked.timeline(period, 2.0)


def test_settling_time_within_the_hold_margin_is_refused():
    shortest = 4 * (clocked.HOLD_MARGIN_NS + SPAN)
    clocked.timeline(1.0, shortest * 1.001)
    with pytest.raises(AlstaveError, match="within 0.2 ns of a clock edge"):
        clocked.timeline(1.0, shortest * 0.999)


def test_input_moves_once_at_the_change():
    assert clocked.input_points(1, 1, 3.0) == [(0.0, 1.0), (3.0, 1.0)]
    points = clocked.input_points(0, 1, 3.0)
    assert crossings(points, MIDDLE) == pytest.approx([3.0])


# DECK

def test_deck_holds_the_logic_and_the_registers_on_the_path(tmp_path, readout):
    # empty subcircuits stand in for the extracted netlists
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True)
    for name in {instance.cell for instance in readout.design.instances.values()}:
        pins = " ".join(KIT_CELLS[name].pins + SUPPLY_PINS)
        (folder / f"{name}.spice").write_text(f".subckt {name} {pins}\n.ends\n")
    paths, _ = clocked.parse_sta(STA_TEXT)
    path = paths["fall"]
    corner = select(load_corners(clocked.LIBRARY.limits), ["tt_025C_1v80"])[0]
    vectors = clocked.sensitise(readout, {"fall": path})
    plan = clocked.edge_plan(corner, readout, path, vectors["fall"], root=tmp_path)
    deck = clocked.render_deck(plan, [("reference", plan.settle, True), ("short", 0.32, False)],
                               "bracket")
    level = clocked.words(readout, path, vectors["fall"])
    reduced, held = clocked.simulated(readout, path, level)
    gates = [name for name in readout.design.instances if name not in readout.registers]
    registers = sorted(set(reduced.instances) - set(gates))
    assert path.launch in registers and path.capture in registers
    assert deck.count("\nXg") == len(gates) + len(registers) < len(readout.design.instances)
    # every input register off the path is a source at its word's level on its Q net
    assert len(held) + len(registers) >= len(readout.registers) - len(readout.design.outputs)
    for net, held_level in held:
        node = gatelevel.spice_nodes(readout.design, "")[net]
        assert re.search(rf"\nV{node} {node} 0 pwl\( 0n {held_level * 1.8:g} \S+n "
                         rf"{held_level * 1.8:g} \)\n", deck)
    assert deck.count(" 0.005p\n") == sum(
        instance.pins.get(clocked.STATE_PIN) in readout.design.outputs.values()
        for instance in reduced.instances.values())
    assert ".option gmin=1e-15" in deck and ".temp 25" in deck
    assert f".include {folder.resolve()}/sky130_fd_sc_hd__dfxtp_1.spice" in deck
    assert deck.count("ALSTAVE begin tt_025C_1v80.fall.") == 2
    assert deck.count("meas tran before") == len(path.points[1::2])
    assert plan.context["words"] == ("0000010000000000", "0000110000000000")


# CHECK

def test_library_without_the_flip_flop_fails_and_left_out_corner_is_listed(tmp_path, monkeypatch,
                                                                           capsys):
    # needs the left-out row of signoff/pending as it stands
    monkeypatch.setattr(clocked, "RUNS", tmp_path / "runs")
    folder = without(tmp_path, FLOP).parent
    code = clocked.main(lib_dir=folder, corners=["tt_025C_1v80", "ff_n40C_1v95"], jobs=1)
    captured = capsys.readouterr()
    assert code != 0
    assert "tt_025C_1v80: sky130_fd_sc_hd__dfxtp_1 not in" in captured.err
    assert "clocked: no path compared" in captured.err
    assert re.search(r"^ff_n40C_1v95 +not timed, no Liberty: left out: the kit median is",
                     captured.out, re.M)


def test_missing_liberty_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(clocked, "RUNS", tmp_path / "runs")
    assert clocked.main(lib_dir=tmp_path, corners=["tt_025C_1v80"], jobs=1) != 0
    assert "Liberty missing" in capsys.readouterr().err


def test_unknown_corner_fails(capsys):
    assert clocked.main(corners=["nokit_025C_1v80"], jobs=1) != 0
    assert "corner not in the limits file" in capsys.readouterr().err


@pytest.mark.parametrize("threshold, message", [
    (0.85, "tt_025C_1v80 fall: ngspice captures at the short end 0.5760 ns, so it is faster"),
    (1.2, "tt_025C_1v80 fall: ngspice misses at the long end 0.7117 ns, so it is slower"),
])
def test_end_of_the_bracket_fails_the_check(tmp_path, monkeypatch, capsys, threshold, message):
    # Yosys and OpenSTA on the synthetic library, and the ngspice sessions stood in for
    monkeypatch.setattr(clocked, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(clocked, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(clocked, "ensure_netlists", lambda designs, run_dir: None)
    monkeypatch.setattr(clocked, "edge_plan",
                        lambda corner, readout, path, vector: plan(path.whole_ns))
    monkeypatch.setattr(clocked, "run_trials", sessions(threshold, []))
    folder = tmp_path / "lib"
    folder.mkdir()
    shutil.copy(SYNTHETIC, folder)
    code = clocked.main(lib_dir=folder, corners=["tt_025C_1v80"], jobs=1)
    captured = capsys.readouterr()
    assert code != 0
    assert message in captured.err
    assert "not compared" not in captured.err
    assert re.search(r"^tt_025C_1v80 +fall .* [<>]=?0\.\d{4} .*FAIL$", captured.out, re.M)
