# ----------------------------------------------------------------------------
# test_model_sv.py - limen_model in Icarus, defaults and a parameter file
# ----------------------------------------------------------------------------
import os
import subprocess

import pytest

from measure.model_fit import parameter_file, read_columns, scan_figures, settle_time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", name) for name in ("limen_model.sv", "limen_model_tb.sv")]

# default law: 1.13 * 2 * 310 nA * 2 kOhm / 1.5 a code
LSB_V = 1.13 * 2 * 310e-9 * 2e3 / 1.5


def simulate(folder, scenario, parameters=None):
    command = ["iverilog", "-g2012", "-o", str(folder / "tb.vvp")]
    if parameters:
        (folder / "limen_model_params.svh").write_text(parameter_file(parameters, "test"))
        command += ["-DLIMEN_MODEL_FITTED", "-I", str(folder)]
    subprocess.run(command + SOURCES, check=True, capture_output=True)
    output = folder / f"{scenario}.dat"
    result = subprocess.run(["vvp", "-n", str(folder / "tb.vvp"), f"+scenario={scenario}",
                             f"+out={output}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_columns(str(output), 2)


def test_default_scan_follows_the_law(tmp_path):
    thr_1, thr_64, thr_255, dnl = scan_figures(simulate(tmp_path, "scan"))
    assert thr_1 == pytest.approx(LSB_V, rel=1e-3)
    assert thr_64 == pytest.approx(64 * LSB_V, rel=1e-3)
    assert thr_255 == pytest.approx(255 * LSB_V, rel=1e-3)
    assert dnl < 0.01


def test_parameter_file_overrides_defaults(tmp_path):
    rows = simulate(tmp_path, "scan", {"THR_SCALE": 2.0, "THR_OFFSET_V": 1e-3, "CLIP_V": 0.9})
    assert scan_figures(rows)[1] == pytest.approx(2 * 64 * LSB_V + 1e-3, rel=1e-3)


def test_segment_gain_shows_in_dnl(tmp_path):
    rows = simulate(tmp_path, "scan", {"SEGMENT_GAIN": 1.1})
    assert scan_figures(rows)[3] == pytest.approx(2.6 / (279 / 255) - 1, abs=0.01)


def test_settling_scales_with_the_fast_time_constant(tmp_path):
    quick = settle_time(simulate(tmp_path, "settling", {"START_ERROR_V": 6e-3}), 0.3e-3)
    slow = settle_time(simulate(tmp_path, "settling", {"START_ERROR_V": 6e-3,
                                                        "TAU_FAST_S": 2.6e-6,
                                                        "TAU_SPEED3_S": 2.6e-6,
                                                        "TAU_MEDIUM_S": 2.6e-6}), 0.3e-3)
    assert quick < 4.5e-6
    assert slow > 5.0e-6


def test_unknown_scenario_fails(tmp_path):
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp")] + SOURCES, check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp"), "+scenario=nothing",
                             f"+out={tmp_path / 'x.dat'}"], capture_output=True)
    assert result.returncode != 0
