# ----------------------------------------------------------------------------
# model.py - model bench: characterise, fit and run the model
# ----------------------------------------------------------------------------
import concurrent.futures
import os
import resource
import subprocess
import sys

from measure.model_fit import (baseline_shift, check_log, check_start, measure_delays,
                               measure_hysteresis, model_parameters, parameter_file,
                               prepare_deck, read_columns, scan_figures, settle_time,
                               walk_figures, worst_handover)
from measure.waveform import MeasureError, figure_in_log, hits_in_deck, read_wrdata

DECKS = "benches/model"
MODEL = ["model/limen_model.sv", "model/limen_model_tb.sv"]
JOBS = 1

# Codes 15 and 16 leave no operating point at ss_cold, so the segment
# boundary is taken at code 32.
THRESHOLD_CODES = [31, 32, 64, 192]
FIT_CHARGES = [30.0, 50.0, 80.0]
CHECK_CHARGE = 20.0
HYSTERESIS_SPLIT_S = 3.0e-6
BASELINE_BAND_V = 0.3e-3
HANDOVER_SAMPLE_S = 20.0e-6
SCENARIOS = ["scan", "walk", "settling", "handover1", "handover2", "handover3", "shift"]
SERVO_FIGURES = ["a1", "clip_pos_v", "o1_start_v",
                 "ugf_hz_00", "ugf_hz_01", "ugf_hz_10", "ugf_hz_11"]


def environment():
    names = {}
    for key in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                "SIGNOFF_CORNER"]:
        if not os.environ.get(key):
            raise MeasureError(f"{key} is not set")
        names[key] = os.environ[key]
    names["ROOT"] = os.getcwd()
    return names


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {result.returncode}, see {log_name}")
    return log


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------
def run_deck(names, deck, name, params=None, transient_op=True):
    with open(os.path.join(DECKS, deck + ".sp")) as handle:
        text = prepare_deck(handle.read(), names, params)
    folder = names["SIGNOFF_DIR"]
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(text)
    log = run(["ngspice", "-b", name + ".sp"], folder, name + ".log")
    try:
        check_log(log, transient_op)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}, see {name}.log")
    return log


def characterise(names):
    # The servo deck's AC runs need a true operating point. The others
    # check the state that a transient one leaves.
    jobs = {"servo": ("servo", None, False), "delay": ("delay", None, True),
            "hysteresis": ("hysteresis", None, True)}
    for code in THRESHOLD_CODES:
        jobs[f"threshold_{code}"] = ("threshold", {"code": code}, True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(run_deck, names, deck, name, params, transient_op)
                   for name, (deck, params, transient_op) in jobs.items()}
        logs = {name: future.result() for name, future in futures.items()}

    folder = names["SIGNOFF_DIR"]
    half = 0.5 * float(names["SIGNOFF_VDD"])
    servo = {figure: figure_in_log(logs["servo"], figure) for figure in SERVO_FIGURES}
    thresholds = {code: 1e-3 * figure_in_log(logs[f"threshold_{code}"], "thr_mv")
                  for code in THRESHOLD_CODES}
    residual_o1 = 1e-3 * figure_in_log(logs["threshold_64"], "o1_offset_mv")

    record = read_wrdata(os.path.join(folder, "hysteresis.dat"), ["out", "vd"])
    check_start(record, half, figure_in_log(logs["hysteresis"], "o1_start_v"))
    hysteresis = measure_hysteresis(record, figure_in_log(logs["hysteresis"], "vd_base_v"),
                                    half, HYSTERESIS_SPLIT_S)

    with open(os.path.join(DECKS, "delay.sp")) as handle:
        hits = hits_in_deck(handle.read())
    record = read_wrdata(os.path.join(folder, "delay.dat"), ["out", "vd", "hold"])
    check_start(record, half, figure_in_log(logs["delay"], "o1_start_v"))
    delays = measure_delays(record, figure_in_log(logs["delay"], "vd_base_v"), half, hits,
                            hysteresis[0])
    for charge in FIT_CHARGES + [CHECK_CHARGE]:
        if charge not in delays["hits"]:
            raise MeasureError(f"the delay run has no {charge:g} fC hit")

    parameters = model_parameters(servo, thresholds, residual_o1, hysteresis, delays,
                                  FIT_CHARGES)
    return parameters, delays, thresholds


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def run_model(names, parameters):
    folder = names["SIGNOFF_DIR"]
    with open(os.path.join(folder, "limen_model_params.svh"), "w") as handle:
        handle.write(parameter_file(parameters, names["SIGNOFF_CORNER"]))
    sources = [os.path.join(names["ROOT"], source) for source in MODEL]
    run(["iverilog", "-g2012", "-DLIMEN_MODEL_FITTED", "-I", folder,
         "-o", "limen_model_tb.vvp"] + sources, folder, "iverilog.log")

    def scenario(name):
        log = run(["vvp", "-n", "limen_model_tb.vvp", f"+scenario={name}",
                   f"+out=model_{name}.dat"], folder, f"model_{name}.log")
        if f"done {name}" not in log:
            raise MeasureError(f"the model's {name} run did not finish, see model_{name}.log")

    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        for future in [pool.submit(scenario, name) for name in SCENARIOS]:
            future.result()
    return {name: read_columns(os.path.join(folder, f"model_{name}.dat"), 2)
            for name in SCENARIOS}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(parameters, delays, thresholds, results):
    thr_1, thr_64, thr_255, dnl = scan_figures(results["scan"])
    model_delay, walk = walk_figures(results["walk"])
    transistor_delay = delays["hits"][CHECK_CHARGE][0]
    handover = worst_handover([results[f"handover{index}"] for index in (1, 2, 3)],
                              HANDOVER_SAMPLE_S)
    return [
        ("delay_error_ps", 1e12 * abs(model_delay - transistor_delay)),
        ("delay_20fc_model_ns", 1e9 * model_delay),
        ("delay_20fc_transistor_ns", 1e9 * transistor_delay),
        ("baseline_shift_mv", 1e3 * abs(baseline_shift(results["shift"]))),
        ("tau_fast_us", 1e6 * parameters["TAU_FAST_S"]),
        ("tau_speed3_us", 1e6 * parameters["TAU_SPEED3_S"]),
        ("tau_medium_us", 1e6 * parameters["TAU_MEDIUM_S"]),
        ("tau_normal_us", 1e6 * parameters["TAU_NORMAL_S"]),
        ("handover_error_mv", 1e3 * handover),
        ("thr_1_mv", 1e3 * thr_1),
        ("thr_64_mv", 1e3 * thr_64),
        ("thr_255_mv", 1e3 * thr_255),
        ("thr_64_transistor_mv", 1e3 * thresholds[64]),
        ("scan_dnl_lsb", dnl),
        ("walk_10_100_ns", 1e9 * walk),
        ("settle_us", 1e6 * settle_time(results["settling"], BASELINE_BAND_V)),
    ]


def main():
    try:
        names = environment()
        parameters, delays, thresholds = characterise(names)
        results = run_model(names, parameters)
        for name, value in figures(parameters, delays, thresholds, results):
            print(f"{name} = {value:.6g}")
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: {usage.ru_utime + usage.ru_stime:.0f} CPU seconds in ngspice and Icarus",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
