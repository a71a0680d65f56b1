from pathlib import Path

import pytest

from alstave import AlstaveError, spice
from alstave.corners import load_corners, read_limits
from alstave.monitor import sizing

CASES = Path(__file__).parent / "cases" / "sizing"
RUN_DIR = Path("build/runs/sizing/test")
CROSSING = 0.9337


def tt_corner():
    return [corner for corner in load_corners() if corner.name == "tt_025C_1v80"]


def ff_corners():
    return [corner for corner in load_corners() if corner.process == "ff"]


def fake_measure(difference, calls=None):
    def measure(widths, name):
        if calls is not None:
            calls.append((name, list(widths)))
        return [difference(width) for width in widths], RUN_DIR / name
    return measure


# rise minus fall falls as the pfet widens, roughly as in the chain
def falling(width):
    return 50e-12 * (CROSSING / width - 1) + 3e-12 * (width - CROSSING)


def rising(width):
    return -falling(width)


# BISECTION
@pytest.mark.parametrize("difference", [falling, rising])
def test_bracket_in_both_orders_gives_same_crossing(difference):
    forward = sizing.bisect(fake_measure(difference), (0.42, 3.36))
    backward = sizing.bisect(fake_measure(difference), (3.36, 0.42))
    assert forward == pytest.approx(backward, abs=1e-9)
    assert forward == pytest.approx(CROSSING, abs=(3.36 - 0.42) / 2 ** sizing.STEPS)
    assert sizing.snap(forward) == 0.93


def test_ends_share_one_session_and_steps_are_counted():
    calls = []
    sizing.bisect(fake_measure(falling, calls), (0.42, 3.36), steps=4)
    assert calls[0] == ("ends", [0.42, 3.36])
    assert [name for name, _ in calls[1:]] == ["step1", "step2", "step3", "step4"]


@pytest.mark.parametrize("sign", [1, -1])
def test_same_sign_at_both_ends_fails_naming_run_folder(sign):
    calls = []
    measure = fake_measure(lambda width: sign * (1e-12 + width * 1e-12), calls)
    with pytest.raises(AlstaveError, match=r"same sign.*run folder build/runs/sizing/test/ends"):
        sizing.bisect(measure, (0.42, 3.36))
    assert len(calls) == 1


def test_crossing_just_inside_the_bracket_end_is_found():
    just_inside = 3.36 - 0.001
    result = sizing.bisect(fake_measure(lambda width: just_inside - width), (0.42, 3.36))
    assert result == pytest.approx(just_inside, abs=1e-6)


def test_crossing_just_past_the_bracket_end_fails():
    just_past = 3.36 + 0.001
    with pytest.raises(AlstaveError, match="same sign"):
        sizing.bisect(fake_measure(lambda width: just_past - width), (0.42, 3.36))


def test_wrong_result_count_fails():
    def measure(widths, name):
        return [1e-12], RUN_DIR / name
    with pytest.raises(AlstaveError, match="run folder"):
        sizing.bisect(measure, (0.42, 3.36))


def test_snap_to_grid():
    assert sizing.snap(0.934) == 0.93
    assert sizing.snap(0.936) == 0.94
    assert sizing.snap(1.975) in (1.97, 1.98)


# READING THE SESSION LOG
@pytest.fixture
def canned(monkeypatch):
    """simulate() on a stored log instead of an ngspice session."""
    monkeypatch.setattr(sizing.kit, "model_lines", lambda process: ["* models"])

    def use(name, corners=None, chains=1):
        monkeypatch.setattr(spice, "run", lambda deck, run_dir: (CASES / name).read_text())
        corners = corners or tt_corner()
        chains = [{"key": f"c{index}", "wn": 0.84, "wp": 1.52} for index in range(chains)]
        return sizing.simulate(corners[0].process, corners, chains, RUN_DIR / "canned")
    return use


def test_good_log_is_read(canned):
    trip, crossings, middles, stores = canned("good.log")["c0.tt_025C_1v80"]
    assert trip == 0.826306
    assert crossings[:2] == (2.24949e-10, 2.61397e-10)
    assert middles[0] == 2.23368e-10 and stores[-1] == 3.91274e-10


def test_widths_from_three_tap_times():
    # taps 3, 4 and 5 cross at 100, 160 and 200 ps: tap 3 to 4 is odd, 4 to 5 even
    assert sizing.widths((100e-12, 160e-12, 200e-12), 3) == pytest.approx((60e-12, 40e-12))
    # from an even tap the first width is even
    assert sizing.widths((100e-12, 160e-12, 200e-12), 4) == pytest.approx((40e-12, 60e-12))


def test_figures_of_the_log_against_its_tap_times(canned):
    figures = sizing.Figures("alstave_jm__dlinv_2", "tt_025C_1v80", 0.84, 1.52,
                             *canned("good.log")["c0.tt_025C_1v80"])
    # taps 3 to 7 at 224.949, 261.397, 297.841, 334.292 and 370.734 ps
    odd = ((261.397 - 224.949) + (334.292 - 297.841)) / 2
    even = ((297.841 - 261.397) + (370.734 - 334.292)) / 2
    assert figures.odd * 1e12 == pytest.approx(odd, abs=1e-6)
    assert figures.even * 1e12 == pytest.approx(even, abs=1e-6)
    assert figures.lsb * 1e12 == pytest.approx((odd + even) / 4, abs=1e-6)
    # 50 percent delays: rising outputs at the even taps 4 and 6
    assert figures.rise * 1e12 == pytest.approx(((263.801 - 223.368) + (336.694 - 296.256)) / 2)


@pytest.mark.parametrize("times, message", [
    ((100e-12, 160e-12), "at least 3"),
    ((100e-12, 160e-12, 150e-12), "not in order"),
    ((100e-12, 100e-12, 150e-12), "not in order"),
])
def test_too_few_or_unordered_crossings_fail(times, message):
    with pytest.raises(AlstaveError, match=message):
        sizing.widths(times, 3)


@pytest.mark.parametrize("ratio, error", [(1.0, 0.0), (1.2, 0.4 / 2.2), (1 / 1.2, 0.4 / 2.2)])
def test_code_width_error_of_known_ratios(ratio, error):
    assert sizing.width_error_lsb(ratio) == pytest.approx(error)


@pytest.mark.parametrize("name, message", [
    ("missing_record.log", "no output for c0.tt_025C_1v80"),
    ("failed_measure.log", "out of interval"),
    ("garbled_value.log", "tap6 is not a number"),
    ("unordered.log", "tap crossings not in order"),
    ("trip_outside.log", "trip point 1.93 V outside the supply"),
    ("unclosed.log", "never closed"),
])
def test_missing_or_garbled_measurement_fails(canned, name, message):
    with pytest.raises(AlstaveError, match=f"{message}.*run folder build/runs/sizing/test/canned"):
        canned(name)


# ANALYSIS TEMPERATURE
def test_records_of_one_corner_share_its_analysis(canned):
    results = canned("ff_good.log", ff_corners(), chains=2)
    assert sorted(results) == ["c0.ff_n40C_1v98", "c0.ff_n55C_1v98", "c1.ff_n40C_1v98",
                               "c1.ff_n55C_1v98"]


@pytest.mark.parametrize("name, corners, chains, message", [
    ("wrong_temperature.log", tt_corner, 1, "tran.tt_025C_1v80: analysis ran at 27 C, not 25 C"),
    ("no_temperature.log", tt_corner, 1,
     "tran.tt_025C_1v80: ngspice reported no analysis temperature"),
    # the second corner must not take the first corner's analysis
    ("ff_no_temperature.log", ff_corners, 2,
     "tran.ff_n55C_1v98: ngspice reported no analysis temperature"),
])
def test_record_at_another_or_no_temperature_fails(canned, name, corners, chains, message):
    with pytest.raises(AlstaveError, match=f"{message}.*run folder build/runs/sizing/test/canned"):
        canned(name, corners(), chains)


# DECK
def test_deck_samples_every_tap(monkeypatch):
    monkeypatch.setattr(sizing.kit, "model_lines", lambda process: ["* models"])
    sampler = sizing.sampler_netlist(RUN_DIR / "deck")
    deck = sizing.render("tt", tt_corner(), [{"key": "c0", "wn": 0.84, "wp": 1.52}], sampler)
    stages = [line for line in deck.splitlines() if line.startswith("Xc0_")]
    samplers = [line for line in deck.splitlines() if line.startswith("XSc0_")]
    assert len(stages) == len(samplers) == sizing.STAGES
    # D GATE_N VGND VNB VPB VPWR Q_N, the gate held low
    assert samplers[2].split()[1:] == ["c0_3", "0", "0", "0", "vpwr", "vpwr", "c0_q3",
                                       "alstave_jm__dynlatch_1"]
    assert stages[1].split()[1:2] == ["c0_1"]
    assert "when v(xsc0_3.store)=$trip fall=1" in deck and "when v(c0_4)=$trip rise=1" in deck
    assert f".include {sampler}" in deck


def test_front_end_trial_changes_only_the_output_pfet(tmp_path):
    copy = sizing.sampler_netlist(tmp_path, 0.84).read_text().splitlines()
    original = sizing.get_cell(sizing.SAMPLER).netlist().read_text().splitlines()
    changed = [(old, new) for old, new in zip(original, copy) if old != new]
    assert len(copy) == len(original) and len(changed) == 1
    assert changed[0][1].split()[:1] == ["XMOP"]
    assert "w=0.84 " in changed[0][1] and "ad=0.2436 as=0.2436 pd=2.26 ps=2.26" in changed[0][1]


# STAGE CHOICE
BOUNDS = {"tt_025C_1v80": 25e-12, "ss_125C_1v62": 50e-12}


def candidate(cell, tt_lsb, ss_lsb):
    def figure(corner, lsb):
        # one stage of 2 lsb, odd and even alike
        times = tuple(index * 2 * lsb for index in range(len(sizing.TAPS)))
        return sizing.Figures(cell, corner, 0.42, 0.9, 0.8, times, times, times)
    return [figure("tt_025C_1v80", tt_lsb), figure("ss_125C_1v62", ss_lsb)]


@pytest.mark.parametrize("order", [1, -1])
def test_larger_worst_margin_is_chosen_in_both_orders(order):
    # small: 20 % at tt, 40 % at ss; large: 30 % at ss, 32 % at tt
    pairs = [("small", candidate("small", 20e-12, 30e-12)),
             ("large", candidate("large", 17e-12, 35e-12))][::order]
    cell, share, corner = sizing.choose_stage(dict(pairs), BOUNDS)
    assert (cell, corner) == ("large", "ss_125C_1v62")
    assert share == pytest.approx(0.30)


def test_candidate_just_inside_15_percent_is_refused():
    # 21.26 ps against 25 ps is 14.96 % below the bound
    with pytest.raises(AlstaveError, match=r"no stage .* 15 %.*close 15.0 % at tt_025C_1v80"):
        sizing.choose_stage({"close": candidate("close", 21.26e-12, 30e-12)}, BOUNDS)
    cell, _, _ = sizing.choose_stage({"close": candidate("close", 21.24e-12, 30e-12)}, BOUNDS)
    assert cell == "close"


def test_candidate_without_every_corner_fails():
    with pytest.raises(AlstaveError, match="no figures at ss_125C_1v62"):
        sizing.choose_stage({"half": candidate("half", 15e-12, 30e-12)[:1]}, BOUNDS)


def test_lsb_bounds_of_the_locked_limits():
    corners = load_corners()
    bounds = sizing.lsb_bounds(read_limits(), corners)
    assert bounds == pytest.approx({"tt_025C_1v80": 25e-12, "ss_125C_1v62": 50e-12,
                                    "ff_n40C_1v98": 25e-12, "ff_n55C_1v98": 25e-12})


@pytest.mark.parametrize("rows, message", [
    ([{"name": "lsb", "figure": "monitor.lsb_ps", "max": 25, "corners": ["tt_025C_1v80"]}],
     "no LSB bound for ss_125C_1v62"),
    ([{"name": "lsb", "figure": "monitor.lsb_ps", "max": 25},
      {"name": "lsb_slow", "figure": "monitor.lsb_ps", "max": 50, "corners": ["ss_125C_1v62"]}],
     "two LSB bounds"),
    ([{"name": "lsb", "figure": "monitor.lsb_ps", "min": 1}], "has no max"),
])
def test_missing_or_doubled_lsb_bound_fails(rows, message):
    with pytest.raises(AlstaveError, match=message):
        sizing.lsb_bounds({"spec": rows}, load_corners())


# COMMITTED CELLS
@pytest.mark.parametrize("cell_name", list(sizing.NFET_UM))
def test_committed_netlist_uses_the_sized_nfet_and_chosen_pfet(cell_name):
    nfet, pfet, model = sizing.netlist_sizes(cell_name)
    assert nfet == sizing.NFET_UM[cell_name]
    assert model == sizing.PFET
    assert pfet == round(pfet, 2)


@pytest.mark.parametrize("cell_name", list(sizing.NFET_UM) + [sizing.SAMPLER])
def test_every_device_has_the_diffusion_of_its_width(cell_name):
    devices = [line for line in sizing.get_cell(cell_name).netlist().read_text().splitlines()
               if line.startswith("XM")]
    assert devices
    for line in devices:
        values = dict(word.split("=") for word in line.split() if "=" in word)
        area, _, perimeter, _ = sizing.diffusion(float(values["w"]))
        assert [float(values[key]) for key in ("ad", "as", "pd", "ps")] == pytest.approx(
            [area, area, perimeter, perimeter]), line


def test_committed_cells_give_equal_code_widths_at_tt():
    """One short ngspice session with the widths read from cells/."""
    chains = []
    for index, cell_name in enumerate(sizing.NFET_UM):
        nfet, pfet, _ = sizing.netlist_sizes(cell_name)
        chains.append({"key": f"c{index}", "wn": nfet, "wp": pfet})
    results = sizing.simulate("tt", tt_corner(), chains, RUN_DIR / "committed")
    for trip, crossings, _, _ in results.values():
        odd, even = sizing.widths(crossings, sizing.TAPS[0])
        assert odd / even == pytest.approx(1.0, abs=0.01)
