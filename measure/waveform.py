# ----------------------------------------------------------------------------
# waveform.py - reading ngspice output and finding edges
# ----------------------------------------------------------------------------
import math
import re


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as {name: list}, with 'time' first."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")

    columns = {name: [] for name in ["time"] + list(names)}
    width = 2 * len(names)
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        if any(math.isnan(value) for value in values):
            raise MeasureError(f"{path}:{number}: nan")
        columns["time"].append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])

    if len(columns["time"]) < 2:
        raise MeasureError(f"{path}: no data")
    if any(b <= a for a, b in zip(columns["time"], columns["time"][1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def crossings(time, values, level, rising=True):
    """Interpolated times at which values cross level in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    """Linear interpolation of values at moment, inside the record only."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the record")
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def peak(time, values, start, stop):
    inside = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if not inside:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return max(inside)


_HIT = re.compile(r"hit\(\s*([0-9.]+)\s*,\s*([0-9.]+)\s*u\s*\)")


def hits_in_deck(text):
    """(charge in fC, time in s) of every hit() term of a deck, in time order."""
    found = [(float(charge), float(moment) * 1e-6) for charge, moment in _HIT.findall(text)]
    if not found:
        raise MeasureError("the deck has no hit() terms")
    return sorted(found, key=lambda hit: hit[1])


def figure_in_log(text, name):
    """The last value that a deck echoed as 'name = number'."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not values:
        raise MeasureError(f"the log has no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise MeasureError(f"{name} is not a number: {values[-1]}")
