# ----------------------------------------------------------------------------
# cases.py - error counts and baseline of the channel's mode-change cases
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys

from measure.channel import (MV_PER_FC, SAMPLE_LEAD_S, WINDOW_S, operating_point,
                             preamp_gain)
from measure.waveform import (MeasureError, crossings, hits_in_deck, read_wrdata,
                              value_at)

SIGNALS = ["out", "vd", "o1d", "a1", "a0", "vdd", "thr", "hys"]
MV_PER_CODE = 60.0 / 64
SHORTEST_NORMAL_S = 100e-9
SETTLED_S = 300e-9

# Case windows of each run in seconds. A case judged in every mode also
# counts edges while acquisition runs, otherwise only after it has ended.
CASES = {
    "codes": [
        ("handover",         0.0,     12.0e-6, False),
        ("code_change",      12.0e-6, 22.7e-6, False),
        ("hysteresis_limit", 22.7e-6, math.inf, False),
    ],
    "reset": [
        ("reset",            0.0,     15.6e-6, False),
        ("straddle",         15.6e-6, 16.4e-6, True),
        ("reset",            16.4e-6, math.inf, False),
    ],
}


def normal_intervals(time, acq1, acq0, half):
    """(start, stop) of every stretch with acq at 00 that follows an acquisition."""
    level = [max(high, low) for high, low in zip(acq1, acq0)]
    starts = crossings(time, level, half, rising=False)
    stops = crossings(time, level, half, rising=True)
    intervals = []
    for start in starts:
        later = [stop for stop in stops if stop > start]
        stop = min(later) if later else time[-1]
        if stop - start >= SHORTEST_NORMAL_S:
            intervals.append((start, stop))
    return intervals


def inside(moment, spans):
    return any(start <= moment < stop for start, stop in spans)


def case_errors(edges, hits, spans):
    """Missed hits and extra leading edges inside spans.

    hits holds (charge in fC, time in s, threshold in mV). A hit expects one
    edge within WINDOW_S when its peak is above its threshold, none otherwise.
    """
    judged = [hit for hit in hits if inside(hit[1], spans)]
    missed = 0
    extra = 0
    for charge, moment, threshold_mv in judged:
        expected = 1 if charge * MV_PER_FC > threshold_mv else 0
        seen = sum(1 for edge in edges if moment <= edge < moment + WINDOW_S)
        missed += max(expected - seen, 0)
        extra += max(seen - expected, 0)
    for edge in edges:
        if inside(edge, spans) and not any(moment <= edge < moment + WINDOW_S
                                           for _, moment, _ in judged):
            extra += 1
    return missed, extra


def case_spans(window, normal, end):
    """Parts of a case window that are judged."""
    _, start, stop, every_mode = window
    stop = min(stop, end)
    if every_mode:
        return [(start, stop)]
    spans = []
    for normal_start, normal_stop in normal:
        low, high = max(start, normal_start), min(stop, normal_stop)
        if high > low:
            spans.append((low, high))
    return spans


def baseline_mv(wave, moment, gain, base=0.0):
    """Input-referred preamplifier output SAMPLE_LEAD_S before moment, less base."""
    return 1000 * (value_at(wave["time"], wave["o1d"], moment - SAMPLE_LEAD_S) - base) / gain


def pulse_gain(wave, hits, start):
    """A1 from the first unclipped hit after start, against its own baseline."""
    small = [hit for hit in hits if hit[1] >= start and 10 <= hit[0] <= 30]
    if not small:
        raise MeasureError("no unclipped hit to take A1 from")
    moment = small[0][1]
    o1_base = value_at(wave["time"], wave["o1d"], moment - SAMPLE_LEAD_S)
    vd_base = value_at(wave["time"], wave["vd"], moment - SAMPLE_LEAD_S)
    return preamp_gain(wave, small[:1], o1_base, vd_base, start)


def recovery(first, second, third):
    """The next of three equally spaced samples of a settling servo.

    Successive differences that shrink by a steady ratio are extended as one
    exponential, anything else as a straight line.
    """
    earlier, later = second - first, third - second
    ratio = later / earlier if earlier != 0 else 1.0
    if not 0 < ratio < 1:
        ratio = 1.0
    return third + later * ratio


def straddle_figures(wave, hits, window, normal, gain, base):
    """Baseline step across the straddling pulse, against the servo's recovery
    before it, and the baseline error that the acquisition around it ends
    with, against the operating point's base."""
    _, start, stop, _ = window
    pulses = [hit for hit in hits if start <= hit[1] < stop]
    if len(pulses) != 1:
        raise MeasureError(f"{len(pulses)} pulses in the straddle window, expected 1")
    moment = pulses[0][1]
    samples = [baseline_mv(wave, moment + shift * SETTLED_S, gain) for shift in (-2, -1, 0, 1)]
    step = samples[3] - recovery(*samples[:3])

    later = [normal_start for normal_start, _ in normal if normal_start > moment]
    if not later:
        raise MeasureError("no acquisition ends after the straddle pulse")
    first_after = [hit[1] for hit in hits if hit[1] >= min(later)]
    if not first_after:
        raise MeasureError("no hit after the acquisition around the straddle pulse")
    ended = baseline_mv(wave, min(first_after), gain, base)
    return {"straddle_step_mv": step, "straddle_baseline_mv": ended}


def acquired_baseline(wave, hits, normal, gain, base):
    """Baseline error at the first hit after the first acquisition."""
    first_after = [moment for _, moment in hits if moment >= normal[0][0]]
    if not first_after:
        raise MeasureError("no hit after the first acquisition")
    return baseline_mv(wave, first_after[0], gain, base)


def figures(folder, run, base=None):
    """Figures of one run. base is the preamplifier output at the operating
    point, taken from a run of the deck with the logic outputs held when it
    is not given."""
    if run not in CASES:
        raise MeasureError(f"no case table for run '{run}'")
    wave = read_wrdata(os.path.join(folder, "cases.dat"), SIGNALS)
    deck_hits = hits_in_deck(open(os.path.join(folder, "run.sp")).read())

    time = wave["time"]
    end = time[-1]
    half = wave["vdd"][-1] / 2
    normal = normal_intervals(time, wave["a1"], wave["a0"], half)
    if not normal:
        raise MeasureError("acquisition never ended")
    edges = crossings(time, wave["out"], half)

    hits = []
    for charge, moment in deck_hits:
        code = round(value_at(time, wave["thr"], moment))
        hits.append((charge, moment, MV_PER_CODE * code))

    result = {}
    total_missed = 0
    total_extra = 0
    errors = {}
    for window in CASES[run]:
        name = window[0]
        spans = case_spans(window, normal, end)
        if not any(inside(moment, spans) for _, moment, _ in hits):
            raise MeasureError(f"case {name} judges no hit")
        missed, extra = case_errors(edges, hits, spans)
        total_missed += missed
        total_extra += extra
        errors[name] = errors.get(name, 0) + missed + extra

    result["cases_errors"] = total_missed + total_extra
    result["cases_missed"] = total_missed
    result["cases_extra"] = total_extra
    for name, count in errors.items():
        result[f"errors_{name}"] = count

    if base is None:
        base, _ = operating_point(folder)
    gain = pulse_gain(wave, deck_hits, normal[0][0])
    result["acquired_baseline_mv"] = acquired_baseline(wave, deck_hits, normal, gain, base)
    if run == "reset":
        window = next(window for window in CASES[run] if window[0] == "straddle")
        result.update(straddle_figures(wave, deck_hits, window, normal, gain, base))
    result["a1_pulse"] = gain
    result["acquisitions"] = len(normal)
    result["thr_code_end"] = round(wave["thr"][-1])
    result["hys_code_end"] = round(wave["hys"][-1])
    return result


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if len(arguments) != 1:
        print("usage: python3 -m measure.cases codes|reset", file=sys.stderr)
        return 1
    try:
        result = figures(folder, arguments[0])
    except (MeasureError, OSError, IndexError, ValueError, subprocess.SubprocessError) as error:
        print(f"cases measure failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
