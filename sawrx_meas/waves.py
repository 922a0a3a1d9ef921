"""Reading ngspice wrdata files and finding threshold crossings."""

import csv
import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    """An input that can't be measured: missing, garbled or too short."""


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into {name: [values]}.

    names lists the columns that must be there, time first.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: holds {len(lines)} lines, too few for a waveform")
    header = [name.lower() for name in lines[0]]
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(header)})")
    columns = {name: [] for name in wanted}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(words)} fields, the header {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {' '.join(words)[:80]}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        for name in wanted:
            columns[name].append(values[header.index(name)])
    time = columns[wanted[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if direction * before < 0 <= direction * after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    """values at a moment inside the record, by linear interpolation."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"no sample at {moment:.4g} s: the record spans {time[0]:.4g} to {time[-1]:.4g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[low]
    share = (moment - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def supply_volts():
    """The corner's VDD, as signoff passes it to a post script."""
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        volts = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is {text!r}, not a voltage") from None
    if not 0.5 < volts < 2.0:
        raise MeasureError(f"SIGNOFF_VDD = {volts} V is outside any 1.2 V supply range")
    return volts


def run_folder():
    text = os.environ.get("SIGNOFF_DIR", "")
    if not text or not Path(text).is_dir():
        raise MeasureError(f"SIGNOFF_DIR is {text!r}, not a folder")
    return Path(text)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def fail(error):
    print(f"error: {error}", file=sys.stderr)
    return 1


def read_raw(path):
    """Read an ngspice ASCII raw file of one transient into {vector name in lower case: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.lower().startswith("no. variables:")).split(":")[1])
        points = int(next(line for line in lines if line.lower().startswith("no. points:")).split(":")[1])
        start = next(index for index, line in enumerate(lines) if line.lower().startswith("variables:"))
        values_at = next(index for index, line in enumerate(lines) if line.lower().startswith("values:"))
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ngspice ASCII raw file") from None
    names = [line.split()[1].lower() for line in lines[start + 1:start + 1 + count]]
    if len(names) != count or values_at != start + 1 + count:
        raise MeasureError(f"{path}: the variable list is cut off")
    numbers = " ".join(lines[values_at + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise MeasureError(f"{path}: holds {len(numbers)} numbers, {points * (count + 1)} expected")
    try:
        table = [float(word) for index, word in enumerate(numbers) if index % (count + 1)]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not points or not all(map(math.isfinite, table)):
        raise MeasureError(f"{path}: empty, or holds a value that is not finite")
    return {name: table[column::count] for column, name in enumerate(names)}


def write_table(path, header, rows):
    """A CSV file with one header line and the rows under it."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
