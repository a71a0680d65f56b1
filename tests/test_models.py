from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from alstave.kit import full_library_line, model_lines
from alstave.spice import number, parse, require, run

ROOT = Path(__file__).parent.parent
CELL = ROOT / "cells" / "alstave_jm__dlinv_1.spice"

DECK = """\
* alstave_jm__dlinv_1 one edge, models by {how}
{models}
.include {cell}
.option gmin=1e-15
.temp {temp}
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Va a 0 pwl(0 0 50p 0 138.3p {vdd})
Xdut a vgnd vgnd vpwr vpwr y alstave_jm__dlinv_1
Cload y 0 5f
.control
tran 0.25p 0.6n 0 0.25p
meas tran delay trig v(a) val={middle} rise=1 targ v(y) val={middle} fall=1
meas tran supply_charge integ i(vvpwr) from=50p to=0.6n
echo "ALSTAVE begin edge"
echo "ALSTAVE value delay=$&delay supply_charge=$&supply_charge"
echo "ALSTAVE end edge"
.endc
.end
"""


def edge(process, temp, vdd, how, folder):
    models = model_lines(process) if how == "subset" else [full_library_line(process)]
    deck = DECK.format(how=how, models="\n".join(models), cell=CELL, temp=temp, vdd=vdd,
                       middle=vdd / 2)
    record = require(parse(run(deck, folder), folder), ["edge"], folder)[0]
    return number(record, "delay", folder), number(record, "supply_charge", folder)


@pytest.mark.parametrize("process, temp, vdd", [
    ("tt", 25, 1.8), ("ss", 125, 1.62), ("ff", -55, 1.98),
])
def test_mosfet_subset_gives_what_the_full_kit_section_gives(process, temp, vdd, tmp_path):
    # the full section loads in about 8 s, so both decks run at once
    with ThreadPoolExecutor(2) as pool:
        subset, full = pool.map(lambda how: edge(process, temp, vdd, how, tmp_path / how),
                                ("subset", "full"))
    assert subset[0] == pytest.approx(full[0], rel=1e-6)
    assert subset[1] == pytest.approx(full[1], rel=1e-6)


FLOP = "sky130_fd_sc_hd__dfxtp_1"
FLOP_DECK = """\
* {cell} one clock edge, models by {how}
{models}
.include {netlist}
.option gmin=1e-15
.temp 25
Vvpwr vpwr 0 1.8
Vvgnd vgnd 0 0
Vclk clk 0 pwl(0 0 0.1n 0 0.11n 1.8 0.4n 1.8 0.41n 0 1.0n 0 1.05n 1.8)
Vd d 0 pwl(0 0 0.6n 0 0.61n 1.8)
Xdut clk d vgnd vgnd vpwr vpwr q {cell}
Cload q 0 5f
.control
tran 0.25p 1.8n 0 0.25p
meas tran delay trig v(clk) val=0.9 td=0.9n rise=1 targ v(q) val=0.9 rise=1
meas tran supply_charge integ i(vvpwr) from=1.0n to=1.8n
echo "ALSTAVE begin edge"
echo "ALSTAVE value delay=$&delay supply_charge=$&supply_charge"
echo "ALSTAVE end edge"
.endc
.end
"""


def flop_edge(netlist, how, folder):
    models = model_lines("tt") if how == "subset" else [full_library_line("tt")]
    deck = FLOP_DECK.format(cell=FLOP, how=how, models="\n".join(models), netlist=netlist)
    record = require(parse(run(deck, folder), folder), ["edge"], folder)[0]
    return number(record, "delay", folder), number(record, "supply_charge", folder)


def test_special_mosfets_of_the_kit_flop_match_the_full_kit_section(tmp_path):
    from alstave.library import extract
    from alstave.library import EXTRACTED_DIR, get_cell

    extract([get_cell(FLOP)], ROOT / "signoff" / "kit_reference.toml", tmp_path / "extract",
            tmp_path / EXTRACTED_DIR)
    netlist = tmp_path / EXTRACTED_DIR / f"{FLOP}.spice"
    assert "special_nfet_01v8" in netlist.read_text()
    with ThreadPoolExecutor(2) as pool:
        subset, full = pool.map(lambda how: flop_edge(netlist, how, tmp_path / how),
                                ("subset", "full"))
    assert 0.1 < subset[0] * 1e9 < 1.0
    assert subset[0] == pytest.approx(full[0], rel=1e-6)
    assert subset[1] == pytest.approx(full[1], rel=1e-6)
