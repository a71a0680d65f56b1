import pytest


@pytest.mark.xfail(reason="a listed miss in a file that does not parse"
def test_sum():
    assert 1 + 1 == 3
