# ==============================================================================
# boost.py  figures of the boost bench
# ==============================================================================

import sys

import numpy as np

from . import measure, report
from .waveforms import BenchError, read_table, read_values

COLUMNS = ["vgate", "supply_current"]
SCHEDULE = ["t_cal", "t_normal", "t_pd", "t_release", "v_assumed"]
SETTLED_WINDOW = 40e-9
REACHED = 0.9


def first_reach(time, signal, level, start):
    """Time after start until signal first stands at or above level, or BenchError if it never does."""
    if np.interp(start, time, signal) >= level:
        return 0.0
    moment = measure.first_rise(time, signal, level, start)
    if moment is None:
        raise BenchError(f"the gate never reaches {level:.3f} V after {start * 1e9:.1f} ns")
    return moment - start


def figures(folder):
    table = read_table(folder / "boost.txt", COLUMNS)
    schedule = read_values(folder / "schedule.txt", SCHEDULE)
    time, gate = table["time"], table["vgate"]
    t_cal, t_normal, t_pd, t_release = (schedule[name] for name in SCHEDULE[:4])
    if not 0 < t_cal < t_normal < t_pd < t_release < time[-1]:
        raise BenchError("the schedule's events are out of order or outside the run")

    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (table["supply_current"][1:] + table["supply_current"][:-1]) / 2)])
    settled = (time >= t_cal - SETTLED_WINDOW) & (time < t_cal)
    level = float(gate[settled].mean())
    opened = (time >= t_cal + 20e-9) & (time < t_normal)
    found = {"level_v": level, "headroom_mv": 1e3 * (level - schedule["v_assumed"]),
             "ripple_mv": 1e3 * float(np.ptp(gate[settled])),
             "start_ns": 1e9 * first_reach(time, gate, REACHED * level, 0.0),
             "calibration_gate_v": float(gate[opened].max()),
             "calibration_exit_ns": 1e9 * first_reach(time, gate, REACHED * level, t_normal),
             "powerdown_droop_mv": 1e3 * (level - float(np.interp(t_release, time, gate))),
             "release_ns": 1e9 * first_reach(time, gate, REACHED * level, t_release),
             "supply_ua": -1e6 * measure.average_current(time, charge, t_cal - SETTLED_WINDOW, t_cal),
             "powerdown_supply_ua": -1e6 * measure.average_current(time, charge, t_release - SETTLED_WINDOW, t_release)}
    return found


if __name__ == "__main__":
    sys.exit(report.main("boost", figures, sys.argv))
