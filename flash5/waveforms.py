# ==============================================================================
# waveforms.py  reading ngspice output and sampling it at clock edges
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    """A bench's output is missing or cannot be read, so no figure can be given."""


def read_numbers(path):
    """A whitespace table of finite numbers as a 2-D array."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is not a table of numbers: {error}") from None
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds values that are not finite")
    return data


def read_table(path, names):
    """The columns of an ngspice wrdata file as {name: array}, with 'time' first.

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns."""
    data = read_numbers(path)
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise BenchError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, expected {2 * len(names)} columns")
    table = {"time": data[:, 0]}
    table.update({name: data[:, 2 * index + 1] for index, name in enumerate(names)})
    if np.any(np.diff(table["time"]) <= 0):
        raise BenchError(f"{path} has a time column that does not rise")
    return table


def printed_pairs(path):
    """The (name, number) pairs of the 'name = number' lines of a file, in file order, names in lower case."""
    for line in Path(path).read_text(errors="replace").splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", line)
        if match:
            yield match[1].lower(), float(match[2])


def read_values(path, names=None):
    """The 'name = number' lines of an ngspice log or print file, as {name: float}.

    A name given in names that is missing or not a number raises BenchError."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    found = dict(printed_pairs(path))
    for name in names or ():
        if name.lower() not in found or not math.isfinite(found[name.lower()]):
            raise BenchError(f"{path} gives no value for {name}")
    return found


def rising_edges(time, signal, level):
    """Times at which signal rises through level, interpolated between points."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise BenchError("the clock never rises")
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def at(time, signal, moments):
    """Signal at the given moments, linearly interpolated. Moments outside the run raise BenchError."""
    moments = np.asarray(moments, dtype=float)
    if moments.size and (moments.min() < time[0] or moments.max() > time[-1]):
        raise BenchError("a sampling moment lies outside the run")
    return np.interp(moments, time, signal)


def codes_at(time, bits, moments, level):
    """Binary codes read from bit waveforms (most significant first) at the given moments."""
    code = np.zeros(len(np.atleast_1d(moments)), dtype=int)
    for bit in bits:
        code = 2 * code + (at(time, bit, moments) > level)
    return code
