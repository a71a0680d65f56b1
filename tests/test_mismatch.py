from pathlib import Path

import pytest

from alstave import AlstaveError
from alstave.monitor import mismatch

CASES = Path(__file__).parent / "cases" / "mismatch"
NAMES = ["stage_9_ps", "spacing_16_lsb"]


def test_three_samples_against_their_worked_statistics():
    # stage 30, 32 and 34 ps: mean 32, sample sigma 2; spacing -0.2, 0.1 and 0.4: sigma 0.3
    stage, spacing = mismatch.spreads(CASES / "three", NAMES)
    assert (stage.samples, stage.mean, stage.sigma) == (3, pytest.approx(32), pytest.approx(2))
    assert stage.relative == pytest.approx(2 / 32)
    assert (spacing.mean, spacing.sigma) == (pytest.approx(0.1), pytest.approx(0.3))


@pytest.mark.parametrize("case, message", [
    ("one", "1 sample, at least 2"),
    ("equal", "all 3 samples are equal"),
    ("missing", "sample_2/run.log: no spacing_16_lsb"),
    ("garbled", "stage_9_ps is not a number"),
    ("twice", "stage_9_ps printed twice"),
    ("nowhere", "no such folder"),
])
def test_one_sample_equal_samples_or_a_broken_log_fail(case, message):
    with pytest.raises(AlstaveError, match=message):
        mismatch.spreads(CASES / case, NAMES)


def test_folder_without_samples_fails(tmp_path):
    with pytest.raises(AlstaveError, match="no sample folders"):
        mismatch.spreads(tmp_path, NAMES)


def test_samples_are_read_in_number_order(tmp_path):
    for number in (10, 9, 2):
        (tmp_path / f"tt_025C_1v80_sample_{number}").mkdir()
    assert [path.name for path in mismatch.sample_folders(tmp_path)] == [
        "tt_025C_1v80_sample_2", "tt_025C_1v80_sample_9", "tt_025C_1v80_sample_10"]
