# ==============================================================================
# input_switch.py  differential delay figures of the input_switch bench
# ==============================================================================

import sys

import numpy as np

from . import report
from .waveforms import BenchError, read_numbers

ELEMENTS = ["dbot", "p0", "p1", "p2", "p3", "p4", "p5", "p6", "p7", "dtop"]
RANGE_V = 0.5


def read_delays(path):
    """Levels in V and delays in ps (levels x elements) from the bench's diff_delay.txt."""
    data = read_numbers(path)
    if data.shape[1] != 1 + len(ELEMENTS) or data.shape[0] < 3:
        raise BenchError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                         f"expected {1 + len(ELEMENTS)} columns and 3 rows or more")
    levels, delays = data[:, 0], data[:, 1:]
    if np.any(np.diff(levels) <= 0):
        raise BenchError(f"{path} has levels that do not rise")
    if levels[0] > -RANGE_V + 1e-6 or levels[-1] < RANGE_V - 1e-6:
        raise BenchError(f"{path} covers {levels[0]:.3f} to {levels[-1]:.3f} V, not the input range")
    return levels, delays


def figures(folder):
    levels, delays = read_delays(folder / "diff_delay.txt")
    changes = delays.max(axis=0) - delays.min(axis=0)
    found = {f"diff_delay_change_{name}_ps": float(change) for name, change in zip(ELEMENTS, changes)}
    found["diff_delay_change_ps"] = float(changes.max())
    return found


if __name__ == "__main__":
    sys.exit(report.main("input_switch", figures, sys.argv))
