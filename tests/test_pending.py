from pathlib import Path

import pytest

from alstave.pending import main

CASES = Path(__file__).parent / "cases" / "pending"


def test_clean_list_passes(capsys):
    assert main(CASES / "clean") == 0
    out = capsys.readouterr().out
    assert "jm_cells:faults:stage_length" in out
    assert "pending: 14 rows, 8 of them under alstave:" in out


@pytest.mark.parametrize("case", ["arcs", "reference", "kit_median", "paths", "mapped",
                                  "scaling", "psn", "wildcard"])
def test_accuracy_row_fails(case, capsys):
    assert main(CASES / case) != 0
    assert "accuracy check" in capsys.readouterr().err


@pytest.mark.parametrize("case, key, figure", [
    ("goals", "kit_reference:goals", "*:goals:kit_median_error_*"),
    ("goals_any", "kit_reference:goals:*", "*:goals:kit_median_error_*"),
    ("goals_kit", "kit_reference:goals:kit_*", "*:goals:kit_median_error_*"),
    ("goals_name_wildcard", "kit_*:goals", "*:goals:kit_median_error_*"),
    ("views", "alstave:views", "alstave:views:delay_line*"),
    ("delay_line", "alstave:views:delay_line/ss_125C_1v62", "alstave:views:delay_line*"),
    ("delay_line_bracket", "alstave:views:[d]elay_line/*", "alstave:views:delay_line*"),
    ("sdf", "alstave:views:sdf_timed_path", "alstave:views:*path*"),
    ("views_scaling", "alstave:views:scaling_playback", "alstave:views:*playback*"),
    ("power_noise", "alstave:studies:power_noise_prediction", "alstave:studies:*prediction*"),
])
def test_row_covering_an_accuracy_figure_fails(case, key, figure, capsys):
    assert main(CASES / case) != 0
    assert f"line 1: {key} could excuse the accuracy check {figure}," in capsys.readouterr().err


def test_accuracy_row_among_clean_rows_is_named(capsys):
    assert main(CASES / "arcs") != 0
    err = capsys.readouterr().err
    assert "line 2: jm_cells:arcs:alstave_jm__dlinv_1/ss_125C_1v62" in err
    assert "line 1" not in err and "line 3" not in err


def test_garbled_row_fails(capsys):
    assert main(CASES / "garbled") != 0
    assert "line 2: key 'jm_cells'" in capsys.readouterr().err


def test_two_word_reason_fails(capsys):
    assert main(CASES / "short_reason") != 0
    assert "3 words or more" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["missing", "not_utf8", "."])
def test_missing_or_unreadable_file_fails(case, capsys):
    assert main(CASES / case) != 0
    assert "pending:" in capsys.readouterr().err


def test_show_lists_without_judging_accuracy(capsys):
    assert main(CASES / "arcs", strict=False) == 0
    assert "jm_cells:arcs:alstave_jm__dlinv_1/ss_125C_1v62" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_show_fails_on_garbled_or_missing_list(case):
    assert main(CASES / case, strict=False) != 0
