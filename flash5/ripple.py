# ==============================================================================
# ripple.py  figures of the ripple bench
# ==============================================================================

import sys

from . import measure, report
from .waveforms import BenchError, read_table, read_values

COLUMNS = ["diff", "clk", "ripple", "code4", "code3", "code2", "code1", "code0"]
SCHEDULE = ["t_settle", "t_rip_mid", "t_quarter", "t_rip_qtr", "lsb", "vdd"]
# One ripple period and the clock after its last edge
RIPPLE_WINDOW = 55e-9
RIPPLE_SAMPLES = 10
REFERENCE_SAMPLES = 4
RIPPLE_MIN_VPP = 0.04


def figures(folder):
    table = read_table(folder / "ripple.txt", COLUMNS)
    schedule = read_values(folder / "schedule.txt", SCHEDULE)
    edges, _, codes, _ = measure.clocked_codes(table, schedule)

    # A level's reference starts one clock after its input step
    levels = {"mid": (schedule["t_settle"], schedule["t_rip_mid"]),
              "quarter": (schedule["t_quarter"] + measure.CLOCK_PERIOD, schedule["t_rip_qtr"])}
    found = {}
    for level, (settled, start) in levels.items():
        reference = (edges >= settled) & (edges < start)
        disturbed = (edges >= start) & (edges < start + RIPPLE_WINDOW)
        if reference.sum() < REFERENCE_SAMPLES or disturbed.sum() < RIPPLE_SAMPLES:
            raise BenchError(f"the {level} level holds {reference.sum()} reference and {disturbed.sum()} "
                             f"rippled codes, fewer than {REFERENCE_SAMPLES} and {RIPPLE_SAMPLES}")
        window = (table["time"] >= start) & (table["time"] < start + RIPPLE_WINDOW)
        swing = table["ripple"][window].max() - table["ripple"][window].min()
        if swing < RIPPLE_MIN_VPP:
            raise BenchError(f"the supply at the {level} level swings {swing * 1e3:.1f} mVpp, not the ripple")
        found[f"shift_{level}_lsb"] = measure.code_shift(codes[reference], codes[disturbed])
    found["shift_lsb"] = max(found.values())
    return found


if __name__ == "__main__":
    sys.exit(report.main("ripple", figures, sys.argv))
