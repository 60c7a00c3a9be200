"""Delay, slew, charge and energy from ngspice waveforms."""

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


class Waves:
    """The columns of one wrdata file, by vector name."""

    def __init__(self, time, columns):
        self.time = time
        self.columns = columns

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"no vector {name}; have {sorted(self.columns)}")
        return self.columns[name]


def read_wrdata(path, names, scale="time", rows=None):
    """Read a file written with wr_singlescale and wr_vecnames; every named vector must be there.

    An operating point has no time scale, and ngspice names its first column after a node, so
    scale=None takes any first column."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: ngspice wrote no data")
    lines = path.read_text().splitlines()
    least = 2 if rows is None else rows
    if len(lines) < 1 + least:
        raise MeasureError(f"{path}: fewer than {least} data rows")
    if rows is not None and len(lines) != 1 + rows:
        raise MeasureError(f"{path}: {len(lines) - 1} data rows, expected {rows}")
    header = lines[0].split()
    wanted = [scale or (header[0].lower() if header else ""), *[name.lower() for name in names]]
    if [word.lower() for word in header] != wanted:
        raise MeasureError(f"{path}: columns {header}, expected {wanted}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values, expected {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if scale and (np.diff(time) <= 0).any():
        raise MeasureError(f"{path}: time does not increase")
    return Waves(time, {name: data[:, at + 1] for at, name in enumerate(wanted[1:])})


def crossing(time, values, level, rising):
    """The last time that values cross level in the given direction, interpolated."""
    above = values >= level if rising else values <= level
    changes = np.flatnonzero(~above[:-1] & above[1:])
    if changes.size == 0:
        raise MeasureError(f"never {'rises' if rising else 'falls'} through {level:.6g}")
    at = changes[-1]
    v0, v1 = values[at], values[at + 1]
    t0, t1 = time[at], time[at + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def delay(waves, source, output, vdd, input_rises, output_rises, input_share=0.5, output_share=0.5):
    start = crossing(waves.time, waves[source], input_share * vdd, input_rises)
    end = crossing(waves.time, waves[output], output_share * vdd, output_rises)
    return end - start


def slew(waves, output, vdd, rising, lower=0.2, upper=0.8):
    first = crossing(waves.time, waves[output], (lower if rising else upper) * vdd, rising)
    second = crossing(waves.time, waves[output], (upper if rising else lower) * vdd, rising)
    if second < first:
        raise MeasureError(f"{output} crosses its thresholds out of order")
    return second - first


def settled(waves, output, vdd, high, tolerance=0.01):
    """Whether the output ends within tolerance of its rail."""
    final = waves[output][-1]
    target = vdd if high else 0.0
    return bool(abs(final - target) <= tolerance * vdd)


def charge(time, current):
    """The charge that flowed, less the current still standing at the end."""
    standing = current - current[-1]
    return float(np.sum((standing[1:] + standing[:-1]) / 2 * np.diff(time)))


def delivered(waves, source):
    """Charge that a voltage source delivered into the circuit (ngspice counts it negative)."""
    return -charge(waves.time, waves[source])


def slowest(values):
    """The key with the greatest value; NaN is refused."""
    if not values:
        raise MeasureError("no side state to choose from")
    for key, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"state {key} has no finite value")
    return max(values, key=lambda key: values[key])
