# ==============================================================================
# test_ripple.py  ripple bench figures from synthetic runs
# ==============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from flash5 import ripple
from flash5.waveforms import BenchError

VDD, LSB, PERIOD, STEP = 1.8, 31.25e-3, 5e-9, 0.05e-9
SCHEDULE = dict(t_settle=120e-9, t_rip_mid=160e-9, t_quarter=217.5e-9, t_rip_qtr=255e-9, lsb=LSB, vdd=VDD)
STOP = 325e-9
CASES = Path(__file__).parent / "cases"


def ripple_run(folder, disturb=None, swing=0.025):
    """An ideal converter on the bench's two levels; disturb(edge, code) may change the code sampled at an edge."""
    time = np.arange(0, STOP, STEP)
    diff = np.where(time < SCHEDULE["t_quarter"], 0.5 * LSB, -7.5 * LSB)
    clock = np.where(((time - 1e-9) % PERIOD) < PERIOD / 2, VDD, 0.0)
    supply = np.full_like(time, VDD)
    for start in (SCHEDULE["t_rip_mid"], SCHEDULE["t_rip_qtr"]):
        supply += np.where((time >= start) & (time < start + 25e-9), swing, 0.0)
        supply -= np.where((time >= start + 25e-9) & (time < start + 50e-9), swing, 0.0)

    edges = 1e-9 + PERIOD * np.arange(int(STOP / PERIOD))
    codes = np.clip(np.floor(np.interp(edges + 0.1e-9, time, diff) / LSB + 16), 0, 31).astype(int)
    if disturb:
        codes = np.array([disturb(edge, code) for edge, code in zip(edges, codes)])
    held = np.zeros_like(time, dtype=int)
    for index, code in enumerate(codes[:-2]):
        held[time >= edges[index + 2] + 0.7e-9] = code
    bits = [np.where((held >> bit) & 1, VDD, 0.0) for bit in (4, 3, 2, 1, 0)]

    columns = [diff, clock, supply] + bits
    np.savetxt(folder / "ripple.txt", np.column_stack([part for column in columns for part in (time, column)]),
               fmt="%.9e")
    (folder / "schedule.txt").write_text("".join(f"{name} = {value:.9e}\n" for name, value in SCHEDULE.items()))


def shifted(start, stop, by):
    return lambda edge, code: code + by if start < edge < stop else code


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_converter_has_no_shift(tmp_path):
    ripple_run(tmp_path)
    assert ripple.figures(tmp_path) == {"shift_mid_lsb": 0, "shift_quarter_lsb": 0, "shift_lsb": 0}


def test_shift_at_quarter_scale_only(tmp_path):
    ripple_run(tmp_path, shifted(280e-9, 290e-9, -2))
    found = ripple.figures(tmp_path)
    assert (found["shift_mid_lsb"], found["shift_quarter_lsb"], found["shift_lsb"]) == (0, 2, 2)


def test_shift_at_mid_scale_only(tmp_path):
    ripple_run(tmp_path, shifted(170e-9, 180e-9, 2))
    found = ripple.figures(tmp_path)
    assert (found["shift_mid_lsb"], found["shift_quarter_lsb"], found["shift_lsb"]) == (2, 0, 2)


@pytest.mark.parametrize("mid, quarter", [(2, 1), (1, 2)])
def test_worst_level_in_either_order(tmp_path, mid, quarter):
    ripple_run(tmp_path, lambda edge, code: shifted(170e-9, 180e-9, mid)(edge, shifted(260e-9, 270e-9, quarter)(edge, code)))
    found = ripple.figures(tmp_path)
    assert (found["shift_mid_lsb"], found["shift_quarter_lsb"], found["shift_lsb"]) == (mid, quarter, 2)


def test_codes_outside_the_ripple_do_not_count(tmp_path):
    # Samples one clock before each ripple and one after its window belong to neither
    ripple_run(tmp_path, lambda edge, code: code + 3 if round((edge - 1e-9) / PERIOD) in (31, 43, 50) else code)
    assert ripple.figures(tmp_path)["shift_lsb"] == 0


def test_shift_on_the_first_rippled_sample(tmp_path):
    ripple_run(tmp_path, lambda edge, code: code + 3 if round((edge - 1e-9) / PERIOD) == 32 else code)
    assert ripple.figures(tmp_path)["shift_mid_lsb"] == 3


# ------------------------------------------------------------------------------
# Runs that cannot be judged
# ------------------------------------------------------------------------------

def test_missing_ripple_fails(tmp_path):
    ripple_run(tmp_path, swing=0.005)
    with pytest.raises(BenchError):
        ripple.figures(tmp_path)


def test_missing_and_garbled_files_fail(tmp_path):
    ripple_run(tmp_path)
    (tmp_path / "schedule.txt").write_text("t_settle = 120e-9\n")
    with pytest.raises(BenchError):
        ripple.figures(tmp_path)
    ripple_run(tmp_path)
    shutil.copy(CASES / "garbled_table.txt", tmp_path / "ripple.txt")
    with pytest.raises(BenchError):
        ripple.figures(tmp_path)
    (tmp_path / "ripple.txt").unlink()
    with pytest.raises(BenchError):
        ripple.figures(tmp_path)
