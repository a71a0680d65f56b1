from pathlib import Path

import pytest

from alstave import AlstaveError, logic
from alstave.characterise.engine import Characteriser, Measurement
from alstave.corners import load_corners, select
from alstave.library import Arc, Cell

ROOT = Path(__file__).parent.parent


# FUNCTIONS

@pytest.mark.parametrize("function, levels, value", [
    ("(A&!B) | (!A&B)", {"A": 1, "B": 0}, 1),
    ("(A&!B) | (!A&B)", {"A": 1, "B": 1}, 0),
    ("A^B", {"A": 0, "B": 1}, 1),
    ("(!A) | (!B)", {"A": 1, "B": 1}, 0),
    ("(!A&!B)", {"A": 0, "B": 0}, 1),
    ("A B + C'", {"A": 1, "B": 0, "C": 1}, 0),
    ("A B + C'", {"A": 1, "B": 1, "C": 1}, 1),
    ("A*B'", {"A": 1, "B": 0}, 1),
    ("!(A|B)", {"A": 0, "B": 1}, 0),
    ("1", {}, 1),
])
def test_liberty_functions(function, levels, value):
    assert logic.evaluate(function, levels) == value


@pytest.mark.parametrize("function", ["", "(A&B", "A&", "A ? B", "A)|B", "&A"])
def test_garbled_function_fails(function):
    with pytest.raises(AlstaveError):
        logic.evaluate(function, {"A": 1, "B": 1})


def test_pin_without_a_level_fails():
    with pytest.raises(AlstaveError, match="no level for B"):
        logic.evaluate("A&B", {"A": 1})


# SIDE STATES

@pytest.mark.parametrize("function, related, sense, when, states", [
    ("(!A) | (!B)", "A", "negative_unate", "", [(("B", 1),)]),
    ("(!A&!B)", "B", "negative_unate", "", [(("A", 0),)]),
    ("(A&!B) | (!A&B)", "A", "positive_unate", "!B", [(("B", 0),)]),
    ("(A&!B) | (!A&B)", "A", "negative_unate", "B", [(("B", 1),)]),
    ("(A&!B) | (!A&B)", "A", "positive_unate", "", [(("B", 0),)]),
    ("(A&!B) | (!A&B)", "A", "positive_unate", "B", []),
    ("(A&B) | (A&!B)", "A", "positive_unate", "", [(("B", 0),), (("B", 1),)]),
])
def test_sensitising_states(function, related, sense, when, states):
    assert logic.sensitising_states(function, ("A", "B"), related, sense, when) == states


@pytest.mark.parametrize("delays, chosen", [
    ({"low": 0.2, "high": 0.1}, "low"),
    ({"high": 0.1, "low": 0.2}, "low"),
    ({"low": 0.1, "high": 0.2}, "high"),
])
def test_slowest_state_in_either_order(delays, chosen):
    assert logic.slowest(delays) == chosen


def test_no_state_to_choose_from_fails():
    with pytest.raises(AlstaveError):
        logic.slowest({})


class Fixed(Characteriser):
    """Delays by side state, without ngspice."""

    def __init__(self, delays):
        corners = select(load_corners(ROOT / "signoff" / "jm_cells.limits.toml"),
                         ["tt_025C_1v80"])
        super().__init__("alstave_jm__dlinv_1", corners, Path("unused"), ROOT)
        # a two-input cell whose output follows A whatever B is
        self.cell = Cell("made_up_follower", ("A", "B"), {"X": "(A&B) | (A&!B)"},
                         (Arc("A", "X", "positive_unate"),), "", 3)
        self.delays = delays

    def simulate(self, purpose, requests):
        return {request: Measurement(delay=self.delays[request.state]) for request in requests}


@pytest.mark.parametrize("low, high", [(0.2, 0.1), (0.1, 0.2)])
def test_characteriser_takes_the_slower_side_state(low, high):
    delays = {(("B", 0),): low, (("B", 1),): high}
    characteriser = Fixed(delays)
    corner = "tt_025C_1v80"
    characteriser.choose_side_states({corner: [0.01, 0.1, 1.5]}, {corner: [0.001, 0.01, 0.1]})
    arc = characteriser.cell.arcs[0]
    slower = max(delays, key=delays.get)
    for edge in ("rise", "fall"):
        assert characteriser.delay_request(corner, arc, edge, 0.1, 0.01).state == slower


def test_side_state_must_be_chosen_before_use():
    characteriser = Fixed({})
    with pytest.raises(AlstaveError, match="not chosen yet"):
        characteriser.delay_request("tt_025C_1v80", characteriser.cell.arcs[0], "rise", 0.1, 0.01)
