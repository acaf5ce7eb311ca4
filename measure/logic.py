# ----------------------------------------------------------------------------
# logic.py - disc_ctrl testbench and reset test in Icarus
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys

from measure.waveform import MeasureError

CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# top, sources, figure, closing line
BENCHES = [
    ("disc_ctrl_tb", ["tb/disc_ctrl_tb.sv", "rtl/disc_ctrl.sv", "model/limen_model.sv"],
     "failures", "logic bench complete"),
    ("disc_ctrl_reset_tb", ["tb/disc_ctrl_reset_tb.sv", "rtl/disc_ctrl.sv"],
     "unknown_outputs", "reset test complete"),
]


def read_count(log, figure, closing):
    """The count printed as 'figure = N' by a bench that ran to its closing line."""
    lines = [line.strip() for line in log.split("\n")]
    values = [line for line in lines if line.startswith(figure)]
    if not values:
        raise MeasureError(f"no '{figure}' line")
    if len(values) > 1:
        raise MeasureError(f"{len(values)} '{figure}' lines")
    match = re.fullmatch(re.escape(figure) + r" = (\d+)", values[0])
    if match is None:
        raise MeasureError(f"unparsed line '{values[0]}'")
    if closing not in lines:
        raise MeasureError(f"the bench did not reach '{closing}'")
    if lines.index(closing) < lines.index(values[0]):
        raise MeasureError(f"'{figure}' printed after '{closing}'")
    return int(match.group(1))


def cell_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    paths = [os.path.join(root, CELLS, name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    for path in paths:
        if not os.path.isfile(path):
            raise MeasureError(f"missing {path}")
    return paths


def run_bench(top, sources, folder):
    for path in sources:
        if not os.path.isfile(path):
            raise MeasureError(f"missing {path}")
    image = os.path.join(folder, f"{top}.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", image] + sources
                              + cell_models(), capture_output=True, text=True)
    with open(os.path.join(folder, f"{top}.compile.log"), "w") as handle:
        handle.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not os.path.isfile(image):
        raise MeasureError(f"{top} does not compile:\n{compiled.stderr.strip()}")

    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True,
                         cwd=folder)
    with open(os.path.join(folder, f"{top}.log"), "w") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasureError(f"{top} stopped with exit code {ran.returncode}")
    return ran.stdout


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join("build", "logic", "bench")))
    os.makedirs(folder, exist_ok=True)
    figures = {}
    try:
        for top, sources, figure, closing in BENCHES:
            log = run_bench(top, sources, folder)
            failed = [line for line in log.split("\n") if line.startswith("FAIL")]
            for line in failed:
                print(line, file=sys.stderr)
            figures[figure] = read_count(log, figure, closing)
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
