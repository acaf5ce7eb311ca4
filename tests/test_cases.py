# ----------------------------------------------------------------------------
# test_cases.py - mode-change case counts and straddle baseline
# ----------------------------------------------------------------------------
import math
import os

import pytest

from measure.cases import (CASES, acquired_baseline, case_errors, case_spans, figures, main,
                           normal_intervals, pulse_gain, recovery, straddle_figures)
from measure.waveform import MeasureError, hits_in_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE_FILES = os.path.join(ROOT, "tests", "cases")
STEP_S = 5e-9
SUPPLY = 1.2


def grid(stop):
    return [index * STEP_S for index in range(int(round(stop / STEP_S)) + 1)]


def acq_lines(time, phases):
    """a1 and a0 from (start, code) pairs, with the supply off before 0.5 us."""
    acq1, acq0 = [], []
    for moment in time:
        code = 0
        for start, value in phases:
            if moment >= start:
                code = value
        powered = moment >= 0.5e-6
        acq1.append(SUPPLY if powered and code & 2 else 0.0)
        acq0.append(SUPPLY if powered and code & 1 else 0.0)
    return acq1, acq0


# ----------------------------------------------------------------------------
# acquisition intervals
# ----------------------------------------------------------------------------
def test_normal_intervals_follow_acquisitions():
    time = grid(30e-6)
    acq1, acq0 = acq_lines(time, [(0, 3), (4e-6, 2), (5e-6, 1), (6e-6, 0),
                                  (20e-6, 3), (23e-6, 0)])
    found = normal_intervals(time, acq1, acq0, SUPPLY / 2)
    assert len(found) == 2
    assert found[0] == pytest.approx((6e-6, 20e-6), abs=STEP_S)
    assert found[1] == pytest.approx((23e-6, 30e-6), abs=STEP_S)


def test_short_gap_at_a_hand_over_is_no_interval():
    time = grid(10e-6)
    acq1, acq0 = acq_lines(time, [(0, 3), (4e-6, 2), (5e-6, 0), (5.05e-6, 1), (6e-6, 0)])
    found = normal_intervals(time, acq1, acq0, SUPPLY / 2)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(6e-6, abs=STEP_S)


def test_unpowered_start_is_no_interval():
    time = grid(3e-6)
    acq1, acq0 = acq_lines(time, [(0, 3)])
    assert normal_intervals(time, acq1, acq0, SUPPLY / 2) == []


# ----------------------------------------------------------------------------
# counts
# ----------------------------------------------------------------------------
HITS = [(20.0, 1e-6, 60.0), (10.0, 3e-6, 120.0), (10.0, 5e-6, 60.0)]
SPANS = [(0.5e-6, 7e-6)]


def test_clean_case_has_no_errors():
    assert case_errors([1.01e-6, 5.01e-6], HITS, SPANS) == (0, 0)


def test_missed_hit_and_extra_edge_are_told_apart():
    assert case_errors([1.01e-6], HITS, SPANS) == (1, 0)
    assert case_errors([1.01e-6, 3.01e-6, 5.01e-6], HITS, SPANS) == (0, 1)
    assert case_errors([1.01e-6, 1.02e-6, 5.01e-6], HITS, SPANS) == (0, 1)
    assert case_errors([1.01e-6, 2e-6, 5.01e-6], HITS, SPANS) == (0, 1)


def test_threshold_follows_each_hit():
    # 10 fC is 80 mV: above a 60 mV threshold, below a 120 mV one
    swapped = [(10.0, 3e-6, 60.0), (10.0, 5e-6, 120.0)]
    assert case_errors([3.01e-6], swapped, SPANS) == (0, 0)
    assert case_errors([5.01e-6], swapped, SPANS) == (1, 1)


def test_edges_and_hits_outside_spans_are_not_judged():
    assert case_errors([0.2e-6, 1.01e-6, 5.01e-6, 8e-6], HITS, SPANS) == (0, 0)
    assert case_errors([], HITS, [(8e-6, 9e-6)]) == (0, 0)


def test_spans_of_a_case():
    normal = [(6e-6, 20e-6), (23e-6, 30e-6)]
    assert case_spans(("x", 0.0, 12e-6, False), normal, 30e-6) == [(6e-6, 12e-6)]
    assert case_spans(("x", 12e-6, math.inf, False), normal, 30e-6) == [(12e-6, 20e-6),
                                                                         (23e-6, 30e-6)]
    assert case_spans(("x", 21e-6, 22e-6, True), normal, 30e-6) == [(21e-6, 22e-6)]
    assert case_spans(("x", 21e-6, 22e-6, False), normal, 30e-6) == []


# ----------------------------------------------------------------------------
# gain and baseline
# ----------------------------------------------------------------------------
def wave_with(time, o1d, vd=None):
    return {"time": time, "o1d": o1d, "vd": vd or [0.005] * len(time)}


def test_pulse_gain_uses_the_hit_baseline():
    time = grid(2e-6)
    vd = [0.005 + (0.16 if 1.0e-6 <= moment <= 1.03e-6 else 0.0) for moment in time]
    o1d = [0.002 + 1.5 * (value - 0.005) for value in vd]
    hits = [(80.0, 0.2e-6), (20.0, 1.0e-6)]
    assert pulse_gain(wave_with(time, o1d, vd), hits, 0.0) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        pulse_gain(wave_with(time, o1d, vd), hits, 1.5e-6)


STRADDLE = ("straddle", 21.9e-6, 22.9e-6, True)
NORMAL = [(6e-6, 19e-6), (24e-6, 32e-6)]
PATTERN = [(20.0, 16.5e-6), (20.0, 22.0e-6), (80.0, 26.5e-6)]


@pytest.mark.parametrize("step", [1.5e-3, -3e-3])
def test_straddle_step_and_sign(step):
    time = grid(32e-6)
    o1d = [0.010 + (step if moment >= 22.1e-6 else 0.0) for moment in time]
    result = straddle_figures(wave_with(time, o1d), PATTERN, STRADDLE, NORMAL, 1.5, 0.010)
    assert result["straddle_step_mv"] == pytest.approx(1000 * step / 1.5)
    assert result["straddle_baseline_mv"] == pytest.approx(1000 * step / 1.5)


def test_straddle_step_leaves_out_the_trend():
    # 1 mV/us of servo drift at the preamplifier output, and no step
    time = grid(32e-6)
    o1d = [1e-3 * moment / 1e-6 for moment in time]
    result = straddle_figures(wave_with(time, o1d), PATTERN, STRADDLE, NORMAL, 1.5, 0.0)
    assert result["straddle_step_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["straddle_baseline_mv"] == pytest.approx(26.48 / 1.5)


def test_straddle_step_leaves_out_an_exponential_recovery():
    time = grid(32e-6)
    o1d = [-3e-3 * math.exp(-(moment - 20e-6) / 1.3e-6) + (0.6e-3 if moment >= 22.1e-6 else 0.0)
           for moment in time]
    result = straddle_figures(wave_with(time, o1d), PATTERN, STRADDLE, NORMAL, 1.5, 0.0)
    assert result["straddle_step_mv"] == pytest.approx(0.4, abs=1e-3)


def test_recovery_extends_a_decay_or_a_line():
    assert recovery(-4.0, -2.0, -1.0) == pytest.approx(-0.5)
    assert recovery(1.0, 2.0, 3.0) == pytest.approx(4.0)
    assert recovery(1.0, 1.0, 2.0) == pytest.approx(3.0)
    assert recovery(1.0, 2.0, 0.0) == pytest.approx(-2.0)


@pytest.mark.parametrize("error", [3e-3, -3e-3])
def test_acquired_baseline_against_the_operating_point(error):
    time = grid(32e-6)
    o1d = [0.001 + (error if moment < 20e-6 else 0.0) for moment in time]
    result = acquired_baseline(wave_with(time, o1d), PATTERN, NORMAL, 1.5, 0.001)
    assert result == pytest.approx(1000 * error / 1.5)


def test_straddle_needs_exactly_one_pulse():
    time = grid(32e-6)
    o1d = [0.0] * len(time)
    with pytest.raises(MeasureError):
        straddle_figures(wave_with(time, o1d), PATTERN + [(3.0, 22.5e-6)], STRADDLE,
                         NORMAL, 1.5, 0.0)
    with pytest.raises(MeasureError):
        straddle_figures(wave_with(time, o1d), PATTERN, STRADDLE, NORMAL[:1], 1.5, 0.0)


# ----------------------------------------------------------------------------
# whole run
# ----------------------------------------------------------------------------
def shaped(charge, moment, when):
    """Rough positive lobe of a hit, enough for edges and peaks."""
    return charge * 8e-3 if moment <= when < moment + 30e-9 else 0.0


def write_run(folder, extra_edge=None, drop=None):
    """A codes run whose out follows the deck's hits at their thresholds."""
    deck = open(os.path.join(ROOT, "benches", "cases_codes.sp")).read()
    open(os.path.join(folder, "run.sp"), "w").write(deck)
    hits = hits_in_deck(deck)

    time = grid(26.6e-6)
    phases = [(0, 3), (3.98e-6, 2), (4.98e-6, 1), (5.98e-6, 0)]
    acq1, acq0 = acq_lines(time, phases)
    codes = [(0, 64), (12.5e-6, 128), (19.005e-6, 64), (23.0e-6, 8)]
    rows = []
    for index, moment in enumerate(time):
        code = [value for start, value in codes if moment >= start][-1]
        vd = 0.005 + sum(shaped(charge, at, moment) for charge, at in hits)
        above = [at for charge, at in hits
                 if charge * 8 > code * 60 / 64 and at + 5e-9 <= moment < at + 25e-9
                 and at != drop]
        out = SUPPLY if above or (extra_edge and extra_edge <= moment < extra_edge + 20e-9) else 0.0
        values = [out, vd, 1.5 * (vd - 0.005), acq1[index], acq0[index], SUPPLY,
                  float(code), 0.0]
        rows.append(" ".join(f"{moment:.9e} {value:.9e}" for value in values))
    open(os.path.join(folder, "cases.dat"), "w").write("\n".join(rows) + "\n")


def test_codes_run_known_answer(tmp_path):
    write_run(tmp_path)
    result = figures(str(tmp_path), "codes", 0.0)
    assert result["cases_errors"] == 0
    assert result["errors_handover"] == 0
    assert result["errors_code_change"] == 0
    assert result["errors_hysteresis_limit"] == 0
    assert result["thr_code_end"] == 8


def test_codes_run_counts_a_stuck_output(tmp_path):
    # the 20 fC hit after the small pulse at code 8 gives no edge
    write_run(tmp_path, drop=25.5e-6)
    result = figures(str(tmp_path), "codes", 0.0)
    assert result["cases_missed"] == 1
    assert result["errors_hysteresis_limit"] == 1
    assert result["errors_code_change"] == 0


def test_codes_run_counts_a_late_edge_after_a_hand_over(tmp_path):
    write_run(tmp_path, extra_edge=6.2e-6)
    result = figures(str(tmp_path), "codes", 0.0)
    assert result["cases_extra"] == 1
    assert result["errors_handover"] == 1


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures(str(tmp_path), "codes", 0.0)
    open(os.path.join(tmp_path, "cases.dat"), "w").write(
        open(os.path.join(CASE_FILES, "wrdata_garbled.txt")).read())
    open(os.path.join(tmp_path, "run.sp"), "w").write("* deck\n.end\n")
    with pytest.raises(MeasureError):
        figures(str(tmp_path), "codes", 0.0)


def test_operating_point_needs_the_logic_outputs(tmp_path):
    write_run(tmp_path)
    deck = open(os.path.join(ROOT, "benches", "cases_codes.sp")).read()
    hit_lines = [line for line in deck.split("\n") if "hit(" in line and not line.startswith("*")]
    open(os.path.join(tmp_path, "run.sp"), "w").write("\n".join(["* deck"] + hit_lines + [".end"]))
    with pytest.raises(MeasureError, match="logic output"):
        figures(str(tmp_path), "codes")


def test_unknown_run_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(MeasureError):
        figures(str(tmp_path), "nocase", 0.0)
    assert main([]) == 1


@pytest.mark.parametrize("run, deck", [("codes", "cases_codes.sp"), ("reset", "cases_reset.sp")])
def test_case_windows_fit_the_decks(run, deck):
    hits = hits_in_deck(open(os.path.join(ROOT, "benches", deck)).read())
    for name, start, stop, _ in CASES[run]:
        inside_window = [moment for _, moment in hits if start <= moment < stop]
        assert inside_window, name
        if name == "straddle":
            assert len(inside_window) == 1


def test_case_tables_are_ordered():
    for windows in CASES.values():
        starts = [window[1] for window in windows]
        assert starts == sorted(starts)
        assert all(window[2] > window[1] for window in windows)
