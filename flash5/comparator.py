# ==============================================================================
# comparator.py  figures of the comparator bench
# ==============================================================================

import sys

import numpy as np

from . import measure, report
from .waveforms import BenchError, at, read_table, read_values, rising_edges

COLUMNS = ["diff", "clk", "decision", "plus", "minus"]
SCHEDULE = ["t_ramp", "t_span", "v_centre", "vdd"]
DECISION_DELAY = 3e-9
# Read the comparator input just before the edge, clear of the latch's kick-back
INPUT_LEAD = 0.05e-9


def preamp_gain(inputs, outputs):
    """Slope of the comparator input against the converter input, by least squares."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if inputs.size < 3 or np.ptp(inputs) == 0:
        raise ValueError("a gain needs three distinct inputs or more")
    return float(np.polyfit(inputs, outputs, 1)[0])


def figures(folder):
    table = read_table(folder / "comparator.txt", COLUMNS)
    schedule = read_values(folder / "schedule.txt", SCHEDULE)
    time, half = table["time"], schedule["vdd"] / 2
    edges = rising_edges(time, table["clk"], half)
    edges = edges[(edges > schedule["t_ramp"]) & (edges < schedule["t_ramp"] + schedule["t_span"])]

    inputs = at(time, table["diff"], edges - INPUT_LEAD)
    at_comparator = at(time, table["plus"] - table["minus"], edges - INPUT_LEAD)
    decisions = (at(time, table["decision"], edges + DECISION_DELAY) > half).astype(int)
    if not decisions.any() or decisions.all():
        raise BenchError("the comparator does not switch within the ramp")

    own_offset = measure.threshold_crossing(at_comparator, decisions)
    near = np.abs(at_comparator - own_offset) < 0.1
    gain = preamp_gain(inputs[near], at_comparator[near])
    if gain <= 0:
        raise BenchError(f"the preamp gain reads {gain:.3g}, so the chain is inverted")
    return {"comparator_offset_mv": own_offset * 1e3, "preamp_gain": gain,
            "offset_referred_mv": own_offset / gain * 1e3}


if __name__ == "__main__":
    sys.exit(report.main("comparator", figures, sys.argv))
