# ==============================================================================
# calibration.py  figures of the calibration bench
# ==============================================================================

import sys

import numpy as np

from . import measure, report
from .waveforms import BenchError, at, read_table, read_values, rising_edges

PREAMPS = 8
COLUMNS = ["diff", "clk"] + [f"therm{4 * m + 2}" for m in range(PREAMPS)]
SCHEDULE = ["t_probe", "t_window", "t_span", "lsb", "vdd"]
DECISION_DELAY = 3e-9


def figures(folder):
    table = read_table(folder / "calibration.txt", COLUMNS)
    schedule = read_values(folder / "schedule.txt", SCHEDULE)
    log = read_values(folder / "run.log", [f"trim_bit{n}" for n in range(32)])
    time, half, lsb = table["time"], schedule["vdd"] / 2, schedule["lsb"]
    edges = rising_edges(time, table["clk"], half)
    bits = [int(log[f"trim_bit{n}"] > half) for n in range(32)]
    codes = measure.trim_codes(bits)

    found, residuals, offsets = {}, [], []
    for m in range(PREAMPS):
        start = schedule["t_probe"] + m * schedule["t_window"]
        window = edges[(edges > start) & (edges < start + schedule["t_span"])]
        threshold = (4 * m - 14) * lsb
        inputs = at(time, table["diff"], window + 0.1e-9) - threshold
        decisions = (at(time, table[f"therm{4 * m + 2}"], window + DECISION_DELAY) > half).astype(int)
        if not decisions.any() or decisions.all():
            # No crossing in the window: the residual is at least the window's reach, printed as such.
            residual = inputs[-1] if not decisions.any() else inputs[0]
            print(f"calibration: P{m} does not cross within {inputs[0] * 1e3:.2f} to {inputs[-1] * 1e3:.2f} mV; "
                  "its residual is printed at the window's edge, a lower bound", file=sys.stderr)
        else:
            try:
                residual = measure.threshold_crossing(inputs, decisions)
            except ValueError as error:
                raise BenchError(f"preamp P{m}: {error}") from None
        offset = measure.offset_before_trim(residual, codes[m])
        found[f"trim_p{m}"] = codes[m]
        found[f"residual_p{m}_mv"] = residual * 1e3
        found[f"offset_p{m}_mv"] = offset * 1e3
        residuals.append(abs(residual))
        offsets.append(abs(offset))
    found["residual_offset_mv"] = max(residuals) * 1e3
    found["offset_before_trim_mv"] = max(offsets) * 1e3
    return found


if __name__ == "__main__":
    sys.exit(report.main("calibration", figures, sys.argv))
