import pytest


@pytest.mark.xfail(reason="listed as a miss, but it passes")
def test_sum():
    assert 1 + 1 == 2
