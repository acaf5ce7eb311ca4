# ----------------------------------------------------------------------------
# spread.py - threshold sigma of a mismatch run, by sample folder
# ----------------------------------------------------------------------------
"""Reads the sample folders of one `signoff sim` mismatch run of the
threshold bench and prints the sigma of thr_mv and of o1_offset_mv.

    python3 -m measure.spread RUN_FOLDER [RUN_FOLDER ...]

A sample whose operating point fell back to the transient op, or that
printed no thr_mv, is counted apart and left out of the sigma.
"""
import pathlib
import re
import statistics
import sys

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def read_sample(log_text):
    figures = {name: float(value) for name, value in FIGURE.findall(log_text)}
    fallback = "Transient op started" in log_text
    return figures, fallback


def summarise(samples):
    """samples: list of (figures, fallback). Returns a dict of results."""
    good = [figures for figures, fallback in samples
            if not fallback and "thr_mv" in figures]
    result = {"samples": len(samples), "failed": len(samples) - len(good)}
    for name in ("thr_mv", "o1_offset_mv"):
        values = [figures[name] for figures in good if name in figures]
        if len(values) >= 2:
            result[name] = (statistics.mean(values), statistics.stdev(values))
    return result


def main(folders):
    if not folders:
        sys.exit(__doc__)
    for folder in map(pathlib.Path, folders):
        logs = sorted(folder.glob("**/*_sample_*/run.log"))
        if not logs:
            sys.exit(f"spread: no sample logs under {folder}")
        result = summarise([read_sample(log.read_text(errors="replace"))
                            for log in logs])
        if "thr_mv" not in result:
            sys.exit(f"spread: fewer than two good samples under {folder}")
        mean, sigma = result["thr_mv"]
        o1_sigma = result.get("o1_offset_mv", (0.0, float("nan")))[1]
        print(f"{folder.name}: thr_mv mean {mean:.2f} sigma {sigma:.3f} mV, "
              f"o1_offset sigma {o1_sigma:.3f} mV, "
              f"{result['failed']} of {result['samples']} samples failed")


if __name__ == "__main__":
    main(sys.argv[1:])
