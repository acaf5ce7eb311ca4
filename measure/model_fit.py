# ----------------------------------------------------------------------------
# model_fit.py - model parameters from the characterisation runs
# ----------------------------------------------------------------------------
import math
import re

from measure.waveform import MeasureError, crossings, value_at

N_BODY = 1.13
R_T_OHM = 2.0e3
I_LSB_A = 310.0e-9
I_HYS_A = 440.0e-9
HYS_TOP_CODE = 15
DELAY_EXPONENT = 0.5
SLOPE_SPAN_S = 50e-12

TRANSIENT_OP = (r"Transient op started", "the operating point failed and became a transient one")
LOG_FAILURES = [
    (r"Transient op failed", "the transient operating point failed"),
    (r"simulation interrupted|doAnalyses: .*[Tt]imestep too small", "timestep too small"),
    (r"^\s*Error", "ngspice reported an error"),
    (r"simulation\(s\) aborted", "the simulation aborted"),
    (r"no such vector", "a vector was missing"),
]


# ----------------------------------------------------------------------------
# Decks and logs
# ----------------------------------------------------------------------------
def prepare_deck(text, names, params=None):
    """A deck with its $NAME placeholders and .param lines replaced."""
    for name, value in names.items():
        text = text.replace("$" + name, value)
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.MULTILINE)
        if not pattern.search(text):
            raise MeasureError(f"the deck has no .param {name}")
        text = pattern.sub(f".param {name}={value}", text)
    left = re.findall(r"\$(SIGNOFF_\w+|ROOT)\b", text)
    if left:
        raise MeasureError(f"the deck still holds ${left[0]}")
    return text


def check_log(text, transient_op=False):
    """Fails on an ngspice error. A transient operating point passes only
    where the deck itself checks the state that it left."""
    for pattern, reason in LOG_FAILURES + ([] if transient_op else [TRANSIENT_OP]):
        if re.search(pattern, text, re.IGNORECASE | re.MULTILINE):
            raise MeasureError(reason)


# ----------------------------------------------------------------------------
# Transistor records
# ----------------------------------------------------------------------------
def first_after(times, moment):
    later = [time for time in times if time > moment]
    if not later:
        raise MeasureError(f"no crossing after {moment:g} s")
    return later[0]


def slope_at(time, values, moment, span=SLOPE_SPAN_S):
    return (value_at(time, values, moment + span) - value_at(time, values, moment - span)) / (2 * span)


def check_start(record, half, o1_start, limit=2e-3):
    """The run must start with out low and the preamplifier's offset nulled."""
    if record["out"][0] >= half:
        raise MeasureError("the run starts with out high")
    if abs(o1_start) >= limit:
        raise MeasureError(f"the run starts {1e3 * o1_start:.2f} mV off the servoed offset")


def measure_delays(record, base, half, hits, falling_drop):
    """Threshold, delay and slope per hit, hold and fall timing of the delay run.

    record holds time, out, vd and hold. hits are (charge in fC, time in s) in
    time order, the first after the threshold probe.
    """
    time, out, vd, hold = record["time"], record["out"], record["vd"], record["hold"]
    rises = crossings(time, out, half, True)
    falls = crossings(time, out, half, False)
    if not rises or rises[0] >= hits[0][1]:
        raise MeasureError("the probe gave no output edge")
    level = value_at(time, vd, rises[0])

    result = {"threshold_v": level - base, "hits": {}}
    for charge, moment in hits:
        entry = first_after(crossings(time, vd, level, True), moment)
        edge = first_after(rises, moment)
        if edge < entry:
            raise MeasureError(f"the output rose ahead of the input at {charge:g} fC")
        result["hits"][charge] = (edge - entry, slope_at(time, vd, entry))

    # hold and fall at the largest hit, where the hold matters most
    charge, moment = max(hits)
    edge = first_after(rises, moment)
    drop = first_after(falls, edge)
    release = first_after(crossings(time, vd, level - falling_drop, False), edge)
    hold_on = first_after(crossings(time, hold, half, True), moment)
    hold_off = first_after(crossings(time, hold, half, False), hold_on)
    if drop < release or hold_off < drop:
        raise MeasureError(f"output fall or hold release out of order at {charge:g} fC")
    result["fall_delay_s"] = drop - release
    result["hold_lag_s"] = hold_on - edge
    result["hold_s"] = hold_off - drop
    return result


def measure_hysteresis(record, base, half, split):
    """Rising less falling trip before split (code 0) and after it (code 15)."""
    time, out, vd = record["time"], record["out"], record["vd"]
    rises = crossings(time, out, half, True)
    falls = crossings(time, out, half, False)
    widths = []
    for start, stop in [(0.0, split), (split, time[-1])]:
        rise = [moment for moment in rises if start < moment < stop]
        fall = [moment for moment in falls if start < moment < stop]
        if len(rise) != 1 or len(fall) != 1 or fall[0] < rise[0]:
            raise MeasureError(f"expected one rise then one fall between {start:g} and {stop:g} s")
        widths.append(value_at(time, vd, rise[0]) - value_at(time, vd, fall[0]))
    return widths[0], widths[1]


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
def fit_line(xs, ys):
    if len(xs) != len(ys) or len(set(xs)) < 2:
        raise MeasureError("a line needs two distinct points")
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    gain = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - gain * mean_x, gain


def fit_delay_law(slopes, delays):
    """Delay = base + gain / slope^0.5, slope in V/ns, from two or more hits."""
    if any(slope <= 0 for slope in slopes):
        raise MeasureError("a hit crossed its threshold with no positive slope")
    xs = [(slope * 1e-9) ** -DELAY_EXPONENT for slope in slopes]
    base, gain = fit_line(xs, delays)
    if gain <= 0:
        raise MeasureError("the delay does not fall with the slope")
    return base, gain


def delay_from_law(base, gain, slope):
    return base + gain * (slope * 1e-9) ** -DELAY_EXPONENT


def fit_threshold_law(thresholds):
    """Offset, LSB and thermometer segment gain from {code: threshold in V}.

    A line through the multiples of 16 gives the offset and the segment
    weight. The binary LSB is taken from the measured step into the lowest
    multiple of 16 whose code below is also given, so that the model keeps
    the channel's own step at that segment boundary.
    """
    segments = {code: value for code, value in thresholds.items() if code % 16 == 0 and code > 0}
    boundaries = sorted(code for code in segments if code - 1 in thresholds)
    if len(segments) < 2 or not boundaries:
        raise MeasureError("the threshold fit needs two multiples of 16 and the code below one")
    offset, segment = fit_line([code // 16 for code in segments], list(segments.values()))
    boundary = boundaries[0]
    lsb = (segment - (thresholds[boundary] - thresholds[boundary - 1])) / 15
    if lsb <= 0 or segment <= 0:
        raise MeasureError("the threshold does not rise with the code")
    return offset, lsb, segment / (16 * lsb)


def time_constant(ugf_hz):
    if ugf_hz <= 0:
        raise MeasureError("no unity-gain frequency")
    return 1.0 / (2 * math.pi * ugf_hz)


def model_parameters(servo, thresholds, residual_o1_v, hysteresis, delays, charges):
    """Module parameters of limen_model from the corner's measurements.

    servo holds a1, clip_pos_v, o1_start_v and ugf_hz_00 to ugf_hz_11.
    thresholds maps codes to measured thresholds, hysteresis is (code 0,
    code 15), delays is measure_delays' result, and charges are the hits
    that the delay law is fitted to.
    """
    a1 = servo["a1"]
    if not 1.0 < a1 < 3.0:
        raise MeasureError(f"preamplifier gain {a1:g} out of range")
    residual = residual_o1_v / a1
    offset, lsb, segment_gain = fit_threshold_law(
        {code: value + residual for code, value in thresholds.items()})
    unit = N_BODY * 2.0 * R_T_OHM / a1
    hys_zero, hys_top = hysteresis
    fitted = [delays["hits"][charge] for charge in charges]
    delay_base, delay_gain = fit_delay_law([slope for _, slope in fitted],
                                           [delay for delay, _ in fitted])
    return {
        "A1": a1,
        "CLIP_V": servo["clip_pos_v"],
        "THR_SCALE": lsb / (unit * I_LSB_A),
        "THR_OFFSET_V": offset,
        "SEGMENT_GAIN": segment_gain,
        "HYS_SCALE": (hys_top - hys_zero) / HYS_TOP_CODE / (unit * I_HYS_A),
        "HYS_ZERO_V": hys_zero,
        "DELAY_S": delay_base,
        "DELAY_SLOPE_S": delay_gain,
        "FALL_DELAY_S": delays["fall_delay_s"],
        "HOLD_LAG_S": delays["hold_lag_s"],
        "HOLD_S": delays["hold_s"],
        "RESIDUAL_V": residual,
        "START_ERROR_V": servo["o1_start_v"] / a1,
        "TAU_FAST_S": time_constant(servo["ugf_hz_11"]),
        "TAU_SPEED3_S": time_constant(servo["ugf_hz_10"]),
        "TAU_MEDIUM_S": time_constant(servo["ugf_hz_01"]),
        "TAU_NORMAL_S": time_constant(servo["ugf_hz_00"]),
    }


def parameter_file(parameters, corner):
    width = max(len(name) for name in parameters)
    lines = ["// " + "-" * 76,
             f"// limen_model_params.svh - fitted model parameters at {corner}",
             "// " + "-" * 76,
             "`define LIMEN_MODEL_PARAMS \\"]
    entries = [f"    .{name:<{width}} ({value:.6e})" for name, value in parameters.items()]
    lines += [entry + ", \\" for entry in entries[:-1]] + [entries[-1]]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def read_columns(path, count):
    """Rows of count numbers from a model output file."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        if len(values) != count or any(math.isnan(value) for value in values):
            raise MeasureError(f"{path}:{number}: expected {count} numbers")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def scan_figures(rows):
    """thr_1, thr_64 and thr_255 in V, and the largest |DNL| in LSB."""
    codes = [int(code) for code, _ in rows]
    if codes != list(range(256)):
        raise MeasureError("the scan does not hold codes 0 to 255 in order")
    trips = [trip for _, trip in rows]
    lsb = (trips[255] - trips[0]) / 255
    if lsb <= 0:
        raise MeasureError("the scan does not rise")
    dnl = max(abs((high - low) / lsb - 1) for low, high in zip(trips, trips[1:]))
    return trips[1], trips[64], trips[255], dnl


def walk_figures(rows):
    """Delay at 20 fC, and at 10 fC less at 100 fC, in s."""
    delays = {}
    for charge, delay in rows:
        if delay <= 0:
            raise MeasureError(f"no positive delay at {charge:g} fC")
        delays.setdefault(charge, delay)
    for charge in (10.0, 20.0, 100.0):
        if charge not in delays:
            raise MeasureError(f"the walk has no {charge:g} fC hit")
    return delays[20.0], delays[10.0] - delays[100.0]


def settle_time(rows, band):
    """Last time at which the baseline lies more than band from its final value."""
    final = rows[-1][1]
    outside = [moment for moment, value in rows if abs(value - final) > band]
    return outside[-1] if outside else 0.0


def value_near(rows, moment):
    times = [row[0] for row in rows]
    values = [row[1] for row in rows]
    return value_at(times, values, moment)


def handover_error(rows, moment):
    return abs(value_near(rows, moment) - rows[-1][1])


def worst_handover(runs, moment):
    if not runs:
        raise MeasureError("no hand-over runs")
    return max(handover_error(rows, moment) for rows in runs)


def baseline_shift(rows, last=10):
    """Mean of the last pre-hit baselines less the baseline before any hit."""
    if len(rows) < last + 1:
        raise MeasureError(f"the shift run holds {len(rows)} samples, fewer than {last + 1}")
    settled = [value for _, value in rows[-last:]]
    return sum(settled) / last - rows[0][1]
