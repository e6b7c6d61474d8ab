# ==============================================================================
# power.py  figures of the power bench
# ==============================================================================

import sys

import numpy as np

from . import logic, measure, report
from .waveforms import BenchError, at, codes_at, read_table, read_values, rising_edges

THERMOMETER = [f"therm{n}" for n in range(1, 32)]
COLUMNS = ["clk", "code4", "code3", "code2", "code1", "code0"] + THERMOMETER
SCHEDULE = ["t_start", "samples", "cycles", "lsb", "vdd"]
CURRENTS = ["vdda_a", "vrefh_a", "vrefl_a", "ibias_a", "ibias_v"]
VREFH_V, VREFL_V = 1.25, 0.75
DECISION_DELAY = 3e-9
MIN_CODE_SPAN = 16


def toggle_rate(decisions):
    """Mean toggles a clock of each thermometer bit, decisions given as samples x bits."""
    decisions = np.asarray(decisions, dtype=int)
    if decisions.shape[0] < 2:
        raise ValueError("a toggle rate needs two samples or more")
    return float(np.abs(np.diff(decisions, axis=0)).mean())


def record(table, edges, start, count, half):
    """Sampling edges of the record that starts after 'start', and the codes that they gave."""
    edges, latency = edges[edges > start], measure.OUTPUT_LATENCY
    if edges.size < count + latency:
        raise BenchError(f"the record after {start * 1e9:.1f} ns holds {edges.size} clock edges, "
                         f"fewer than {count + latency}")
    samples, outputs = edges[:count], edges[latency:count + latency]
    bits = [table[name] for name in COLUMNS[1:6]]
    codes = codes_at(table["time"], bits, outputs + measure.OUTPUT_READ_DELAY, half)
    return samples, codes


def figures(folder):
    table = read_table(folder / "power.txt", COLUMNS)
    schedule = read_values(folder / "schedule.txt", SCHEDULE)
    log = read_values(folder / "run.log", CURRENTS)
    time, half = table["time"], schedule["vdd"] / 2
    count, cycles = int(schedule["samples"]), int(schedule["cycles"])

    edges = rising_edges(time, table["clk"], half)
    samples, codes = record(table, edges, schedule["t_start"], count, half)
    decisions = np.stack([at(time, table[name], samples + DECISION_DELAY) > half for name in THERMOMETER], axis=1)

    # Power that each source delivers; the bias source pushes its current into the pin
    found = {"vdda_mw": -schedule["vdd"] * log["vdda_a"] * 1e3, "vrefh_mw": -VREFH_V * log["vrefh_a"] * 1e3,
             "vrefl_mw": -VREFL_V * log["vrefl_a"] * 1e3, "ibias_mw": log["ibias_v"] * log["ibias_a"] * 1e3}
    found["analog_mw"] = sum(found.values())
    found["code_low"], found["code_high"] = int(codes.min()), int(codes.max())
    # A logic that never ran leaves CODE at 0, whose spectrum has no noise at all
    if found["code_high"] - found["code_low"] < MIN_CODE_SPAN:
        raise BenchError(f"the record spans codes {found['code_low']} to {found['code_high']} only")
    found["sndr_db"] = measure.sndr_db(codes, cycles)
    found["amplitude_lsb"] = measure.tone_amplitude(codes, cycles)
    found["hd2_dbc"] = measure.harmonic_dbc(codes, cycles, 2)
    found["hd3_dbc"] = measure.harmonic_dbc(codes, cycles, 3)
    found["therm_toggle_rate"] = toggle_rate(decisions)
    found["logic_mw"] = logic.power_mw(found["therm_toggle_rate"], folder)
    found["total_mw"] = found["analog_mw"] + found["logic_mw"]
    return found


if __name__ == "__main__":
    sys.exit(report.main("power", figures, sys.argv))
