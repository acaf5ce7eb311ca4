# ----------------------------------------------------------------------------
# test_waveform.py - wrdata reading, crossings and log figures
# ----------------------------------------------------------------------------
import os

import pytest

from measure.waveform import (MeasureError, crossings, figure_in_log, hits_in_deck,
                              peak, read_wrdata, value_at)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


# ----------------------------------------------------------------------------
# wrdata
# ----------------------------------------------------------------------------
def test_wrdata_columns():
    wave = read_wrdata(case("wrdata_two.txt"), ["a", "b"])
    assert wave["time"] == [0.0, 1e-9, 2e-9]
    assert wave["a"] == [1.0, 2.0, 3.0]
    assert wave["b"] == [0.5, 0.7, 0.9]


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short.txt", "no_such_file.txt"])
def test_wrdata_bad_input_fails(name):
    with pytest.raises(MeasureError):
        read_wrdata(case(name), ["a", "b"])


def test_wrdata_wrong_signal_count_fails():
    with pytest.raises(MeasureError):
        read_wrdata(case("wrdata_two.txt"), ["a", "b", "c"])


# ----------------------------------------------------------------------------
# crossings and sampling
# ----------------------------------------------------------------------------
TIME = [0.0, 1.0, 2.0]
TRIANGLE = [0.0, 1.0, 0.0]


def test_rising_and_falling_edges_differ():
    assert crossings(TIME, TRIANGLE, 0.25) == pytest.approx([0.25])
    assert crossings(TIME, TRIANGLE, 0.25, rising=False) == pytest.approx([1.75])


def test_level_scales_crossing():
    assert crossings(TIME, TRIANGLE, 0.5) == pytest.approx([0.5])
    assert crossings(TIME, [2 * value for value in TRIANGLE], 0.5) == pytest.approx([0.25])


def test_no_crossing_above_peak():
    assert crossings(TIME, TRIANGLE, 1.5) == []


def test_value_at_and_peak():
    assert value_at(TIME, TRIANGLE, 1.5) == pytest.approx(0.5)
    assert peak(TIME, [0.0, 3.0, 1.0], 0.5, 2.0) == 3.0
    with pytest.raises(MeasureError):
        value_at(TIME, TRIANGLE, 3.0)
    with pytest.raises(MeasureError):
        peak(TIME, TRIANGLE, 5.0, 6.0)


# ----------------------------------------------------------------------------
# deck and log
# ----------------------------------------------------------------------------
def test_hits_sorted_by_time():
    deck = "bsig v 0 v = hit(20, 4u) + hit(80, 1.5u)\n+ + hit(3, 2.5u)"
    hits = hits_in_deck(deck)
    assert [charge for charge, _ in hits] == [80.0, 3.0, 20.0]
    assert [moment for _, moment in hits] == pytest.approx([1.5e-6, 2.5e-6, 4e-6])


def test_deck_without_hits_fails():
    with pytest.raises(MeasureError):
        hits_in_deck("v1 a 0 1")


def test_figure_in_log():
    log = "noise\nthr_mv = 1\nthr_mv = 62.5\n"
    assert figure_in_log(log, "thr_mv") == 62.5
    with pytest.raises(MeasureError):
        figure_in_log(log, "delay_ns")
    with pytest.raises(MeasureError):
        figure_in_log("thr_mv = abc\n", "thr_mv")
