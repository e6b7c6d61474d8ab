# ==============================================================================
# test_power.py  power bench figures from synthetic two-tone runs
# ==============================================================================

import numpy as np
import pytest

from flash5 import logic, power
from flash5.waveforms import BenchError

VDD, LSB, PERIOD = 1.8, 31.25e-3, 5e-9
STEP = 0.05e-9
COUNT, CYCLES, CYCLES_LOW = 32, 15, 1
T_START = 118.5e-9
T_SWITCH = T_START + COUNT * PERIOD
T_LOW = T_START + (COUNT + 4) * PERIOD
T_STOP = T_LOW + (COUNT + 4) * PERIOD
AMPLITUDE_LSB = 15.36


@pytest.fixture
def no_sta(monkeypatch):
    monkeypatch.setattr(logic, "power_mw", lambda rate, folder: 1.0)


def tone(moments):
    """The bench's input: the near-Nyquist tone, then the low tone from T_SWITCH on."""
    near = np.sin(2 * np.pi * CYCLES / COUNT / PERIOD * moments)
    low = np.sin(2 * np.pi * CYCLES_LOW / COUNT / PERIOD * (moments - 1e-9))
    return AMPLITUDE_LSB * np.where(moments < T_SWITCH, near, low)


def power_run(folder, late=lambda edge, level: 0.0, schedule=None, stop=T_STOP, vdda_current=-5e-3):
    """An ideal 5-bit converter on the bench's two tones; late(edge, level) delays a sample in seconds."""
    time = np.arange(0, stop, STEP)
    edges = 1e-9 + PERIOD * np.arange(int((stop - 1e-9) / PERIOD) + 1)
    levels = tone(edges)
    moments = np.array([edge + late(edge, level) for edge, level in zip(edges, levels)])
    codes = np.clip(np.floor(tone(moments) + 16), 0, 31).astype(int)

    held = np.zeros_like(time, dtype=int)
    for index in range(edges.size - 2):
        held[time >= edges[index + 2] + 0.2e-9] = codes[index]
    bits = [np.where((held >> bit) & 1, VDD, 0.0) for bit in (4, 3, 2, 1, 0)]
    clock = np.where(((time - 1e-9) % PERIOD) < PERIOD / 2, VDD, 0.0)
    therm = [np.where(held >= n, VDD, 0.0) for n in range(1, 32)]
    columns = [clock] + bits + therm
    np.savetxt(folder / "power.txt", np.column_stack([part for column in columns for part in (time, column)]),
               fmt="%.9e")

    values = dict(t_start=T_START, t_low=T_LOW, samples=COUNT, cycles=CYCLES, cycles_low=CYCLES_LOW, lsb=LSB,
                  vdd=VDD)
    values.update(schedule or {})
    (folder / "schedule.txt").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    (folder / "run.log").write_text(f"vdda_a = {vdda_current}\nvrefh_a = -30e-6\nvrefl_a = 30e-6\n"
                                    "ibias_a = 20e-6\nibias_v = 0.7\n")


def level_dependent(first, last, longest):
    """A sampling delay that grows with the square of the level up to 'longest', inside [first, last)."""
    return lambda edge, level: longest * (level / AMPLITUDE_LSB) ** 2 if first <= edge < last else 0.0


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_converter_gives_both_tones_the_same_sndr(tmp_path, no_sta):
    power_run(tmp_path)
    found = power.figures(tmp_path)
    assert found["sndr_db"] == pytest.approx(29.73, abs=0.05)
    assert found["sndr_low_db"] == pytest.approx(found["sndr_db"], abs=1e-9)
    assert found["code_low"] == 0 and found["code_high"] == 31


def test_power_is_taken_from_the_sources_and_the_logic(tmp_path, no_sta):
    power_run(tmp_path)
    found = power.figures(tmp_path)
    assert found["vdda_mw"] == pytest.approx(9.0)
    assert found["vrefh_mw"] + found["vrefl_mw"] == pytest.approx(0.015)
    assert found["ibias_mw"] == pytest.approx(0.014)
    assert found["total_mw"] == pytest.approx(9.029 + 1.0)
    power_run(tmp_path, vdda_current=-10e-3)
    assert power.figures(tmp_path)["vdda_mw"] == pytest.approx(18.0)


# ------------------------------------------------------------------------------
# Each record on its own
# ------------------------------------------------------------------------------

def test_the_same_delay_costs_more_near_nyquist(tmp_path, no_sta):
    power_run(tmp_path, late=level_dependent(0, T_STOP, 0.5e-9))
    found = power.figures(tmp_path)
    assert found["sndr_db"] < found["sndr_low_db"] - 6


def test_dynamic_error_in_the_near_nyquist_record_only(tmp_path, no_sta):
    power_run(tmp_path, late=level_dependent(T_START, T_SWITCH, 0.5e-9))
    found = power.figures(tmp_path)
    assert found["sndr_db"] < 23
    assert found["sndr_low_db"] == pytest.approx(29.73, abs=0.05)


def test_dynamic_error_in_the_low_record_only(tmp_path, no_sta):
    power_run(tmp_path, late=level_dependent(T_LOW, T_STOP, 7.5e-9))
    found = power.figures(tmp_path)
    assert found["sndr_low_db"] < 23
    assert found["sndr_db"] == pytest.approx(29.73, abs=0.05)


# ------------------------------------------------------------------------------
# Runs that cannot be measured
# ------------------------------------------------------------------------------

def test_a_run_that_stops_inside_the_low_record_fails(tmp_path, no_sta):
    power_run(tmp_path, stop=T_LOW + 20 * PERIOD)
    with pytest.raises(BenchError):
        power.figures(tmp_path)


def test_a_schedule_without_the_low_record_fails(tmp_path, no_sta):
    power_run(tmp_path)
    lines = (tmp_path / "schedule.txt").read_text().splitlines()
    (tmp_path / "schedule.txt").write_text("\n".join(line for line in lines if not line.startswith("t_low")))
    with pytest.raises(BenchError):
        power.figures(tmp_path)


def test_overlapping_records_fail(tmp_path, no_sta):
    power_run(tmp_path, schedule={"t_low": T_START + 10 * PERIOD})
    with pytest.raises(BenchError):
        power.figures(tmp_path)


def test_a_garbled_table_fails(tmp_path, no_sta):
    power_run(tmp_path)
    (tmp_path / "power.txt").write_text("0.0 1.8 garbled\n")
    with pytest.raises(BenchError):
        power.figures(tmp_path)
