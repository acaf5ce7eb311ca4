# ----------------------------------------------------------------------------
# channel.py - errors, acquisition time and baseline of the channel bench
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys

from measure.waveform import (MeasureError, crossings, figure_in_log, hits_in_deck,
                              peak, read_wrdata, value_at)

SIGNALS = ["out", "vd", "o1d", "a1", "a0", "vdd"]
MV_PER_FC = 8.0
THRESHOLD_MV = 60.0
WINDOW_S = 1e-6
SAMPLE_LEAD_S = 20e-9
BASELINE_BAND_MV = 0.3


# logic outputs after acquisition: thr_code 64, hys_code 0, acq 00
HELD_HIGH = ["u3", "u2", "u1", "u0"]
HELD_LOW = ["u14", "u13", "u12", "u11", "u10", "u9", "u8", "u7", "u6", "u5", "u4",
            "ub3", "ub2", "ub1", "ub0", "uy3", "uy2", "uy1", "uy0", "ua1", "ua0"]


def op_deck(text):
    """The run deck with its co-simulation replaced by the held logic outputs."""
    kept = []
    skipping = False
    in_control = False
    for line in text.split("\n"):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".control":
            in_control = True
        if in_control:
            if head == ".endc":
                in_control = False
            continue
        if head == "+":
            if not skipping:
                kept.append(line)
            continue
        skipping = head.startswith("a") or (head == ".model" and re.search(
            r"d_cosim|adc_bridge|dac_bridge", line) is not None)
        if not skipping and head != ".end":
            kept.append(line)

    nodes = set(re.findall(r"\b(u\w+)\b", " ".join(kept)))
    missing = [node for node in HELD_HIGH + HELD_LOW if node not in nodes]
    if missing:
        raise MeasureError(f"the deck has no logic output nodes {missing}")
    kept += [f"vheld_{node} {node} 0 {{vdd}}" for node in HELD_HIGH]
    kept += [f"vheld_{node} {node} 0 0" for node in HELD_LOW]
    kept += [".control", "set num_threads=1", "option rshunt=1e12", "op",
             "let o1 = v(o1d)", "let vd = v(vd)",
             'echo "o1_base_v = $&o1"', 'echo "vd_base_v = $&vd"', ".endc", ".end"]
    return "\n".join(kept) + "\n"


def operating_point(folder):
    deck = os.path.join(folder, "op.sp")
    with open(deck, "w") as handle:
        handle.write(op_deck(open(os.path.join(folder, "run.sp")).read()))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    open(os.path.join(folder, "op.log"), "w").write(log)
    if result.returncode != 0 or re.search(r"^error", log, re.IGNORECASE | re.MULTILINE):
        raise MeasureError("the operating-point run failed, see op.log")
    return figure_in_log(log, "o1_base_v"), figure_in_log(log, "vd_base_v")


def count_errors(edges, hits, start, threshold_mv=THRESHOLD_MV):
    """Missed hits plus extra leading edges from start on."""
    judged = [hit for hit in hits if hit[1] >= start]
    errors = 0
    for charge, moment in judged:
        expected = 1 if charge * MV_PER_FC > threshold_mv else 0
        seen = sum(1 for edge in edges if moment <= edge < moment + WINDOW_S)
        errors += abs(seen - expected)
    for edge in edges:
        if edge >= start and not any(moment <= edge < moment + WINDOW_S for _, moment in judged):
            errors += 1
    return errors


def acquire_time(samples, supply_up):
    """Time from supply_up to the last sample outside the baseline band."""
    outside = [moment for moment, error_mv in samples if abs(error_mv) > BASELINE_BAND_MV]
    if not outside:
        return 0.0
    return max(outside) - supply_up


def acquisition_end(time, acq1, acq0, half):
    falls = crossings(time, acq1, half, rising=False) + crossings(time, acq0, half, rising=False)
    if not falls:
        raise MeasureError("acquisition never ended")
    if acq1[-1] > half or acq0[-1] > half:
        raise MeasureError("acquisition still running at the end of the run")
    return max(falls)


def preamp_gain(wave, hits, o1_base, vd_base, start):
    small = [hit for hit in hits if hit[1] >= start and 10 <= hit[0] <= 30]
    if not small:
        raise MeasureError("no unclipped hit after acquisition to take A1 from")
    moment = small[0][1]
    output = peak(wave["time"], [value - o1_base for value in wave["o1d"]], moment, moment + 40e-9)
    source = peak(wave["time"], [value - vd_base for value in wave["vd"]], moment, moment + 40e-9)
    if source <= 0 or output <= 0:
        raise MeasureError("the unclipped hit gave no positive peak")
    return output / source


def figures(folder):
    wave = read_wrdata(os.path.join(folder, "channel.dat"), SIGNALS)
    hits = hits_in_deck(open(os.path.join(folder, "run.sp")).read())
    o1_base, vd_base = operating_point(folder)

    time = wave["time"]
    supply = wave["vdd"][-1]
    half = supply / 2
    supply_up = crossings(time, wave["vdd"], 0.9 * supply)[0]
    start = acquisition_end(time, wave["a1"], wave["a0"], half)
    gain = preamp_gain(wave, hits, o1_base, vd_base, start)

    samples = []
    for _, moment in hits:
        sampled = value_at(time, wave["o1d"], moment - SAMPLE_LEAD_S)
        samples.append((moment, 1000 * (sampled - o1_base) / gain))

    edges = crossings(time, wave["out"], half)
    return {
        "errors": count_errors(edges, hits, start),
        "acquire_us": 1e6 * acquire_time(samples, supply_up),
        "baseline_mv": samples[-1][1],
        "acquisition_end_us": 1e6 * start,
        "a1_pulse": gain,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(folder)
    except (MeasureError, OSError, IndexError, subprocess.SubprocessError) as error:
        print(f"channel measure failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
