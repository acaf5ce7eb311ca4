# ----------------------------------------------------------------------------
# flow.py - routing violations and slacks of the disc_ctrl flow
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys

from measure.waveform import MeasureError

DESIGN = "ihp-sg13g2/disc_ctrl/base"
CORNERS = ["slow", "fast"]


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")


def report_violations(text):
    """Violations listed in the detailed router's DRC report."""
    return sum(1 for line in text.split("\n") if line.startswith("violation type:"))


def log_violations(text):
    """The router's last count of violations in its log."""
    counts = re.findall(r"Number of violations = (\S+?)\.?$", text, re.MULTILINE)
    if not counts:
        raise MeasureError("the route log has no count of violations")
    if not counts[-1].isdigit():
        raise MeasureError(f"unparsed count of violations '{counts[-1]}'")
    return int(counts[-1])


def route_violations(report_text, log_text):
    return max(report_violations(report_text), log_violations(log_text))


def read_slacks(text):
    """Worst setup and hold slack in ns from one corner's report_worst_slack."""
    slacks = {}
    for kind in ("max", "min"):
        lines = re.findall(rf"^worst slack {kind} (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise MeasureError(f"{len(lines)} lines of worst slack {kind}, expected 1")
        try:
            value = float(lines[0])
        except ValueError:
            raise MeasureError(f"unparsed slack '{lines[0]}'")
        if not math.isfinite(value):
            raise MeasureError(f"no constrained path for {kind} slack ({lines[0]})")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def figures(work):
    reports = os.path.join(work, "reports", DESIGN)
    logs = os.path.join(work, "logs", DESIGN)
    result = {"route_violations": route_violations(
        read_text(os.path.join(reports, "5_route_drc.rpt")),
        read_text(os.path.join(logs, "5_2_route.log")))}
    for corner in CORNERS:
        setup, hold = read_slacks(read_text(os.path.join(work, f"slack_{corner}.log")))
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", "build")
    work = os.path.abspath(os.path.join(folder, "flow"))
    try:
        ran = subprocess.run(["bash", "flow/run.sh", work])
        if ran.returncode != 0:
            raise MeasureError(f"flow/run.sh stopped with exit code {ran.returncode}")
        result = figures(work)
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"flow measure failed: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {result.pop('route_violations')}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
