from pathlib import Path

import pytest

from alstave.spice import SpiceError, check_temperature, number, parse, require

CASES = Path(__file__).parent / "cases" / "spice"
RUN = Path("build/runs/example/03_grid")


def records(name):
    return parse((CASES / name).read_text(), RUN)


def test_good_log_reads_every_value():
    record = require(records("good.log"), ["r0000"], RUN)[0]
    assert number(record, "delay", RUN) == pytest.approx(12.345e-12)
    assert number(record, "supply_charge", RUN) == pytest.approx(-1.2e-14)


@pytest.mark.parametrize("log, value", [
    ("failed_measure.log", "delay"),
    ("garbled.log", "delay"),
    ("missing_line.log", "supply_charge"),
])
def test_bad_value_names_the_run_folder(log, value):
    record = require(records(log), ["r0000"], RUN)[0]
    with pytest.raises(SpiceError, match=str(RUN)):
        number(record, value, RUN)


def test_failed_measure_taints_every_value_of_its_record():
    record = records("failed_measure.log")["r0000"]
    with pytest.raises(SpiceError, match="ngspice error"):
        number(record, "slew_start", RUN)
    assert number(record, "outend", RUN, strict=False) == pytest.approx(1.79998)


@pytest.mark.parametrize("log", ["ngspice_error.log", "unclosed.log"])
def test_broken_session_stops(log):
    with pytest.raises(SpiceError, match=str(RUN)):
        parse((CASES / log).read_text(), RUN)


def test_missing_record_stops():
    with pytest.raises(SpiceError, match="no output for r0000"):
        require(records("missing_record.log"), ["r0000"], RUN)


def test_unknown_marker_line_stops():
    with pytest.raises(SpiceError, match="not understood"):
        parse("ALSTAVE maybe r0000\n", RUN)


def test_analysis_at_the_wrong_temperature_stops():
    log = ("ALSTAVE begin r0000\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
           "ALSTAVE end r0000\nALSTAVE begin r0001\nALSTAVE end r0001\n")
    found = parse(log, RUN)
    check_temperature(found["r0000"], -40, RUN)
    with pytest.raises(SpiceError, match="not -55 C"):
        check_temperature(found["r0000"], -55, RUN)
    with pytest.raises(SpiceError, match="no analysis temperature"):
        check_temperature(found["r0001"], -40, RUN)
