# ==============================================================================
# converter.py  figures of the converter bench
# ==============================================================================

import sys

import numpy as np

from . import measure, report
from .waveforms import BenchError, at, read_table, read_values

COLUMNS = ["diff", "clk", "cal", "code4", "code3", "code2", "code1", "code0"]
TRACE = ["cal", "core_pd", "cal_done", "vtail"] + [f"trim{n}" for n in range(32)]
SCHEDULE = ["t_ramp", "t_ramp_end", "lsb", "vdd"]


def sampled(folder):
    """Clock edges, the input in LSB at each, its code, and the bench's schedule."""
    table = read_table(folder / "converter.txt", COLUMNS)
    schedule = read_values(folder / "schedule.txt", SCHEDULE)
    edges, inputs, codes, _ = measure.clocked_codes(table, schedule)
    return table["time"], table, schedule, edges, inputs, codes


def write_codes(path, edges, inputs, codes):
    lines = ["# sampling edge (ns)  input (LSB)  code"]
    lines += [f"{edge * 1e9:10.2f}  {value:8.3f}  {code:2d}" for edge, value, code in zip(edges, inputs, codes)]
    path.write_text("\n".join(lines) + "\n")


def calibration_end(folder, schedule):
    """Time at which cal_done rises, from the calibration trace; it must rise before the ramp."""
    trace = read_table(folder / "calibration_trace.txt", TRACE)
    half = schedule["vdd"] / 2
    done = trace["cal_done"] > half
    if not done.any():
        raise BenchError("cal_done never rises")
    first = int(np.argmax(done))
    if not done[first:].all():
        raise BenchError("cal_done falls again after the calibration")
    end = float(trace["time"][first])
    if end >= schedule["t_ramp"]:
        raise BenchError(f"the calibration ends at {end * 1e9:.1f} ns, after the ramp has started")
    return end


def figures(folder):
    time, table, schedule, edges, inputs, codes = sampled(folder)
    found = {}

    ramp = (edges >= schedule["t_ramp"]) & (edges <= schedule["t_ramp_end"])
    if ramp.sum() < 100:
        raise BenchError(f"the ramp holds {ramp.sum()} samples, fewer than 100")
    if np.any(at(time, table["cal"], edges[ramp]) > schedule["vdd"] / 2):
        raise BenchError("calibration mode is still on during the ramp")
    found["ramp_samples"] = int(ramp.sum())
    found["ramp_low_code"] = int(codes[ramp].min())
    found["ramp_high_code"] = int(codes[ramp].max())
    found["max_error_lsb"] = measure.max_error(inputs[ramp], codes[ramp])
    write_codes(folder / "codes.txt", edges, inputs, codes)

    found["cal_done_ns"] = calibration_end(folder, schedule) * 1e9
    log = read_values(folder / "run.log", [f"trim_bit{n}" for n in range(32)])
    bits = [int(log[f"trim_bit{n}"] > schedule["vdd"] / 2) for n in range(32)]
    trims = measure.trim_codes(bits)
    for preamp, trim in enumerate(trims):
        found[f"trim_p{preamp}"] = trim
    found["trim_spread"] = max(abs(trim - 8) for trim in trims)
    return found


if __name__ == "__main__":
    sys.exit(report.main("converter", figures, sys.argv))
