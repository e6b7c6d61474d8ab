# ==============================================================================
# converter.py  figures of the converter bench
# ==============================================================================

import os
import sys

import numpy as np

from . import logic, measure, report
from .waveforms import BenchError, at, codes_at, read_table, read_values, rising_edges

# Clock edges from the comparator's sampling edge to the edge that puts its code out
LATENCY = 2
# Codes are read late in the cycle, after the logic's slowest output delay
CODE_DELAY = 4e-9
COLUMNS = ["diff", "clk", "pd", "cal", "ripple", "code4", "code3", "code2", "code1", "code0"]
SCHEDULE = ["t_ramp", "t_ramp_end", "t_mid", "t_rip_mid", "t_quarter", "t_rip_qtr", "t_release", "lsb", "vdd"]
# Source currents over the end of power-down; each pin counts with its magnitude
POWERDOWN_PARTS = {"pd_vdda_ua": "pd_vdda_a", "pd_vrefh_ua": "pd_vrefh_a", "pd_vrefl_ua": "pd_vrefl_a",
                   "pd_ibias_ua": "pd_ibias_a"}
RIPPLE_WINDOW = 55e-9


def sampled(folder):
    """Clock edges, the input in LSB at each, its code, and the bench's schedule."""
    table = read_table(folder / "converter.txt", COLUMNS)
    schedule = read_values(folder / "schedule.txt", SCHEDULE)
    time, half = table["time"], schedule["vdd"] / 2
    edges = rising_edges(time, table["clk"], half)
    edges = edges[edges + (LATENCY + 0.5) * 5e-9 < time[-1]]
    inputs = at(time, table["diff"], edges + 0.1e-9) / schedule["lsb"]
    bits = [table[name] for name in COLUMNS[5:]]
    codes = codes_at(time, bits, np.roll(edges, -LATENCY)[:-LATENCY] + CODE_DELAY, half)
    edges, inputs = edges[:-LATENCY], inputs[:-LATENCY]
    return time, table, schedule, edges, inputs, codes


def write_codes(path, edges, inputs, codes):
    lines = ["# sampling edge (ns)  input (LSB)  code"]
    lines += [f"{edge * 1e9:10.2f}  {value:8.3f}  {code:2d}" for edge, value, code in zip(edges, inputs, codes)]
    path.write_text("\n".join(lines) + "\n")


def figures(folder):
    time, table, schedule, edges, inputs, codes = sampled(folder)
    found = {}

    ramp = (edges >= schedule["t_ramp"]) & (edges <= schedule["t_ramp_end"])
    if ramp.sum() < 100:
        raise BenchError(f"the ramp holds {ramp.sum()} samples, fewer than 100")
    found["ramp_samples"] = int(ramp.sum())
    found["ramp_low_code"] = int(codes[ramp].min())
    found["ramp_high_code"] = int(codes[ramp].max())
    found["max_error_lsb"] = measure.max_error(inputs[ramp], codes[ramp])
    write_codes(folder / "codes.txt", edges, inputs, codes)

    shifts = []
    for level, start in (("mid", "t_rip_mid"), ("quarter", "t_rip_qtr")):
        settled = schedule["t_mid" if level == "mid" else "t_quarter"]
        reference = (edges > settled) & (edges < schedule[start])
        disturbed = (edges >= schedule[start]) & (edges < schedule[start] + RIPPLE_WINDOW)
        shift = measure.code_shift(codes[reference], codes[disturbed])
        found[f"ripple_shift_{level}_lsb"] = shift
        shifts.append(shift)
    found["ripple_shift_lsb"] = max(shifts)

    release = schedule["t_release"]
    output_edges = edges + LATENCY * 5e-9
    stepped = float(at(time, table["diff"], [release])[0]) / schedule["lsb"]
    recovery = measure.recovery_time(output_edges, codes, stepped, release)
    if recovery is None:
        raise BenchError("the code is still more than 1 LSB off at the end of the run")
    found["recovery_ns"] = recovery * 1e9

    log = read_values(folder / "run.log", list(POWERDOWN_PARTS.values()) + [f"trim_bit{n}" for n in range(32)])
    found.update({name: abs(log[current]) * 1e6 for name, current in POWERDOWN_PARTS.items()})
    found["pd_logic_ua"] = logic.leakage_ua(os.environ.get("SIGNOFF_PROCESS", "tt"), folder)
    found["powerdown_current_ua"] = sum(found[name] for name in POWERDOWN_PARTS) + found["pd_logic_ua"]

    bits = [int(log[f"trim_bit{n}"] > schedule["vdd"] / 2) for n in range(32)]
    trims = measure.trim_codes(bits)
    for preamp, trim in enumerate(trims):
        found[f"trim_p{preamp}"] = trim
    found["trim_spread"] = max(abs(trim - 8) for trim in trims)
    return found


if __name__ == "__main__":
    sys.exit(report.main("converter", figures, sys.argv))
