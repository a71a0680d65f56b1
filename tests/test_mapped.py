import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from alstave import AlstaveError, logic
from alstave.checks import gatelevel, mapped
from alstave.kitlib import block_end
from alstave.liberty_cells import liberty_cells
from alstave.library import KIT_CELLS
from alstave.pending import read_pending

sys.path.insert(0, str(Path(__file__).parent / "cases" / "mapped"))
import synthetic_lib  # noqa: E402

REPO = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "mapped"
SYNTHETIC = CASES / "kit_reference__tt_025C_1v80.lib"
SMALL_PATH = (CASES / "small_path.txt").read_text()


@pytest.fixture(autouse=True)
def repo_root(monkeypatch):
    monkeypatch.chdir(REPO)


@pytest.fixture
def cells():
    return liberty_cells(SYNTHETIC, "kit_reference__tt_025C_1v80")


@pytest.fixture
def small(cells):
    return gatelevel.read_design(CASES / "small.json", cells, mapped.TOP)


def row(error_pct, corner="tt_025C_1v80"):
    return mapped.Row(corner, "rise", 1 + error_pct / 100, 1.0, 15, "x")


# LIMIT AND WORST CASE

@pytest.mark.parametrize("error_pct, passed", [(10.01, False), (9.99, True), (-10.01, False),
                                               (-9.99, True)])
def test_limit_at_ten_percent(error_pct, passed):
    assert row(error_pct).passed is passed
    assert bool(mapped.judge([row(error_pct)])) is not passed


@pytest.mark.parametrize("errors, expected", [((-12, 11), -12), ((12, -11), 12),
                                              ((3, -9.5), -9.5)])
def test_worst_is_the_same_in_both_orders(errors, expected):
    rows = [row(error, f"c{index}") for index, error in enumerate(errors)]
    for order in (rows, rows[::-1]):
        assert mapped.worst(order).error_pct == pytest.approx(expected)


# MAPPED NETLIST

def test_small_design_is_read_in_order(small):
    assert list(small.inputs) == ["a", "b", "c"]
    assert list(small.instances).index("g3") < list(small.instances).index("g4")


@pytest.mark.parametrize("case, message", [
    ("foreign_cell.json", "outside the library: sky130_fd_sc_hd__and2_1"),
    ("empty.json", "no cells"),
    ("no_such_file.json", "not a Yosys netlist"),
])
def test_bad_mapped_netlist_fails(cells, case, message):
    with pytest.raises(AlstaveError, match=message):
        gatelevel.read_design(CASES / case, cells, mapped.TOP)


def test_kit_cell_missing_from_the_liberty_fails(cells):
    del cells["sky130_fd_sc_hd__xor2_1"]
    with pytest.raises(AlstaveError, match="outside the library: sky130_fd_sc_hd__xor2_1"):
        gatelevel.read_design(CASES / "small.json", cells, mapped.TOP)


# SENSITISATION
# Side vector bit 0 is b and bit 1 is c.

def test_nand_side_input_at_zero_is_refused(small):
    path = mapped.parse_sta(SMALL_PATH)["rise"]
    with pytest.raises(AlstaveError, match="side input B of g1 .* controlling value"):
        gatelevel.check_vector(small, path, 0b10)


def test_xor_side_input_against_the_timed_arc_is_refused(small):
    path = mapped.parse_sta(SMALL_PATH)["rise"]
    with pytest.raises(AlstaveError, match="g2 .* against the negative_unate arc"):
        gatelevel.check_vector(small, path, 0b01)


def test_correct_vector_is_accepted_and_found(small):
    for path in mapped.parse_sta(SMALL_PATH).values():
        gatelevel.check_vector(small, path, 0b11)
        assert gatelevel.search(small, path) == 0b11
        assert mapped.vector_text(small, path, 0b11) == "11x"


def test_path_that_no_vector_sensitises_is_refused(small):
    path = mapped.parse_sta((CASES / "false_path.txt").read_text())["rise"]
    with pytest.raises(AlstaveError, match="no side vector sensitises the rise path from a to z"):
        gatelevel.search(small, path)
    with pytest.raises(AlstaveError, match="side input B of g4 .* not static"):
        gatelevel.check_vector(small, path, 0)


def test_path_off_the_netlist_is_refused(small):
    text = SMALL_PATH.replace("g1/Y", "g3/Y").replace("sky130_fd_sc_hd__nand2_1",
                                                      "sky130_fd_sc_hd__inv_1")
    text = text.replace("g1/A", "g3/A")
    with pytest.raises(AlstaveError, match="path enters g2/A from another net"):
        gatelevel.search(small, mapped.parse_sta(text)["rise"])


# OPENSTA

def test_sta_report_is_read():
    paths = mapped.parse_sta(SMALL_PATH)
    assert paths["rise"].delay_ns == pytest.approx(0.11)
    assert paths["fall"].delay_ns == pytest.approx(0.10)
    assert [stage.sense for stage in paths["rise"].stages] == ["negative_unate"] * 2


LINES = SMALL_PATH.splitlines()


@pytest.mark.parametrize("text, message", [
    ("\n".join(LINES[:7]), "1 paths reported"),
    ("", "0 paths reported"),
    ("\n".join(LINES[:3] + LINES[4:]), "has 5 of its 6 points"),
    (SMALL_PATH + "Warning: something\n", "not understood"),
    (SMALL_PATH.replace("arrival=0.110000", "arrival=0.1l"), "not a number"),
    (SMALL_PATH.replace("arrival=0.100000", "arrival=nan"), "arrival is nan"),
    (SMALL_PATH.replace("start=fall", "start=rise"), "rise path starts with a fall"),
    ("\n".join(LINES[:7] * 2), "both paths start with a rise"),
    ("\n".join(LINES[:8] + [LINES[8].replace("pin=a", "pin=b")] + LINES[9:]), "leaves the pins"),
])
def test_missing_or_garbled_sta_report_fails(text, message):
    with pytest.raises(AlstaveError, match=message):
        mapped.parse_sta(text)


def test_sta_times_the_small_netlist(tmp_path, small):
    paths = mapped.run_sta(SYNTHETIC, CASES / "small.v", tmp_path / "sta")
    # nand2_1 fall 0.04 ns and xor2_1 negative arc rise 0.08 ns, or rise 0.03 ns and 0.07 ns
    assert paths["rise"].delay_ns == pytest.approx(0.12, abs=1e-6)
    assert paths["fall"].delay_ns == pytest.approx(0.10, abs=1e-6)
    assert paths["rise"].end == "y" and paths["rise"].start in ("a", "b")
    assert gatelevel.search(small, paths["rise"]) == 0b11
    gatelevel.search(small, paths["fall"])


def test_sta_without_the_mapped_cells_fails(tmp_path):
    liberty = REPO / "tests" / "cases" / "paths" / "alstave_jm__tt_025C_1v80.lib"
    with pytest.raises(AlstaveError, match="OpenSTA exited"):
        mapped.run_sta(liberty, CASES / "small.v", tmp_path / "sta")


# CHECK

def test_missing_liberty_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(mapped, "RUNS", tmp_path / "runs")
    assert mapped.main(lib_dir=tmp_path, corners=["tt_025C_1v80"], jobs=1) != 0
    assert "Liberty missing" in capsys.readouterr().err


def test_corner_whose_worst_path_is_false_fails(tmp_path, monkeypatch, capsys):
    # a ones counter's worst path runs through reconverging carry logic
    monkeypatch.setattr(mapped, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(mapped, "RTL", CASES / "ones_counter.v")
    assert mapped.main(lib_dir=CASES, corners=["tt_025C_1v80"], jobs=1) != 0
    err = capsys.readouterr().err
    assert "tt_025C_1v80: no side vector sensitises the fall path from t[1]" in err
    assert "tt_025C_1v80: no comparison made" in err
    assert not (tmp_path / "runs" / "ngspice_tt").exists()


def test_unknown_corner_fails(capsys):
    assert mapped.main(corners=["nokit_025C_1v80"], jobs=1) != 0
    assert "corner not in the limits file" in capsys.readouterr().err


def test_missing_netlists_fail(tmp_path, small):
    with pytest.raises(AlstaveError, match="OpenSTA input missing"):
        mapped.run_sta(SYNTHETIC, tmp_path / "mapped.v", tmp_path / "sta")
    with pytest.raises(AlstaveError, match="netlist missing"):
        gatelevel.spice_instances(small, "c0_", gatelevel.spice_nodes(small, "c0_"), root=tmp_path)


# YOSYS AND OPENSTA ON THE SYNTHETIC LIBRARY

def test_synthetic_library_is_its_generator_output():
    assert SYNTHETIC.read_text() == synthetic_lib.text()


def scalar_levels(design, levels):
    """Net levels by logic.evaluate, one vector at a time."""
    nets = {design.inputs[name]: level for name, level in levels.items()} | {"0": 0, "1": 1}
    for instance in design.instances.values():
        cell = KIT_CELLS[instance.cell]
        pins = {pin: nets[instance.pins[pin]] for pin in cell.inputs}
        for pin, function in cell.outputs.items():
            nets[instance.pins[pin]] = logic.evaluate(function, pins)
    return nets


def test_mapped_design_and_its_paths(tmp_path, cells):
    design = mapped.map_design(SYNTHETIC, cells, tmp_path / "yosys")
    assert len(design.inputs) == 16 and len(design.outputs) == 5
    assert set(gatelevel.cell_counts(design)) <= set(KIT_CELLS) - {
        "sky130_fd_sc_hd__clkinv_1", "sky130_fd_sc_hd__clkbuf_1"}

    # the bit-parallel levels agree with logic.evaluate, and the netlist gives the position of
    # the top one of a thermometer code, or the OR of the positions of every top in other words
    words = list(range(0, 2 ** 16, 653)) + [0xFFFF] + [2 ** taps - 1 for taps in range(17)]
    ones = gatelevel._pack(np.ones(len(words), dtype=bool))
    packed = {}
    for bit in range(16):
        level = gatelevel._pack([word >> bit & 1 for word in words])
        packed[design.inputs[f"t[{bit}]"]] = (~level & ones, level)
    rails = gatelevel.simulate(design, packed, ones)
    for index, word in enumerate(words):
        nets = scalar_levels(design, {f"t[{bit}]": word >> bit & 1 for bit in range(16)})
        for net, level in nets.items():
            low, high = (gatelevel._unpack(rail, len(words))[index] for rail in rails[net])
            assert (low, high) == (not level, bool(level))
        tops = [tap for tap in range(1, 17) if word >> (tap - 1) & 1 and not word >> tap & 1]
        expected = 0
        for tap in tops:
            expected |= tap
        assert sum(nets[design.outputs[f"count[{bit}]"]] << bit for bit in range(5)) == expected

    paths = mapped.run_sta(SYNTHETIC, tmp_path / "yosys" / "mapped.v", tmp_path / "sta")
    assert set(paths) == {"rise", "fall"}
    for path in paths.values():
        assert len(gatelevel.path_stages(design, path)) == len(path.stages) > 1


# LEFT-OUT CORNERS
# Corner status on a folder that holds the Liberty files named, with pending rows written here.

FF = "ff_n40C_1v95"
KIT_CORNERS = ["tt_025C_1v80", "ss_100C_1v60", FF]
FF_ROW = f"kit_reference:liberty:{FF}/present   left out: the kit median is 19.7 percent against 10"


def status(tmp_path, present, *rows):
    for name in present:
        (tmp_path / f"kit_reference__{name}.lib").write_text("library\n")
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{row}\n" for row in rows))
    parsed, problems = read_pending(pending)
    assert not problems
    return gatelevel.corner_status(KIT_CORNERS, tmp_path, parsed)


def test_left_out_corner_with_its_row_is_not_timed(tmp_path):
    written, not_timed, failures = status(tmp_path, KIT_CORNERS[:2], FF_ROW)
    assert written == KIT_CORNERS[:2]
    assert not_timed == {FF: "left out: the kit median is 19.7 percent against 10"}
    assert failures == []


@pytest.mark.parametrize("rows, message", [
    ((), f"has no row kit_reference:liberty:{FF}/present"),
    (("kit_reference:liberty:*/present   left out: the kit median is 19.7 percent",),
     "kit_reference:liberty:\\*/present can't stand in"),
    (("kit_reference:liberty   left out: the kit median is 19.7 percent",),
     "kit_reference:liberty can't stand in"),
    (("kit_reference:liberty:ff_n40C_1v9?/present   left out: median 19.7 percent",),
     "can't stand in"),
    (("kit_reference:liberty:ss_100C_1v60/present   left out: the kit median is 12.1 percent",),
     f"has no row kit_reference:liberty:{FF}/present"),
])
def test_left_out_corner_without_its_exact_row_fails(tmp_path, rows, message):
    _, not_timed, failures = status(tmp_path, KIT_CORNERS[:2], *rows)
    assert not_timed == {}
    assert any(re.search(message, failure) for failure in failures), failures


def test_row_of_another_corner_stands_beside_its_liberty(tmp_path):
    row = "kit_reference:liberty:ss_100C_1v60/present   left out: the kit median is 12.1 percent"
    _, _, failures = status(tmp_path, KIT_CORNERS[:2], row, FF_ROW)
    assert failures == [f"ss_100C_1v60: kit_reference:liberty:ss_100C_1v60/present in "
                        f"signoff/pending stands beside the written Liberty "
                        f"{tmp_path / 'kit_reference__ss_100C_1v60.lib'}"]


def test_row_beside_a_written_liberty_fails(tmp_path):
    written, not_timed, failures = status(tmp_path, KIT_CORNERS, FF_ROW)
    assert written == KIT_CORNERS and not_timed == {}
    assert len(failures) == 1 and "stands beside the written Liberty" in failures[0]


def test_wildcard_beside_the_exact_row_fails(tmp_path):
    wildcard = "kit_reference:liberty:ff_*/present   left out: the kit median is 19.7 percent"
    _, not_timed, failures = status(tmp_path, KIT_CORNERS[:2], FF_ROW, wildcard)
    assert FF in not_timed
    assert failures == [f"{FF}: kit_reference:liberty:ff_*/present in signoff/pending also "
                        f"covers the left-out corner"]


def test_rows_of_other_cells_and_checks_do_not_count(tmp_path):
    others = ("kit_reference:liberty:sky130_fd_sc_hd__dlxtn_1/*/present   not characterised yet",
              "kit_reference:logic:ff_n40C_1v95   a row of another check here")
    _, not_timed, failures = status(tmp_path, KIT_CORNERS[:2], FF_ROW, *others)
    assert FF in not_timed and failures == []


def test_every_corner_left_out_times_nothing_and_fails(tmp_path):
    rows = [f"kit_reference:liberty:{name}/present   left out: the kit median is 19.7 percent"
            for name in KIT_CORNERS]
    written, not_timed, failures = status(tmp_path, (), *rows)
    assert written == [] and set(not_timed) == set(KIT_CORNERS)
    assert failures == ["no corner has a Liberty, so no path is timed"]


@pytest.mark.parametrize("reason, passed", [
    ("left out: the kit median is 19.7 percent against 10", True),
    ("left out: the kit median is 19.7 % against 10", True),
    ("left out: the kit median is 19.7 against 10", False),
    ("left out: the kit median misses the bound", False),
    ("left out: 19.7 percent of entries lie past the bound", False),
])
def test_row_must_give_a_measured_median_with_its_unit(tmp_path, reason, passed):
    _, not_timed, failures = status(tmp_path, KIT_CORNERS[:2],
                                    f"kit_reference:liberty:{FF}/present   {reason}")
    assert (FF in not_timed) is passed
    assert bool(failures) is not passed
    if not passed:
        assert "gives no measured median with its unit" in failures[0]


def test_garbled_pending_list_fails(tmp_path, monkeypatch, capsys):
    pending = tmp_path / "pending"
    pending.write_text(f"{FF_ROW}\nkit_reference:liberty:{FF}/present\n")
    monkeypatch.setattr(mapped, "PENDING", pending)
    monkeypatch.setattr(mapped, "RUNS", tmp_path / "runs")
    assert mapped.main(lib_dir=tmp_path, corners=[FF], jobs=1) != 0
    assert "needs a reason" in capsys.readouterr().err


def test_missing_pending_list_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(mapped, "PENDING", tmp_path / "pending")
    assert mapped.main(lib_dir=tmp_path, corners=[FF], jobs=1) != 0
    assert "pending list missing" in capsys.readouterr().err


# LEFT-OUT CELLS

def without(cells, name):
    return {cell: functions for cell, functions in cells.items() if cell != name}


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_cell_left_out_where_the_design_uses_it_fails(small, cells, order):
    libraries = {"tt": (None, "tt.lib", cells),
                 "ss": (None, "ss.lib", without(cells, "sky130_fd_sc_hd__xor2_1"))}
    libraries = {name: libraries[name] for name in order}
    designs = {name: small for name in order}
    assert mapped.left_out_cells(designs, libraries) == {
        "ss": "the design maps onto xor2_1 at tt, left out of ss.lib, so its path can't be timed"}


def test_cell_left_out_that_the_design_does_not_use_passes(small, cells):
    libraries = {"tt": (None, "tt.lib", cells),
                 "ss": (None, "ss.lib", without(cells, "sky130_fd_sc_hd__nor2_1"))}
    assert mapped.left_out_cells({"tt": small, "ss": small}, libraries) == {}


def test_cell_left_out_everywhere_fails(small, cells):
    lacking = without(cells, "sky130_fd_sc_hd__nor2_1")
    libraries = {"tt": (None, "tt.lib", lacking), "ss": (None, "ss.lib", lacking)}
    failures = mapped.left_out_cells({"tt": small, "ss": small}, libraries)
    assert set(failures) == {"tt", "ss"}
    assert "the cells that the design needs are unknown" in failures["ss"]


# THE CHECK ON THE COMMITTED KIT REFERENCE

def kit_copy(tmp_path, corners):
    folder = tmp_path / "lib"
    folder.mkdir()
    for name in corners:
        shutil.copy(REPO / "lib" / f"kit_reference__{name}.lib", folder)
    return folder


def test_committed_library_times_every_written_corner(tmp_path, monkeypatch, capsys):
    # needs the left-out row of signoff/pending as it stands
    monkeypatch.setattr(mapped, "RUNS", tmp_path / "runs")
    folder = kit_copy(tmp_path, KIT_CORNERS[:2])
    assert mapped.main(lib_dir=folder, jobs=2) == 0
    out = capsys.readouterr().out
    assert re.search(rf"^{FF} +not timed, no Liberty: left out: the kit median is", out, re.M)
    for name in KIT_CORNERS[:2]:
        for edge in ("rise", "fall"):
            assert re.search(rf"^{name} +{edge} ", out, re.M)


def test_xor_left_out_of_a_written_liberty_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(mapped, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(mapped, "RTL", CASES / "parity.v")
    folder = kit_copy(tmp_path, KIT_CORNERS[:2])
    slow = folder / "kit_reference__ss_100C_1v60.lib"
    text = slow.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__xor2_1")')
    slow.write_text(text[:start] + text[block_end(text, text.index("{", start) + 1, slow):])
    assert "sky130_fd_sc_hd__xor2_1" not in liberty_cells(slow)
    assert mapped.main(lib_dir=folder, corners=KIT_CORNERS[:2], jobs=2) != 0
    err = capsys.readouterr().err
    assert (f"ss_100C_1v60: the design maps onto xor2_1 at tt_025C_1v80, left out of {slow}, "
            f"so its path can't be timed") in err
    assert "mapped: tt_025C_1v80" not in err and "no comparison made" not in err
