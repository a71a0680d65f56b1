from pathlib import Path

import pytest

from alstave import AlstaveError
from alstave.checks import mapping
from alstave.liberty_cells import liberty_cells

REPO = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "mapping"
SYNTHETIC = Path(__file__).parent / "cases" / "paths" / "alstave_jm__tt_025C_1v80.lib"


@pytest.fixture(autouse=True)
def repo_root(monkeypatch):
    monkeypatch.chdir(REPO)


@pytest.fixture
def cells():
    return liberty_cells(SYNTHETIC, "alstave_jm__tt_025C_1v80")


# LIBERTY

def test_liberty_cells_and_functions(cells):
    assert cells == {"alstave_jm__dlinv_1": ["(!A)"], "alstave_jm__dlinv_2": ["(!A)"],
                     "alstave_jm__dynlatch_1": ["IQ_N"], "alstave_jm__pdinv_1": ["(!A)"]}


@pytest.mark.parametrize("functions, inverter", [
    (["(!A)"], True), (["!A"], True), (["(!(A))"], True), (["A'"], True), (["A"], False),
    (["(!A&B)"], False), (["(!A)&(B)"], False), (["!!A"], False), (["!A", "!A"], False),
    ([], False)])
def test_inverter_functions(functions, inverter):
    assert mapping.is_inverter(functions) is inverter


def test_liberty_of_another_corner_fails():
    with pytest.raises(AlstaveError, match="expected alstave_jm__ss_125C_1v62"):
        liberty_cells(SYNTHETIC, "alstave_jm__ss_125C_1v62")


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(AlstaveError, match="Liberty missing"):
        liberty_cells(tmp_path / "none.lib")
    cut = tmp_path / "cut.lib"
    cut.write_text(SYNTHETIC.read_text()[:3000])
    with pytest.raises(AlstaveError, match="unbalanced braces"):
        liberty_cells(cut)


# MAPPED NETLIST

def test_mixed_library_inverters_pass(cells):
    assert mapping.check_mapped(CASES / "mixed_inverters.json", cells) == {
        "alstave_jm__dlinv_1": 8, "alstave_jm__dlinv_2": 8}


@pytest.mark.parametrize("case, message", [
    ("kit_cell.json", "outside the library: sky130_fd_sc_hd__inv_1"),
    ("generic_gate.json", r"outside the library: \$_NOT_"),
    ("short_chain.json", "15 inverters, expected 16"),
    ("long_chain.json", "17 inverters, expected 16"),
    ("truncated.json", "not a Yosys netlist"),
    ("no_such_file.json", "not a Yosys netlist"),
])
def test_bad_mapped_netlist_fails(cells, case, message):
    with pytest.raises(AlstaveError, match=message):
        mapping.check_mapped(CASES / case, cells)


def test_library_cell_that_is_not_an_inverter_fails():
    cells = liberty_cells(CASES / "buffer_only.lib")
    with pytest.raises(AlstaveError, match="not inverters: alstave_jm__dlbuf_1"):
        mapping.check_mapped(CASES / "library_buffer.json", cells)


# YOSYS

def test_yosys_maps_the_chain(tmp_path, cells):
    assert mapping.map_chain(SYNTHETIC, cells, tmp_path / "yosys") == {"alstave_jm__dlinv_1": 16}


def test_yosys_without_an_inverter_leaves_generic_gates(tmp_path):
    liberty = CASES / "buffer_only.lib"
    with pytest.raises(AlstaveError, match=r"outside the library: \$_NOT_"):
        mapping.map_chain(liberty, liberty_cells(liberty), tmp_path / "yosys")
