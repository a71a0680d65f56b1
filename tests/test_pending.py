from pathlib import Path

import pytest

from alstave.pending import main

CASES = Path(__file__).parent / "cases" / "pending"


def test_clean_list_passes(capsys):
    assert main(CASES / "clean") == 0
    out = capsys.readouterr().out
    assert "jm_cells:faults:stage_length" in out
    assert "pending: 8 rows, 3 of them under alstave:" in out


@pytest.mark.parametrize("case", ["arcs", "reference", "kit_median", "paths", "scaling", "psn",
                                  "wildcard"])
def test_accuracy_row_fails(case, capsys):
    assert main(CASES / case) != 0
    assert "accuracy check" in capsys.readouterr().err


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
