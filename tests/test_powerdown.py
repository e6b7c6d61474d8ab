# ==============================================================================
# test_powerdown.py  powerdown bench figures from synthetic runs
# ==============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from flash5 import logic, measure, powerdown, powerdown_cal
from flash5.waveforms import BenchError

VDD, LSB, PERIOD, STEP = 1.8, 31.25e-3, 5e-9, 0.05e-9
CASES = Path(__file__).parent / "cases"

C_METER = 1e-12
PLAIN = dict(t_pd=147.5e-9, t_step=162.5e-9, t_release=747.5e-9, t_window=40e-9, c_meter=C_METER, lsb=LSB,
             vdd=VDD)
PLAIN_STOP = 947.5e-9
CALIBRATED = dict(t_pd=262.5e-9, t_step=572.5e-9, t_release=617.5e-9, lsb=LSB, vdd=VDD)
CALIBRATED_STOP = 797.5e-9

# Late-window source currents as the simulator signs them, and the VDDA branches that make up the first
SOURCE_A = {"vdda": -2.0e-6, "vrefh": -0.5e-6, "vrefl": 0.25e-6, "ibias": 0.125e-6}
BLOCK_A = {"ladder": 0.1e-6, "bias": 0.2e-6, "gain_loop": 0.3e-6, "clock_driver": 0.4e-6, "slices": 0.6e-6,
           "dummies": 0.4e-6}


def write(path, time, columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]), fmt="%.9e")


def level(time, start, stop):
    return np.where((time >= start) & (time < stop), VDD, 0.0)


def converter_waves(time, schedule, stop, late):
    """Input, clock and code bits of a converter that holds code 16 from PD until 'late' clocks after release."""
    diff = np.where(time < schedule["t_step"], 0.5 * LSB, 8.5 * LSB)
    clock = np.where(((time - 1e-9) % PERIOD) < PERIOD / 2, VDD, 0.0)
    edges = 1e-9 + PERIOD * np.arange(int(stop / PERIOD) + 1)
    held = np.zeros_like(time, dtype=int)
    for index, edge in enumerate(edges[2:]):
        code = int(np.floor(np.interp(edges[index] + 0.1e-9, time, diff) / LSB + 16))
        if schedule["t_pd"] < edge < schedule["t_release"] + late * PERIOD:
            code = 16
        held[time >= edge + 0.7e-9] = code
    bits = [np.where((held >> bit) & 1, VDD, 0.0) for bit in (4, 3, 2, 1, 0)]
    return diff, clock, bits


def schedule_file(folder, schedule):
    (folder / "schedule.txt").write_text("".join(f"{name} = {value:.9e}\n" for name, value in schedule.items()))


def plain_run(folder, late=0, early_vdda=None, spike=0.0, wake=None):
    """The powerdown bench on an ideal converter, with constant currents unless the early window differs."""
    time = np.arange(0, PLAIN_STOP, STEP)
    diff, clock, bits = converter_waves(time, PLAIN, PLAIN_STOP, late)
    pd = level(time, PLAIN["t_pd"], PLAIN["t_release"])
    core_pd = pd if wake is None else np.where(time < wake, pd, 0.0)
    write(folder / "powerdown.txt", time, [diff, clock, pd, core_pd] + bits)

    # Meters integrate the currents from the input step, on uneven points, with a large current before the windows
    release, window = PLAIN["t_release"], PLAIN["t_window"]
    bounds = [release - 2 * window, release - window, release]
    meter_time = np.unique(np.concatenate([np.linspace(0, PLAIN_STOP, 1501), np.linspace(710e-9, 711e-9, 41),
                                           bounds, np.subtract(bounds, 1e-12)]))
    in_early = (meter_time >= release - 2 * window) & (meter_time < release - window)
    before = meter_time < release - 2 * window
    columns = []
    for name, value in list(SOURCE_A.items()) + list(BLOCK_A.items()):
        current = np.full_like(meter_time, value)
        current[before] = 100 * value
        if name == "vdda" and early_vdda is not None:
            current[in_early] = early_vdda
        if name == "vdda":
            # A triangle of 1 fC inside the last window adds 25 nA over 40 ns
            current -= spike * np.clip(1 - np.abs(meter_time - 710.5e-9) / 0.5e-9, 0, None)
        current[meter_time < PLAIN["t_step"]] = 0.0
        charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(meter_time))])
        columns.append(charge / C_METER)
    write(folder / "charges.txt", meter_time, columns)
    schedule_file(folder, PLAIN)


def calibrated_run(folder, core_pd_rise=467e-9, cal_start=185e-9, late=0):
    """The bench with PD raised in calibration: cal_done rises at 466 ns, the core powers down at core_pd_rise."""
    time = np.arange(0, CALIBRATED_STOP, STEP)
    diff, clock, bits = converter_waves(time, CALIBRATED, CALIBRATED_STOP, late)
    pd = level(time, CALIBRATED["t_pd"], CALIBRATED["t_release"])
    cal = level(time, cal_start, 465e-9)
    cal_done = level(time, 466e-9, CALIBRATED_STOP)
    core_pd = level(time, core_pd_rise, CALIBRATED["t_release"])
    write(folder / "powerdown_cal.txt", time, [diff, clock, pd, cal, cal_done, core_pd] + bits)
    schedule_file(folder, CALIBRATED)


@pytest.fixture
def leakage(monkeypatch):
    monkeypatch.setattr(logic, "leakage_ua", lambda process, folder: 0.5 if process == "ff" else -1.0)
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def test_average_current_from_charge():
    time = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    charge = np.array([0.0, 2.0, 2.0, 7.0, 7.0])
    assert measure.average_current(time, charge, 0.0, 10.0) == pytest.approx(0.7)
    # 1 from 0.5 to 1, none to 1.5, 5 to 4
    assert measure.average_current(time, charge, 0.5, 4.0) == pytest.approx(6.0 / 3.5)
    assert measure.average_current(time, charge, 5.0, 10.0) == 0.0
    with pytest.raises(ValueError):
        measure.average_current(time, charge, 5.0, 11.0)
    with pytest.raises(ValueError):
        measure.average_current(time, charge, 4.0, 4.0)


def test_relative_change_in_either_order():
    assert measure.relative_change_pct(11.0, 10.0) == pytest.approx(10.0)
    assert measure.relative_change_pct(9.0, 10.0) == pytest.approx(10.0)
    assert measure.relative_change_pct(10.0, 5.0) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        measure.relative_change_pct(1.0, 0.0)


def test_first_rise():
    time = np.linspace(0, 10, 11)
    signal = np.array([0, 2, 0, 0, 0, 0, 2, 2, 0, 0, 2], dtype=float)
    assert measure.first_rise(time, signal, 1.0, 0.0) == pytest.approx(0.5)
    assert measure.first_rise(time, signal, 1.0, 3.0) == pytest.approx(5.5)
    assert measure.first_rise(time, signal, 1.0, 10.0) is None


# ------------------------------------------------------------------------------
# Powerdown bench
# ------------------------------------------------------------------------------

def test_currents_with_known_parts(tmp_path, leakage):
    plain_run(tmp_path)
    found = powerdown.figures(tmp_path)
    for name, value in SOURCE_A.items():
        assert found[f"current_{name}_ua"] == pytest.approx(abs(value) * 1e6, rel=1e-3)
    for name, value in BLOCK_A.items():
        assert found[f"current_block_{name}_ua"] == pytest.approx(value * 1e6, rel=1e-3)
    assert found["current_analog_ua"] == pytest.approx(2.875, rel=1e-4)
    assert found["current_logic_ua"] == 0.5
    assert found["current_ua"] == pytest.approx(3.375, rel=1e-4)
    assert found["current_change_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["recovery_ns"] == pytest.approx(3.5, abs=0.05)


def test_a_charge_in_the_window_counts(tmp_path, leakage):
    plain_run(tmp_path, spike=2e-6)
    assert powerdown.figures(tmp_path)["current_vdda_ua"] == pytest.approx(2.025, abs=1e-4)


@pytest.mark.parametrize("early_vdda, change", [(-3.0e-6, 100 / 2.875), (-1.0e-6, 100 / 2.875)])
def test_windows_that_disagree(tmp_path, leakage, early_vdda, change):
    plain_run(tmp_path, early_vdda=early_vdda)
    found = powerdown.figures(tmp_path)
    assert found["current_analog_ua"] == pytest.approx(2.875, rel=1e-4)
    assert found["current_analog_early_ua"] == pytest.approx(2.875 + abs(early_vdda) * 1e6 - 2.0, rel=1e-4)
    assert found["current_change_pct"] == pytest.approx(change, rel=1e-3)


def test_recovery_of_known_length(tmp_path, leakage):
    plain_run(tmp_path, late=7)
    assert powerdown.figures(tmp_path)["recovery_ns"] == pytest.approx(3.5 + 7 * 5, abs=0.05)


def test_a_code_that_never_recovers_fails(tmp_path, leakage):
    plain_run(tmp_path, late=1000)
    with pytest.raises(BenchError):
        powerdown.figures(tmp_path)


def test_a_core_that_wakes_in_power_down_fails(tmp_path, leakage):
    plain_run(tmp_path, wake=600e-9)
    with pytest.raises(BenchError):
        powerdown.figures(tmp_path)


def test_missing_and_garbled_files_fail(tmp_path, leakage, monkeypatch):
    plain_run(tmp_path)
    shutil.copy(CASES / "garbled_table.txt", tmp_path / "charges.txt")
    with pytest.raises(BenchError):
        powerdown.figures(tmp_path)
    (tmp_path / "charges.txt").unlink()
    with pytest.raises(BenchError):
        powerdown.figures(tmp_path)
    plain_run(tmp_path)
    (tmp_path / "powerdown.txt").unlink()
    with pytest.raises(BenchError):
        powerdown.figures(tmp_path)
    plain_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_PROCESS")
    with pytest.raises(BenchError):
        powerdown.figures(tmp_path)


# ------------------------------------------------------------------------------
# Power-down raised in calibration
# ------------------------------------------------------------------------------

def test_core_stays_powered_until_cal_done(tmp_path):
    calibrated_run(tmp_path, late=4)
    found = powerdown_cal.figures(tmp_path)
    assert found["core_pd_early"] == 0
    assert found["cal_done_ns"] == pytest.approx(466, abs=0.05)
    assert found["core_pd_delay_ns"] == pytest.approx(1.0, abs=0.05)
    assert found["recovery_ns"] == pytest.approx(3.5 + 4 * 5, abs=0.05)


def test_core_powered_down_during_calibration(tmp_path):
    calibrated_run(tmp_path, core_pd_rise=263e-9)
    assert powerdown_cal.figures(tmp_path)["core_pd_early"] == 1
    calibrated_run(tmp_path, core_pd_rise=455e-9)
    assert powerdown_cal.figures(tmp_path)["core_pd_early"] == 1


def test_core_pd_on_the_edge_that_ends_the_calibration(tmp_path):
    calibrated_run(tmp_path, core_pd_rise=465.5e-9)
    found = powerdown_cal.figures(tmp_path)
    assert found["core_pd_early"] == 0
    assert found["core_pd_delay_ns"] == pytest.approx(-0.5, abs=0.05)


def test_pd_outside_the_calibration_fails(tmp_path):
    calibrated_run(tmp_path, cal_start=300e-9)
    with pytest.raises(BenchError):
        powerdown_cal.figures(tmp_path)
    calibrated_run(tmp_path, core_pd_rise=600e-9)
    with pytest.raises(BenchError):
        powerdown_cal.figures(tmp_path)
    calibrated_run(tmp_path)
    (tmp_path / "powerdown_cal.txt").unlink()
    with pytest.raises(BenchError):
        powerdown_cal.figures(tmp_path)
