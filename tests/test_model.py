# ----------------------------------------------------------------------------
# test_model.py - model fit, model figures and deck preparation
# ----------------------------------------------------------------------------
import math
import os

import pytest

from measure.model_fit import (baseline_shift, check_log, check_start, delay_from_law, fit_delay_law,
                               fit_threshold_law, measure_delays, measure_hysteresis,
                               model_parameters, parameter_file, prepare_deck, read_columns,
                               scan_figures, settle_time, time_constant, walk_figures,
                               worst_handover)
from measure.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


# ----------------------------------------------------------------------------
# Decks and logs
# ----------------------------------------------------------------------------
DECK = """* t.sp - test deck
.include $SIGNOFF_HEADER
.include $ROOT/spice/x.sp
.param code=64
.param scale={code/64}
"""


def test_deck_placeholders_and_param():
    text = prepare_deck(DECK, {"SIGNOFF_HEADER": "/run/header.spice", "ROOT": "/project"},
                        {"code": 192})
    assert ".include /run/header.spice" in text
    assert ".include /project/spice/x.sp" in text
    assert ".param code=192\n" in text
    assert ".param scale={code/64}" in text


def test_deck_left_placeholder_fails():
    with pytest.raises(MeasureError):
        prepare_deck(DECK, {"ROOT": "/project"})


def test_deck_missing_param_fails():
    with pytest.raises(MeasureError):
        prepare_deck(DECK, {"SIGNOFF_HEADER": "h", "ROOT": "r"}, {"hys": 3})


def test_log_checks():
    check_log("Note: Source stepping completed\nthr_mv = 59.3\n")
    for text in ["Note: Transient op started\n", "Error: no such vector vd\n",
                 "doAnalyses: TRAN:  Timestep too small\n",
                 "Error: Transient op failed, timestep too small\n"]:
        with pytest.raises(MeasureError):
            check_log(text)


def test_transient_op_passes_only_where_allowed():
    text = "Note: Transient op started\nNote: Transient op finished successfully\n"
    check_log(text, transient_op=True)
    with pytest.raises(MeasureError):
        check_log(text)
    with pytest.raises(MeasureError):
        check_log("Note: Transient op started\nError: Transient op failed\n", transient_op=True)


def test_start_checks():
    record = {"out": [0.0, 1.2]}
    check_start(record, 0.6, 0.1e-3)
    with pytest.raises(MeasureError):
        check_start(record, 0.6, 30e-3)
    with pytest.raises(MeasureError):
        check_start(record, 0.6, -30e-3)
    with pytest.raises(MeasureError):
        check_start({"out": [1.2, 0.0]}, 0.6, 0.0)


# ----------------------------------------------------------------------------
# Transistor records
# ----------------------------------------------------------------------------
def piecewise(points, time):
    values = []
    for moment in time:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= moment <= t1:
                values.append(v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
                break
    return values


def step(edges, time, high=1.2):
    """Levels that start low and toggle at each edge."""
    values = []
    for moment in time:
        count = sum(1 for edge in edges if moment >= edge)
        values.append(high if count % 2 else 0.0)
    return values


def delay_record(out_delay_20=4e-9, out_delay_80=3e-9, base=5e-3):
    time = [index * 1e-10 for index in range(60001)]
    vd = piecewise([(0, base), (0.5e-6, base), (1.5e-6, base + 0.1), (1.6e-6, base),
                    (2.0e-6, base), (2.06e-6, base + 0.12), (2.2e-6, base),
                    (3.0e-6, base), (3.01e-6, base + 0.48), (3.1e-6, base),
                    (6.0e-6, base)], time)
    # the probe's edge at 1.102 us puts the threshold at 60.2 mV
    entry_20 = 2.0e-6 + 0.0602 / 0.12 * 0.06e-6
    entry_80 = 3.0e-6 + 0.0602 / 0.48 * 0.01e-6
    rises = [1.102e-6, entry_20 + out_delay_20, entry_80 + out_delay_80]
    falls = [1.55e-6, 2.1e-6, 3.08965e-6 + 1e-9]
    edges = sorted(rises + falls)
    hold = step([entry_80 + out_delay_80 + 1e-9, 3.08965e-6 + 1e-9 + 1.1e-6], time)
    return {"time": time, "out": step(edges, time), "vd": vd, "hold": hold}, base


def test_delays_known_answer():
    record, base = delay_record()
    result = measure_delays(record, base, 0.6, [(20.0, 2.0e-6), (80.0, 3.0e-6)], 5e-3)
    assert result["threshold_v"] == pytest.approx(0.0602, abs=1e-4)
    delay_20, slope_20 = result["hits"][20.0]
    delay_80, slope_80 = result["hits"][80.0]
    assert delay_20 == pytest.approx(4e-9, abs=1e-10)
    assert delay_80 == pytest.approx(3e-9, abs=1e-10)
    assert slope_20 == pytest.approx(2e6, rel=0.01)
    assert slope_80 == pytest.approx(48e6, rel=0.01)
    assert result["hold_lag_s"] == pytest.approx(1e-9, abs=1e-10)
    assert result["hold_s"] == pytest.approx(1.1e-6, abs=1e-10)
    assert result["fall_delay_s"] == pytest.approx(1e-9, abs=1e-10)


def test_delays_follow_the_record():
    record, base = delay_record(out_delay_20=8e-9)
    result = measure_delays(record, base, 0.6, [(20.0, 2.0e-6), (80.0, 3.0e-6)], 5e-3)
    assert result["hits"][20.0][0] == pytest.approx(8e-9, abs=1e-10)


def test_output_ahead_of_input_fails():
    record, base = delay_record(out_delay_20=-4e-9)
    with pytest.raises(MeasureError):
        measure_delays(record, base, 0.6, [(20.0, 2.0e-6), (80.0, 3.0e-6)], 5e-3)


def test_no_probe_edge_fails():
    record, base = delay_record()
    record["out"] = [0.0] * len(record["time"])
    with pytest.raises(MeasureError):
        measure_delays(record, base, 0.6, [(20.0, 2.0e-6), (80.0, 3.0e-6)], 5e-3)


def hysteresis_record(first, second):
    time = [index * 1e-9 for index in range(6001)]
    vd = piecewise([(0, 0), (1e-6, 0.1), (2e-6, 0), (3.5e-6, 0), (4.5e-6, 0.1),
                    (5.5e-6, 0), (6e-6, 0)], time)
    # rising trip at 60 mV, falling trips 60 mV less the widths
    edges = [0.6e-6, 1.4e-6 + first * 1e-5, 4.1e-6, 4.9e-6 + second * 1e-5]
    return {"time": time, "out": step(edges, time), "vd": vd}


def test_hysteresis_known_answer_both_orders():
    zero, top = measure_hysteresis(hysteresis_record(0.004, 0.022), 0.0, 0.6, 3e-6)
    assert zero == pytest.approx(0.004, abs=2e-4)
    assert top == pytest.approx(0.022, abs=2e-4)
    zero, top = measure_hysteresis(hysteresis_record(0.022, 0.004), 0.0, 0.6, 3e-6)
    assert zero == pytest.approx(0.022, abs=2e-4)
    assert top == pytest.approx(0.004, abs=2e-4)


def test_hysteresis_missing_fall_fails():
    record = hysteresis_record(0.004, 0.022)
    record["out"] = step([0.6e-6, 1.5e-6, 4.1e-6], record["time"])
    with pytest.raises(MeasureError):
        measure_hysteresis(record, 0.0, 0.6, 3e-6)


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
def test_delay_law_recovers_and_predicts():
    slopes = [25e6, 35e6, 51e6]
    delays = [delay_from_law(2.7e-9, 0.19e-9, slope) for slope in slopes]
    base, gain = fit_delay_law(slopes, delays)
    assert base == pytest.approx(2.7e-9, rel=1e-6)
    assert gain == pytest.approx(0.19e-9, rel=1e-6)
    assert delay_from_law(base, gain, 17e6) == pytest.approx(2.7e-9 + 0.19e-9 / math.sqrt(0.017))


def test_delay_law_rejects_rising_delay_and_bad_input():
    with pytest.raises(MeasureError):
        fit_delay_law([25e6, 51e6], [3.0e-9, 3.5e-9])
    with pytest.raises(MeasureError):
        fit_delay_law([25e6, -51e6], [3.5e-9, 3.0e-9])
    with pytest.raises(MeasureError):
        fit_delay_law([25e6, 25e6], [3.5e-9, 3.0e-9])


def law(code, offset=1e-3, lsb=0.9e-3, gain=1.05):
    return offset + lsb * (code % 16 + 16 * gain * (code // 16))


def test_threshold_law_recovers():
    offset, lsb, gain = fit_threshold_law({code: law(code) for code in (31, 32, 64, 192)})
    assert offset == pytest.approx(1e-3, abs=1e-9)
    assert lsb == pytest.approx(0.9e-3, rel=1e-6)
    assert gain == pytest.approx(1.05, rel=1e-6)


def test_threshold_law_keeps_the_first_segment_step():
    thresholds = {code: law(code) for code in (31, 32, 64, 192)}
    thresholds[31] -= 0.45e-3
    offset, lsb, gain = fit_threshold_law(thresholds)
    step = 32 * gain * lsb - (16 * gain * lsb + 15 * lsb)
    assert step == pytest.approx(thresholds[32] - thresholds[31], rel=1e-6)
    assert offset == pytest.approx(1e-3, abs=1e-9)


def test_threshold_law_needs_its_codes():
    with pytest.raises(MeasureError):
        fit_threshold_law({32: law(32), 64: law(64), 192: law(192)})
    with pytest.raises(MeasureError):
        fit_threshold_law({31: law(31), 64: law(64), 192: law(192)})
    with pytest.raises(MeasureError):
        fit_threshold_law({31: law(31), 32: law(32)})
    with pytest.raises(MeasureError):
        fit_threshold_law({31: 0.03, 32: 0.04, 64: 0.01, 192: 0.0})


def test_time_constant():
    assert time_constant(50e3) == pytest.approx(3.183e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        time_constant(-1)


SERVO = {"a1": 1.5, "clip_pos_v": 0.45, "o1_start_v": 9e-3, "ugf_hz_00": 50e3,
         "ugf_hz_01": 150e3, "ugf_hz_10": 140e3, "ugf_hz_11": 130e3}
DELAYS = {"hits": {30.0: (3.9e-9, 25e6), 50.0: (3.7e-9, 35e6), 80.0: (3.5e-9, 51e6)},
          "fall_delay_s": 2e-9, "hold_lag_s": 1.5e-9, "hold_s": 1.04e-6}


def test_parameters_end_to_end():
    thresholds = {code: law(code) for code in (31, 32, 64, 192)}
    parameters = model_parameters(SERVO, thresholds, 0.3e-3, (3.5e-3, 23e-3), DELAYS,
                                  [30.0, 50.0, 80.0])
    assert parameters["RESIDUAL_V"] == pytest.approx(0.2e-3)
    assert parameters["THR_OFFSET_V"] == pytest.approx(1.2e-3, abs=1e-9)
    unit = 1.13 * 2 * 2e3 / 1.5
    assert parameters["THR_SCALE"] == pytest.approx(0.9e-3 / (unit * 310e-9))
    assert parameters["HYS_SCALE"] == pytest.approx(19.5e-3 / 15 / (unit * 440e-9))
    assert parameters["START_ERROR_V"] == pytest.approx(6e-3)
    assert parameters["TAU_NORMAL_S"] == pytest.approx(time_constant(50e3))
    assert parameters["TAU_MEDIUM_S"] == pytest.approx(time_constant(150e3))
    assert parameters["TAU_SPEED3_S"] == pytest.approx(time_constant(140e3))
    assert parameters["TAU_FAST_S"] == pytest.approx(time_constant(130e3))
    assert parameters["HOLD_S"] == 1.04e-6


def test_parameters_reject_bad_gain():
    servo = dict(SERVO, a1=0.2)
    with pytest.raises(MeasureError):
        model_parameters(servo, {code: law(code) for code in (31, 32, 64, 192)}, 0.0,
                         (3.5e-3, 23e-3), DELAYS, [30.0, 50.0, 80.0])


def test_parameter_file_is_one_macro():
    text = parameter_file({"A1": 1.5, "CLIP_V": 0.45}, "tt")
    lines = text.strip().split("\n")
    assert "`define LIMEN_MODEL_PARAMS \\" in lines
    assert lines[-2].endswith("(1.500000e+00), \\")
    assert lines[-1].endswith("(4.500000e-01)")


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------
def test_read_columns_bad_input_fails():
    assert read_columns(case("model_walk.dat"), 2)[0] == [20.0, 4.2e-9]
    for name in ["model_garbled.dat", "model_empty.dat", "no_such_file.dat"]:
        with pytest.raises(MeasureError):
            read_columns(case(name), 2)


def test_scan_figures():
    rows = [[code, 1e-3 + 0.9e-3 * code] for code in range(256)]
    thr_1, thr_64, thr_255, dnl = scan_figures(rows)
    assert thr_1 == pytest.approx(1.9e-3)
    assert thr_64 == pytest.approx(58.6e-3)
    assert thr_255 == pytest.approx(230.5e-3)
    assert dnl == pytest.approx(0.0, abs=1e-9)
    rows = [[code, 0.9e-3 * code + (0.9e-3 if code >= 128 else 0.0)] for code in range(256)]
    assert scan_figures(rows)[3] == pytest.approx(1.0, abs=0.01)


def test_scan_must_be_complete_and_rising():
    rows = [[code, 0.9e-3 * code] for code in range(256)]
    with pytest.raises(MeasureError):
        scan_figures(rows[:-1])
    with pytest.raises(MeasureError):
        scan_figures(list(reversed(rows)))
    with pytest.raises(MeasureError):
        scan_figures([[code, -value] for code, value in rows])


def test_walk_figures():
    delay, walk = walk_figures(read_columns(case("model_walk.dat"), 2))
    assert delay == pytest.approx(4.2e-9)
    assert walk == pytest.approx(5.0e-9 - 3.2e-9)
    with pytest.raises(MeasureError):
        walk_figures([[20.0, 4e-9], [100.0, 3e-9]])
    with pytest.raises(MeasureError):
        walk_figures([[20.0, 4e-9], [10.0, -1e-9], [100.0, 3e-9]])


def test_settle_time_known_answer():
    rows = [[index * 1e-8, 6e-3 * math.exp(-index * 1e-8 / 1e-6)] for index in range(2001)]
    assert settle_time(rows, 0.3e-3) == pytest.approx(1e-6 * math.log(20), abs=2e-8)
    doubled = [[moment, 2 * value] for moment, value in rows]
    assert settle_time(doubled, 0.3e-3) == pytest.approx(1e-6 * math.log(40), abs=2e-8)


def test_settle_time_takes_the_last_excursion():
    rows = [[index * 1e-6, 0.0] for index in range(20)]
    rows[3][1] = 1e-3
    rows[12][1] = -1e-3
    assert settle_time(rows, 0.3e-3) == pytest.approx(12e-6)
    rows[3][1], rows[12][1] = 0.0, 0.0
    assert settle_time(rows, 0.3e-3) == 0.0


def test_worst_handover_both_orders():
    small = [[0.0, 1e-3], [20e-6, 0.1e-3], [100e-6, 0.0]]
    large = [[0.0, 1e-3], [20e-6, -0.4e-3], [100e-6, 0.0]]
    assert worst_handover([small, large], 20e-6) == pytest.approx(0.4e-3)
    assert worst_handover([large, small], 20e-6) == pytest.approx(0.4e-3)
    with pytest.raises(MeasureError):
        worst_handover([], 20e-6)
    with pytest.raises(MeasureError):
        worst_handover([[[0.0, 0.0], [10e-6, 0.0]]], 20e-6)


def test_baseline_shift_keeps_its_sign():
    rows = [[0.0, 0.1e-3]] + [[index * 2.5e-6, -0.4e-3] for index in range(1, 21)]
    assert baseline_shift(rows) == pytest.approx(-0.5e-3)
    rows = [[0.0, -0.4e-3]] + [[index * 2.5e-6, 0.1e-3] for index in range(1, 21)]
    assert baseline_shift(rows) == pytest.approx(0.5e-3)
    with pytest.raises(MeasureError):
        baseline_shift(rows[:5])
