"""Strict reader for ngspice wrdata files and checks on their sweeps."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ngspice writes every value with "% .8e"
NUMBER = re.compile(r"^-?\d\.\d+e[+-]\d{2,3}$")


class DataError(ValueError):
    """Raised for simulator output that is missing, malformed or unusable."""


@dataclass
class WrData:
    path: Path
    scale_name: str
    scale: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        return self.vectors[name.lower()]

    def __len__(self):
        return len(self.scale)


def read_wrdata(path, names, scale="frequency", complex_values=False, points=None):
    """Read a file written with wr_vecnames and wr_singlescale set.

    The header must list exactly the scale and then `names` in order. A complex
    vector takes two columns (real, imaginary) under the same name, and ngspice
    writes both names, so a complex file repeats each name once.
    """
    path = Path(path)
    label = path.name
    names = [vector.lower() for vector in names]
    if not path.is_file():
        raise DataError(f"{label}: file not found (did the simulation run and reach its wrdata?)")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise DataError(f"{label}: file is empty")

    # header
    lines = text.split("\n")
    header = lines[0].split()
    columns = [scale.lower()]
    for vector in names:
        columns += [vector, vector] if complex_values else [vector]
    if [word.lower() for word in header] != columns:
        found = " ".join(dict.fromkeys(word.lower() for word in header))
        raise DataError(f"{label}: header has {found!r}, expected {' '.join([scale.lower()] + names)!r}"
                        f"{' (complex)' if complex_values else ''} with wr_vecnames and wr_singlescale set")

    # rows
    # A file cut short mid-line has no final newline, which is how we tell a
    # truncated last number (still a valid float) from a complete one.
    if not text.endswith("\n"):
        raise DataError(f"{label}: last line is incomplete (file truncated)")
    rows = []
    for number, line in enumerate(lines[1:-1], start=2):
        words = line.split()
        if len(words) != len(columns):
            raise DataError(f"{label}: line {number} has {len(words)} columns, expected {len(columns)}")
        for word in words:
            if not NUMBER.match(word):
                raise DataError(f"{label}: line {number}: {word!r} is not a number")
        rows.append([float(word) for word in words])
    if not rows:
        raise DataError(f"{label}: header but no data")
    if points is not None and len(rows) != points:
        raise DataError(f"{label}: {len(rows)} data rows, expected {points}")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DataError(f"{label}: value out of range")
    if np.any(np.diff(table[:, 0]) < 0):
        raise DataError(f"{label}: {scale} is not increasing")

    vectors = {}
    for index, vector in enumerate(names):
        if complex_values:
            vectors[vector] = table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
        else:
            vectors[vector] = table[:, 1 + index]
    return WrData(path, scale.lower(), table[:, 0], vectors)


def check_sweep(frequency, start, stop, what="sweep"):
    """Check a frequency sweep covers start..stop and lost no point on the way.

    ngspice writes lin, dec and oct sweeps, whose steps are even on a linear or
    a log scale, so an uneven step means a missing row.
    """
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 2:
        raise DataError(f"{what}: fewer than two frequency points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise DataError(f"{what}: frequencies must be positive and strictly increasing")
    low, high = frequency[0], frequency[-1]
    if low > start * (1 + 1e-6) or high < stop * (1 - 1e-6):
        raise DataError(f"{what}: data span {low / 1e9:.6g} to {high / 1e9:.6g} GHz does not cover "
                        f"{start / 1e9:.6g} to {stop / 1e9:.6g} GHz")
    if len(frequency) > 2 and not (_even(np.diff(frequency)) or _even(np.diff(np.log(frequency)))):
        raise DataError(f"{what}: frequency steps are uneven (a row is missing)")


def _even(steps):
    return np.ptp(steps) <= 1e-4 * np.max(np.abs(steps))


def band_frequencies(frequency, low, high):
    """Grid points within low..high, with both band edges added where they are off the grid."""
    frequency = np.asarray(frequency, dtype=float)
    if not low < high:
        raise DataError(f"band {low} to {high} Hz is empty")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise DataError(f"data span {frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz does not "
                        f"cover the band {low / 1e9:.6g} to {high / 1e9:.6g} GHz")
    inside = frequency[(frequency > low * (1 + 1e-9)) & (frequency < high * (1 - 1e-9))]

    # an edge a rounding error outside the data is taken at the end point
    return np.concatenate(([max(low, frequency[0])], inside, [min(high, frequency[-1])]))


def decimal(value):
    """Plain decimal for a printed figure."""
    if not math.isfinite(value):
        raise DataError(f"figure is not finite ({value})")
    return f"{round(value, 4) + 0.0:.4f}"
