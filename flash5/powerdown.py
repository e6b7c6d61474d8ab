# ==============================================================================
# powerdown.py  figures of the powerdown bench
# ==============================================================================

import os
import sys

from . import logic, measure, report
from .waveforms import BenchError, at, read_table, read_values

COLUMNS = ["diff", "clk", "pd", "core_pd", "code4", "code3", "code2", "code1", "code0"]
SCHEDULE = ["t_pd", "t_step", "t_release", "t_window", "c_meter", "lsb", "vdd"]
# Source currents of the pins, each counted with its magnitude
SOURCES = ["vdda", "vrefh", "vrefl", "ibias"]
# VDDA branches of the analog core, positive into the block
BLOCKS = ["ladder", "bias", "gain_loop", "clock_driver", "slices", "dummies"]
METERS = SOURCES + BLOCKS


def recovery(folder, name, columns, schedule):
    """Time in ns from PD release until every later code lies within 1 LSB of the stepped input."""
    table = read_table(folder / name, columns)
    time = table["time"]
    _, _, codes, outputs = measure.clocked_codes(table, schedule)
    release = schedule["t_release"]
    stepped = float(at(time, table["diff"], [release])[0]) / schedule["lsb"]
    found = measure.recovery_time(outputs, codes, stepped, release)
    if found is None:
        raise BenchError("the code is still more than 1 LSB off at the end of the run")
    return table, found * 1e9


def supply_currents(folder, schedule):
    """Source and block currents in uA over the last window of power-down, and the analog sums of the last two."""
    table = read_table(folder / "charges.txt", METERS)
    release, window = schedule["t_release"], schedule["t_window"]
    if release - 2 * window <= schedule["t_step"]:
        raise BenchError("the current windows reach back before the input step, where the meters start")

    def averages(start):
        return {name: measure.average_current(table["time"], table[name] * schedule["c_meter"], start,
                                              start + window) * 1e6
                for name in METERS}

    early, late = averages(release - 2 * window), averages(release - window)
    found = {f"current_{name}_ua": abs(late[name]) for name in SOURCES}
    found.update({f"current_block_{name}_ua": late[name] for name in BLOCKS})
    found["current_analog_early_ua"] = sum(abs(early[name]) for name in SOURCES)
    found["current_analog_ua"] = sum(abs(late[name]) for name in SOURCES)
    found["current_change_pct"] = measure.relative_change_pct(found["current_analog_early_ua"],
                                                              found["current_analog_ua"])
    return found


def figures(folder):
    schedule = read_values(folder / "schedule.txt", SCHEDULE)
    process = os.environ.get("SIGNOFF_PROCESS")
    if not process:
        raise BenchError("SIGNOFF_PROCESS is not set, so no Liberty can be chosen for the logic's leakage")

    table, recovery_ns = recovery(folder, "powerdown.txt", COLUMNS, schedule)
    time = table["time"]
    held = (time >= schedule["t_step"]) & (time < schedule["t_release"] - 1e-9)
    if not held.any() or table["core_pd"][held].min() < schedule["vdd"] / 2:
        raise BenchError("the core was not powered down from the input step to the release")

    found = {"recovery_ns": recovery_ns}
    found.update(supply_currents(folder, schedule))
    found["current_logic_ua"] = logic.leakage_ua(process, folder)
    found["current_ua"] = found["current_analog_ua"] + found["current_logic_ua"]
    return found


if __name__ == "__main__":
    sys.exit(report.main("powerdown", figures, sys.argv))
