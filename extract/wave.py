"""Waveform reading and edge finding"""

import argparse
import sys
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform file or its contents cannot be used."""


class Waveform:
    """Columns of an ngspice wrdata file, keyed by vector name.

    The first column is the scale, time for a transient and frequency for an AC run.
    """

    def __init__(self, columns, source="waveform", scale="time"):
        self.columns = columns
        self.source = source
        self.scale = columns[scale]
        self.time = self.scale

    def __getitem__(self, name):
        return self.columns[name]

    def require(self, names):
        missing = [name for name in names if name not in self.columns]
        if missing:
            found = " ".join(self.columns)
            raise WaveformError(
                f"{self.source}: missing column(s) {' '.join(missing)} (found: {found})"
            )

    def threshold(self, fraction=0.5):
        """Logic threshold at every sample, a fraction of the vdd column."""
        return fraction * self.columns["vdd"]

    def edges(self, name, direction, fraction=0.5):
        """Times where a logic column crosses a fraction of vdd, half by default."""
        if not 0.0 < fraction < 1.0:
            raise ValueError(f"fraction must lie between 0 and 1, not {fraction!r}")
        return crossings(self.time, self.columns[name] - self.threshold(fraction), 0.0, direction)

    def at(self, name, times):
        return np.interp(times, self.time, self.columns[name])

    def high(self, name, times):
        """Logic level of a column at the given times."""
        return self.at(name, times) > np.interp(times, self.time, self.threshold())


def parse_wrdata(text, source="waveform", scale="time"):
    """Parse text written by wrdata with wr_singlescale and wr_vecnames set."""
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{source}: empty file")

    # Check the header
    _, names = lines[0]
    if names[0] != scale:
        raise WaveformError(
            f"{source}: first column is '{names[0]}', expected '{scale}' "
            "(write with wr_vecnames and wr_singlescale set)"
        )
    rows = lines[1:]
    if len(rows) < 2:
        raise WaveformError(f"{source}: {len(rows)} data row(s), need at least 2")

    # Check every row and field
    for number, fields in rows:
        if len(fields) != len(names):
            raise WaveformError(
                f"{source}: line {number} has {len(fields)} fields, "
                f"the header has {len(names)}"
            )
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for name, field in zip(names, fields):
                try:
                    float(field)
                except ValueError:
                    raise WaveformError(
                        f"{source}: line {number}, column {name}: '{field}' is not a number"
                    ) from None
        raise
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WaveformError(
            f"{source}: line {rows[row][0]}, column {names[column]}: "
            f"{data[row, column]} is not a finite number"
        )

    # Drop repeated columns, which must match their first copy
    columns = {}
    for index, name in enumerate(names):
        if name not in columns:
            columns[name] = data[:, index]
        elif not np.array_equal(columns[name], data[:, index]):
            raise WaveformError(f"{source}: column {name} appears twice with different values")

    # Check that the scale runs forward
    values = data[:, 0]
    backward = np.nonzero(np.diff(values) < 0)[0]
    if backward.size:
        raise WaveformError(f"{source}: {scale} runs backward at line {rows[backward[0] + 1][0]}")
    if values[-1] <= values[0]:
        raise WaveformError(f"{source}: {scale} does not advance")

    return Waveform(columns, source, scale)


def read_wrdata(path, required=(), scale="time"):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    wave = parse_wrdata(text, str(path), scale)
    wave.require(required)
    return wave


def crossings(time, values, level, direction):
    """Interpolated times where values cross level, rising or falling."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    offset = np.asarray(values, dtype=float) - level
    above = offset > 0
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = offset[index], offset[index + 1]
    fraction = start / (start - stop)
    return time[index] + fraction * (time[index + 1] - time[index])


def average(time, values, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(
            f"averaging window {start:.4g} to {stop:.4g} s lies outside the run"
        )
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return np.trapezoid(samples, points) / (stop - start)


def settled_from(samples, tolerance):
    """First index from which every sample lies within tolerance of the last."""
    outside = np.nonzero(np.abs(samples - samples[-1]) > tolerance)[0]
    return 0 if outside.size == 0 else outside[-1] + 1


def command_line(argv, name, description, columns, extract, report):
    """Read one wrdata file, print the report, and return the exit status."""
    parser = argparse.ArgumentParser(prog=f"python3 -m extract.{name}", description=description)
    parser.add_argument("file", help="wrdata file with columns " + " ".join(columns))
    arguments = parser.parse_args(argv)
    try:
        result = extract(read_wrdata(arguments.file, columns))
    except WaveformError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0
