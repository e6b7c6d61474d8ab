# ==============================================================================
# powerdown_cal.py  figures of the bench with PD raised in calibration
# ==============================================================================

import sys

from . import measure, report
from .powerdown import recovery
from .waveforms import BenchError, at, read_values

COLUMNS = ["diff", "clk", "pd", "cal", "cal_done", "core_pd", "code4", "code3", "code2", "code1", "code0"]
SCHEDULE = ["t_pd", "t_step", "t_release", "lsb", "vdd"]
# core_pd and cal_done leave the logic on the same clock edge, in either order within the bridges' edges
SAME_EDGE = 2.5e-9


def figures(folder):
    schedule = read_values(folder / "schedule.txt", SCHEDULE)
    table, recovery_ns = recovery(folder, "powerdown_cal.txt", COLUMNS, schedule)
    time, half = table["time"], schedule["vdd"] / 2
    raised = schedule["t_pd"]

    if at(time, table["cal"], [raised])[0] < half:
        raise BenchError("PD rose outside the calibration, so the bench shows nothing")
    done = measure.first_rise(time, table["cal_done"], half, raised)
    if done is None:
        raise BenchError("cal_done never rose after PD")
    powered_down = measure.first_rise(time, table["core_pd"], half, raised)
    if powered_down is None:
        raise BenchError("the core never powered down")
    if powered_down > schedule["t_step"]:
        raise BenchError("the input stepped before the core powered down")

    early = (time >= raised) & (time < done - SAME_EDGE)
    return {"recovery_ns": recovery_ns,
            "core_pd_early": int((table["core_pd"][early] >= half).any()),
            "cal_done_ns": done * 1e9,
            "core_pd_delay_ns": (powered_down - done) * 1e9}


if __name__ == "__main__":
    sys.exit(report.main("powerdown_cal", figures, sys.argv))
