import pytest

from alstave import AlstaveError
from alstave.characterise import settings
from alstave.characterise.engine import ArcTables
from alstave.library import setting_when

SLEWS = [0.01, 0.1]
LOADS = [0.001, 0.01]


def tables(setting, step=0.005, when=None):
    def grid(base):
        return [[base + setting * step + 0.01 * row + 0.02 * column for column in range(2)]
                for row in range(2)]
    flat = [[0.05, 0.05], [0.05, 0.05]]
    return ArcTables("A", "Y", "negative_unate", when or setting_when(setting), SLEWS, LOADS,
                     grid(0.04), grid(0.03), flat, flat, flat, flat)


def test_delays_that_grow_with_the_setting_pass():
    assert settings.falling_steps([tables(setting) for setting in range(8)]) == []


def test_arcs_in_any_order_are_sorted_by_setting():
    arcs = [tables(setting) for setting in (5, 0, 7, 2, 1, 6, 3, 4)]
    assert [arc.when for arc in settings.by_setting(arcs)] == [setting_when(s) for s in range(8)]


@pytest.mark.parametrize("name", ["cell_rise", "cell_fall"])
def test_a_delay_that_falls_at_one_step_is_refused(name):
    arcs = [tables(setting) for setting in range(8)]
    getattr(arcs[5], name)[1][0] = getattr(arcs[4], name)[1][0] - 1e-4
    misses = settings.falling_steps(arcs)
    assert len(misses) == 1
    assert misses[0].startswith(f"{name} falls from setting 4 to 5 at slew 0.1 ns load 0.001 pF")


def test_an_equal_step_is_refused():
    arcs = [tables(setting) for setting in range(8)]
    arcs[3].cell_rise[0][0] = arcs[2].cell_rise[0][0]
    assert len(settings.falling_steps(arcs)) == 1


@pytest.mark.parametrize("arcs, message", [
    ([tables(setting) for setting in range(7)], "no arc for setting 7"),
    ([tables(0, when="S3&!S1&!S0")] + [tables(setting) for setting in range(1, 8)], "names no setting"),
])
def test_missing_or_unknown_setting_fails(arcs, message):
    with pytest.raises(AlstaveError, match=message):
        settings.falling_steps(arcs)


def test_different_grids_fail():
    arcs = [tables(setting) for setting in range(8)]
    arcs[6].index_1 = [0.01, 0.2]
    with pytest.raises(AlstaveError, match="different grids"):
        settings.falling_steps(arcs)
