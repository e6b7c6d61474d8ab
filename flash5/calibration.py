# ==============================================================================
# calibration.py  figures of the calibration bench
# ==============================================================================

import sys

import numpy as np

from . import measure, report
from .waveforms import BenchError, at, read_table, read_values, rising_edges

PREAMPS = 8
COLUMNS = ["diff", "clk", "cal"] + [f"therm{4 * m + 2}" for m in range(PREAMPS)]
SCHEDULE = ["t_probe", "t_window", "lsb", "vdd"]
# Two clocks settle the jump into a window before its first level is decided
SETTLING = 2.4 * measure.CLOCK_PERIOD
# The input is read just before the deciding edge and the SR latch just before the next one
INPUT_LEAD = 0.3e-9
DECISION_DELAY = 4.5e-9


def probe(table, schedule, edges, preamp):
    """Input relative to the preamp's threshold and its comparator's decision at each edge of its window."""
    start = schedule["t_probe"] + preamp * schedule["t_window"]
    window = edges[(edges > start + SETTLING) & (edges < start + schedule["t_window"])]
    if window.size < 4:
        raise BenchError(f"preamp P{preamp}: its window holds {window.size} clock edges")
    threshold = (4 * preamp - 14) * schedule["lsb"]
    inputs = at(table["time"], table["diff"], window - INPUT_LEAD) - threshold
    decisions = at(table["time"], table[f"therm{4 * preamp + 2}"], window + DECISION_DELAY) > schedule["vdd"] / 2
    return inputs, decisions.astype(int)


def residual(inputs, decisions, preamp):
    """Crossing of the comparator in its window; without one, the window's edge as a lower bound."""
    if decisions.any() and not decisions.all():
        try:
            return measure.threshold_crossing(inputs, decisions)
        except ValueError as error:
            raise BenchError(f"preamp P{preamp}: {error}") from None
    edge = inputs[-1] if not decisions.any() else inputs[0]
    print(f"calibration: P{preamp} does not cross within {inputs[0] * 1e3:.2f} to {inputs[-1] * 1e3:.2f} mV; "
          "its residual is printed at the window's edge, a lower bound", file=sys.stderr)
    return edge


def figures(folder):
    table = read_table(folder / "calibration.txt", COLUMNS)
    schedule = read_values(folder / "schedule.txt", SCHEDULE)
    log = read_values(folder / "run.log", [f"trim_bit{n}" for n in range(32)])
    half = schedule["vdd"] / 2
    edges = rising_edges(table["time"], table["clk"], half)
    probed = edges[edges > schedule["t_probe"]]
    if np.any(at(table["time"], table["cal"], probed) > half):
        raise BenchError("calibration mode is still on during the probe")
    codes = measure.trim_codes([int(log[f"trim_bit{n}"] > half) for n in range(32)])

    found, residuals, offsets, gaps = {}, [], [], []
    for m in range(PREAMPS):
        inputs, decisions = probe(table, schedule, edges, m)
        left = residual(inputs, decisions, m)
        offset = measure.offset_before_trim(left, codes[m])
        # The search saw the offset only to within half a trim step of this value.
        seen = measure.offset_before_trim(0.0, codes[m])
        found[f"trim_p{m}"] = codes[m]
        found[f"residual_p{m}_mv"] = left * 1e3
        found[f"offset_p{m}_mv"] = offset * 1e3
        found[f"offset_cal_p{m}_mv"] = seen * 1e3
        residuals.append(abs(left))
        offsets.append(abs(offset))
        gaps.append(max(0.0, abs(offset - seen) - measure.TRIM_STEP_V / 2))
    found["residual_offset_mv"] = max(residuals) * 1e3
    found["offset_before_trim_mv"] = max(offsets) * 1e3
    found["mode_difference_mv"] = max(gaps) * 1e3
    return found


if __name__ == "__main__":
    sys.exit(report.main("calibration", figures, sys.argv))
