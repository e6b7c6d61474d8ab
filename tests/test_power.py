# ==============================================================================
# test_power.py  power bench figures from synthetic near-Nyquist records
# ==============================================================================

import numpy as np
import pytest

from flash5 import logic, power
from flash5.waveforms import BenchError

VDD, LSB, PERIOD = 1.8, 31.25e-3, 5e-9
STEP = 0.05e-9
COUNT, CYCLES = 128, 61
T_START = 118.5e-9
T_STOP = T_START + (COUNT + 3) * PERIOD
AMPLITUDE_LSB = 15.36


@pytest.fixture
def no_sta(monkeypatch):
    monkeypatch.setattr(logic, "power_mw", lambda rate, folder: 1.0)


def tone(moments, gain=1.0, third=0.0):
    """The bench's input in LSB, with a gain and a third harmonic of the given share."""
    phase = 2 * np.pi * CYCLES / COUNT / PERIOD * moments
    return AMPLITUDE_LSB * gain * (np.sin(phase) + third * np.sin(3 * phase))


def power_run(folder, stop=T_STOP, vdda_current=-5e-3, gain=1.0, third=0.0, schedule=None, stuck=False):
    """An ideal 5-bit converter on the bench's tone, sampled at the clock's rising edges."""
    time = np.arange(0, stop, STEP)
    edges = 1e-9 + PERIOD * np.arange(int((stop - 1e-9) / PERIOD) + 1)
    codes = np.clip(np.floor(tone(edges, gain, third) + 16), 0, 31).astype(int)
    if stuck:
        codes[:] = 0

    held = np.zeros_like(time, dtype=int)
    for index in range(edges.size - 2):
        held[time >= edges[index + 2] + 0.2e-9] = codes[index]
    bits = [np.where((held >> bit) & 1, VDD, 0.0) for bit in (4, 3, 2, 1, 0)]
    clock = np.where(((time - 1e-9) % PERIOD) < PERIOD / 2, VDD, 0.0)
    therm = [np.where(held >= n, VDD, 0.0) for n in range(1, 32)]
    columns = [clock] + bits + therm
    np.savetxt(folder / "power.txt", np.column_stack([part for column in columns for part in (time, column)]),
               fmt="%.9e")

    values = dict(t_start=T_START, samples=COUNT, cycles=CYCLES, lsb=LSB, vdd=VDD)
    values.update(schedule or {})
    (folder / "schedule.txt").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    (folder / "run.log").write_text(f"vdda_a = {vdda_current}\nvrefh_a = -30e-6\nvrefl_a = 30e-6\n"
                                    "ibias_a = 20e-6\nibias_v = 0.7\n")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_converter(tmp_path, no_sta):
    power_run(tmp_path)
    found = power.figures(tmp_path)
    assert found["sndr_db"] == pytest.approx(31.7, abs=0.2)
    assert found["amplitude_lsb"] == pytest.approx(AMPLITUDE_LSB, abs=0.1)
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


def test_a_lost_amplitude_is_read_and_costs_sndr(tmp_path, no_sta):
    power_run(tmp_path, gain=0.6)
    found = power.figures(tmp_path)
    assert found["amplitude_lsb"] == pytest.approx(0.6 * AMPLITUDE_LSB, abs=0.15)
    assert found["sndr_db"] < 28.5


def test_a_third_harmonic_is_read_as_hd3_not_hd2(tmp_path, no_sta):
    power_run(tmp_path, third=0.05)
    found = power.figures(tmp_path)
    assert found["hd3_dbc"] == pytest.approx(20 * np.log10(0.05), abs=1.5)
    assert found["hd2_dbc"] < found["hd3_dbc"] - 10


# ------------------------------------------------------------------------------
# Runs that cannot be measured
# ------------------------------------------------------------------------------

def test_a_run_that_stops_inside_the_record_fails(tmp_path, no_sta):
    power_run(tmp_path, stop=T_START + 60 * PERIOD)
    with pytest.raises(BenchError):
        power.figures(tmp_path)


def test_a_stuck_code_fails(tmp_path, no_sta):
    power_run(tmp_path, stuck=True)
    with pytest.raises(BenchError):
        power.figures(tmp_path)


def test_a_schedule_without_the_tone_fails(tmp_path, no_sta):
    power_run(tmp_path)
    lines = (tmp_path / "schedule.txt").read_text().splitlines()
    (tmp_path / "schedule.txt").write_text("\n".join(line for line in lines if not line.startswith("cycles")))
    with pytest.raises(BenchError):
        power.figures(tmp_path)


def test_a_garbled_table_fails(tmp_path, no_sta):
    power_run(tmp_path)
    (tmp_path / "power.txt").write_text("0.0 1.8 garbled\n")
    with pytest.raises(BenchError):
        power.figures(tmp_path)
