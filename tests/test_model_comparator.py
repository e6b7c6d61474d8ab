# ==============================================================================
# test_model_comparator.py  comparator, noise and switch parameter reductions
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from flash5 import model_comparator as model
from flash5.waveforms import BenchError

CASES = Path(__file__).parent / "cases" / "model_comparator"
SCHEDULE = {"t_ramp": 10e-9, "t_span": 50e-9, "v_step": 0.5e-3, "vdd": 1.8}
PERIOD = 5e-9
EDGE = 1.3e-9
LIMIT = 2e-3


# ------------------------------------------------------------------------------
# Synthetic staircase runs
# ------------------------------------------------------------------------------

def staircase(offsets):
    """Clock, staircase and one comparator output per offset, on a 1 ps grid.

    The staircase starts at -2 mV and climbs 0.5 mV a clock, stepping 1 ns after each
    edge. Each output takes its decision 0.5 ns after the edge and holds it."""
    time = np.arange(0, 70e-9, 1e-12)
    phase = (time - EDGE) % PERIOD
    clock = np.where(phase < PERIOD / 2, SCHEDULE["vdd"], 0.0)
    clock[time < EDGE] = 0.0
    steps = np.maximum(0, np.floor((time - EDGE - 1e-9) / PERIOD) + 1)
    diff = -2e-3 + SCHEDULE["v_step"] * steps
    decided = np.floor((time - EDGE - 0.5e-9) / PERIOD) * PERIOD + EDGE
    at_edge = np.interp(decided - model.INPUT_LEAD, time, diff)
    outputs = {"time": time}
    for k, offset in enumerate(offsets):
        outputs[f"out{k + 1}"] = np.where((decided >= 0) & (at_edge > offset), SCHEDULE["vdd"], 0.0)
    timing = {"time": time, "clkc": clock, "diff": diff}
    return timing, outputs


def integrating(fall_time=100e-12, gm=1e-3):
    """Clock edges with drains that fall linearly from the supply to zero after each edge."""
    time = np.arange(0, 70e-9, 1e-12)
    phase = (time - EDGE) % PERIOD
    clock = np.where(phase < PERIOD / 2, SCHEDULE["vdd"], 0.0)
    clock[time < EDGE] = 0.0
    drains = np.where(phase < PERIOD / 2, SCHEDULE["vdd"] * np.clip(1 - phase / fall_time, 0, 1), SCHEDULE["vdd"])
    drains[time < EDGE] = SCHEDULE["vdd"]
    gm_pair = np.where(phase < fall_time, gm, 0.0)
    return {"time": time, "clkc": clock, "drains": drains, "gm_pair": gm_pair}


# ------------------------------------------------------------------------------
# Offsets
# ------------------------------------------------------------------------------

def test_a_clean_turn_reads_the_midpoint():
    levels = [-1e-3, -0.5e-3, 0.0, 0.5e-3, 1e-3]
    assert model.decision_level(levels, [0, 0, 1, 1, 1], LIMIT) == pytest.approx(-0.25e-3)
    assert model.decision_level(levels, [0, 0, 0, 0, 1], LIMIT) == pytest.approx(0.75e-3)


def test_a_turn_from_1_to_0_fails():
    with pytest.raises(BenchError):
        model.decision_level([-1e-3, 0.0, 1e-3], [1, 1, 0], LIMIT)


def test_a_comparator_that_never_turns_fails():
    with pytest.raises(BenchError):
        model.decision_level([-1e-3, 0.0, 1e-3], [0, 0, 0], LIMIT)
    with pytest.raises(BenchError):
        model.decision_level([-1e-3, 0.0, 1e-3], [1, 1, 1], LIMIT)


def test_a_short_chatter_reads_its_mean_turn():
    levels = np.arange(6) * 0.5e-3
    assert model.decision_level(levels, [0, 0, 1, 0, 1, 1], LIMIT) == pytest.approx(1.25e-3)


def test_a_long_chatter_fails():
    levels = np.arange(12) * 0.5e-3
    with pytest.raises(BenchError):
        model.decision_level(levels, [0, 1, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1], LIMIT)


def test_levels_out_of_order_fail():
    with pytest.raises(BenchError):
        model.decision_level([1e-3, 0.0, -1e-3], [0, 1, 1], LIMIT)


def test_offsets_of_each_comparator_in_either_order():
    timing, outputs = staircase([1.2e-3, -0.7e-3])
    found = model.comparator_offsets(timing, outputs, SCHEDULE, [0.0, 0.0], ["out1", "out2"])
    assert found == pytest.approx([1.25e-3, -0.75e-3], abs=1e-9)
    reverse = model.comparator_offsets(timing, outputs, SCHEDULE, [0.0, 0.0], ["out2", "out1"])
    assert reverse == pytest.approx([-0.75e-3, 1.25e-3], abs=1e-9)


def test_each_comparator_reads_its_own_centre():
    # The staircase that the deck shifts by +1 mV for out1 crosses its offset 1 mV lower
    timing, outputs = staircase([0.2e-3, 0.2e-3])
    found = model.comparator_offsets(timing, outputs, SCHEDULE, [1e-3, -1e-3], ["out1", "out2"])
    assert found == pytest.approx([1.25e-3, -0.75e-3], abs=1e-9)


def test_an_offset_beyond_the_staircase_fails():
    timing, outputs = staircase([5e-3])
    with pytest.raises(BenchError):
        model.comparator_offsets(timing, outputs, SCHEDULE, [0.0], ["out1"])


def test_centres_short_of_a_comparator_fail():
    timing, outputs = staircase([0.3e-3, 0.3e-3])
    with pytest.raises(BenchError):
        model.comparator_offsets(timing, outputs, SCHEDULE, [0.0], ["out1", "out2"])


def test_a_clock_that_never_rises_fails():
    timing, outputs = staircase([0.3e-3])
    timing["clkc"] = np.zeros_like(timing["clkc"])
    with pytest.raises(BenchError):
        model.comparator_offsets(timing, outputs, SCHEDULE, [0.0], ["out1"])


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_integration_window_of_a_linear_fall():
    duration, gm = model.integration_window(integrating(100e-12, 2e-3), SCHEDULE)
    assert duration == pytest.approx(50e-12, rel=1e-3)
    assert gm == pytest.approx(2e-3, rel=1e-2)


def test_drains_that_never_fall_fail():
    timing = integrating()
    timing["drains"] = np.full_like(timing["drains"], SCHEDULE["vdd"])
    with pytest.raises(BenchError):
        model.integration_window(timing, SCHEDULE)


def test_comparator_noise_known_answer():
    # 10 nV/rtHz a device at 0.25 mS is 5 nV/rtHz at 1 mS, twice, over 1/(2 x 50 ps) = 10 GHz
    found = model.comparator_noise([10e-9, 10e-9], [0.25e-3, 0.25e-3], 1e-3, 50e-12)
    assert found == pytest.approx(np.sqrt(2) * 0.5e-3)
    swapped = model.comparator_noise([10e-9, 10e-9], [1e-3, 1e-3], 0.25e-3, 50e-12)
    assert swapped == pytest.approx(np.sqrt(2) * 2e-3)


def test_comparator_noise_adds_unequal_devices_in_either_order():
    forward = model.comparator_noise([10e-9, 20e-9], [0.2e-3, 0.4e-3], 1e-3, 50e-12)
    reverse = model.comparator_noise([20e-9, 10e-9], [0.4e-3, 0.2e-3], 1e-3, 50e-12)
    assert forward == pytest.approx(reverse)
    assert forward == pytest.approx(np.sqrt((1e-16 * 0.2e-3 + 4e-16 * 0.4e-3) / 1e-3 / 100e-12))


def test_comparator_noise_needs_positive_inputs():
    with pytest.raises(BenchError):
        model.comparator_noise([10e-9, 10e-9], [0.25e-3, 0.25e-3], 0.0, 50e-12)
    with pytest.raises(BenchError):
        model.comparator_noise([float("nan"), 10e-9], [0.25e-3, 0.25e-3], 1e-3, 50e-12)
    with pytest.raises(BenchError):
        model.comparator_noise([10e-9], [0.25e-3, 0.25e-3], 1e-3, 50e-12)


def test_preamp_noise_of_a_flicker_spectrum():
    # Output density squared 1e-12/f from 1 kHz to 1 MHz, gain 4
    found = model.preamp_noise(*model.read_preamp_noise(CASES / "noise_preamp.txt"))
    assert found == pytest.approx(np.sqrt(1e-12 * np.log(1000)) / 4, rel=1e-6)


def test_preamp_noise_follows_the_gain():
    frequency, output, inputs = model.read_preamp_noise(CASES / "noise_preamp.txt")
    assert model.preamp_noise(frequency, output, inputs / 2) == pytest.approx(
        model.preamp_noise(frequency, output, inputs) / 2)


def test_a_sweep_that_stops_before_the_pole_fails():
    with pytest.raises(BenchError):
        model.preamp_noise(*model.read_preamp_noise(CASES / "noise_preamp_flat.txt"))


def test_densities_of_different_frequencies_fail():
    with pytest.raises(BenchError):
        model.read_preamp_noise(CASES / "noise_preamp_shifted.txt")


def test_a_missing_noise_file_fails(tmp_path):
    with pytest.raises(BenchError):
        model.read_preamp_noise(tmp_path / "noise_preamp.txt")


# ------------------------------------------------------------------------------
# Input switch
# ------------------------------------------------------------------------------

def test_switch_delay_is_the_mean_of_the_eight_preamps():
    levels, delays = model.switch_delays(CASES / "switch_delay.txt")
    assert levels == pytest.approx(np.linspace(-0.5, 0.5, 9))
    expected = 453.5e-12 + 40e-12 * (1 - (levels / 0.5) ** 2)
    assert delays == pytest.approx(expected, abs=1e-16)


@pytest.mark.parametrize("case", ["switch_delay_narrow.txt", "switch_delay_picoseconds.txt",
                                  "switch_delay_garbled.txt", "switch_delay_missing.txt"])
def test_switch_tables_that_cannot_be_read_fail(case):
    with pytest.raises(BenchError):
        model.switch_delays(CASES / case)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_parameters_without_the_signoff_files_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(BenchError):
        model.comparator_parameters(tmp_path)


