# ----------------------------------------------------------------------------
# test_logic.py - counts of the logic benches and the reset test
# ----------------------------------------------------------------------------
import os

import pytest

from measure.logic import read_count, run_bench
from measure.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
CLOSING = "logic bench complete"


# ----------------------------------------------------------------------------
# printed counts
# ----------------------------------------------------------------------------
def test_count_is_read():
    log = f"FAIL 12.5 ns: reset: acq 10, expected 11\nfailures = 3\n{CLOSING}\n"
    assert read_count(log, "failures", CLOSING) == 3


def test_zero_is_read():
    assert read_count(f"failures = 0\n{CLOSING}\n", "failures", CLOSING) == 0


def test_missing_count_fails():
    with pytest.raises(MeasureError):
        read_count(f"{CLOSING}\n", "failures", CLOSING)


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5",
                                  "failures: 0"])
def test_garbled_count_fails(line):
    with pytest.raises(MeasureError):
        read_count(f"{line}\n{CLOSING}\n", "failures", CLOSING)


def test_two_counts_fail():
    with pytest.raises(MeasureError):
        read_count(f"failures = 0\nfailures = 1\n{CLOSING}\n", "failures", CLOSING)


def test_bench_cut_short_fails():
    with pytest.raises(MeasureError):
        read_count("failures = 0\nlogic bench timed out\n", "failures", CLOSING)


def test_count_after_closing_fails():
    with pytest.raises(MeasureError):
        read_count(f"{CLOSING}\nfailures = 0\n", "failures", CLOSING)


# ----------------------------------------------------------------------------
# reset test in Icarus
# ----------------------------------------------------------------------------
def reset_count(tmp_path, design):
    log = run_bench("disc_ctrl_reset_tb", ["tb/disc_ctrl_reset_tb.sv", design], str(tmp_path))
    return read_count(log, "unknown_outputs", "reset test complete")


def test_reset_test_passes_disc_ctrl(tmp_path):
    assert reset_count(tmp_path, "rtl/disc_ctrl.sv") == 0


def test_reset_test_counts_unreset_bits(tmp_path):
    assert reset_count(tmp_path, os.path.join(CASES, "logic_no_reset.sv")) == 2


def test_missing_source_fails(tmp_path):
    with pytest.raises(MeasureError):
        reset_count(tmp_path, os.path.join(CASES, "logic_absent.sv"))
