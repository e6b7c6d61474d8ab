# ==============================================================================
# test_measure.py  known answers for the bench measurements
# ==============================================================================

import numpy as np
import pytest

from flash5 import measure


def ideal_codes(inputs_lsb):
    return np.clip(np.floor(np.asarray(inputs_lsb) + 16), 0, 31).astype(int)


# ------------------------------------------------------------------------------
# Code error
# ------------------------------------------------------------------------------

def test_ideal_ramp_has_no_error():
    ramp = np.linspace(-17.6, 17.6, 111)
    assert measure.max_error(ramp, ideal_codes(ramp)) == 0.0


def test_error_counts_distance_to_the_code_range():
    # code 17 covers [1, 2) LSB: 0.25 LSB below it and 0.5 LSB above it
    assert measure.bin_error([0.75, 2.5], [17, 17]) == pytest.approx([0.25, 0.5])


def test_error_sees_a_code_two_off():
    ramp = np.linspace(-15, 15, 301)
    assert measure.max_error(ramp, np.clip(ideal_codes(ramp) + 2, 0, 31)) > 1.0
    assert measure.max_error(ramp, np.clip(ideal_codes(ramp) - 2, 0, 31)) > 1.0


def test_end_codes_clamp_without_error():
    assert measure.max_error([-40.0, 40.0], [0, 31]) == 0.0
    assert measure.max_error([-40.0, 40.0], [31, 0]) > 50


def test_error_rejects_bad_codes():
    with pytest.raises(ValueError):
        measure.max_error([0.0], [32])
    with pytest.raises(ValueError):
        measure.max_error([0.0, 1.0], [16])
    with pytest.raises(ValueError):
        measure.max_error([], [])


# ------------------------------------------------------------------------------
# Ripple shift
# ------------------------------------------------------------------------------

def test_shift_from_the_common_reference_code():
    assert measure.code_shift([16, 16, 17, 16], [16, 18, 15]) == 2
    assert measure.code_shift([16, 16, 17, 16], [15, 16, 18]) == 2
    assert measure.code_shift([8, 8], [8, 8, 8]) == 0


def test_shift_needs_both_windows():
    with pytest.raises(ValueError):
        measure.code_shift([], [16])


# ------------------------------------------------------------------------------
# Recovery
# ------------------------------------------------------------------------------

EDGES = 1000e-9 + 5e-9 * np.arange(40)


def test_recovery_counts_held_codes_as_wrong():
    # the code held from before power-down reads 16 while the input now asks for 24
    codes = np.array([16] * 10 + [24] * 30)
    release = 1002.5e-9
    assert measure.recovery_time(EDGES, codes, 8.5, release) == pytest.approx(EDGES[10] - release)


def test_recovery_waits_for_the_last_wrong_code():
    codes = np.array([24] * 5 + [16] + [24] * 34)
    assert measure.recovery_time(EDGES, codes, 8.5, 990e-9) == pytest.approx(EDGES[6] - 990e-9)


def test_recovery_at_once_and_never():
    codes = np.full(40, 24)
    assert measure.recovery_time(EDGES, codes, 8.5, 990e-9) == pytest.approx(10e-9)
    codes[-1] = 16
    assert measure.recovery_time(EDGES, codes, 8.5, 990e-9) is None


def test_recovery_ignores_codes_before_release():
    codes = np.array([0] * 20 + [24] * 20)
    assert measure.recovery_time(EDGES, codes, 8.5, EDGES[25]) == pytest.approx(5e-9)
    with pytest.raises(ValueError):
        measure.recovery_time(EDGES, codes, 8.5, EDGES[-1])


# ------------------------------------------------------------------------------
# Threshold crossing and trim
# ------------------------------------------------------------------------------

def test_crossing_is_the_midpoint_of_the_turn():
    steps = np.arange(-9.0, 9.1, 1.5) * 1e-3
    decisions = (steps > 2.2e-3).astype(int)
    assert measure.threshold_crossing(steps, decisions) == pytest.approx(2.25e-3)
    decisions = (steps > -4.0e-3).astype(int)
    assert measure.threshold_crossing(steps, decisions) == pytest.approx(-3.75e-3)


def test_crossing_refuses_a_falling_or_noisy_comparator():
    steps = np.arange(5.0)
    with pytest.raises(ValueError):
        measure.threshold_crossing(steps, [1, 1, 0, 0, 0])
    with pytest.raises(ValueError):
        measure.threshold_crossing(steps, [0, 1, 0, 1, 1])
    with pytest.raises(ValueError):
        measure.threshold_crossing(steps[::-1], [0, 0, 1, 1, 1])


def test_offset_before_trim_adds_back_the_trim():
    step = 2 * 31.25e-3 / 8
    assert measure.offset_before_trim(0.0, 7) == pytest.approx(step)
    assert measure.offset_before_trim(1e-3, 10) == pytest.approx(1e-3 - 2 * step)


def test_trim_codes_take_four_bits_each_lowest_first():
    bits = [0] * 32
    bits[0] = 1          # P0 = 1
    bits[7] = 1          # P1 = 8
    bits[28:32] = [0, 1, 1, 1]  # P7 = 14
    assert measure.trim_codes(bits) == [1, 8, 0, 0, 0, 0, 0, 14]
    with pytest.raises(ValueError):
        measure.trim_codes(bits[:31])


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def quantised_tone(amplitude_lsb, count=64, cycles=31):
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.3
    return ideal_codes(amplitude_lsb * np.sin(phase))


def test_full_scale_tone_gives_the_5_bit_figure():
    assert measure.sndr_db(quantised_tone(15.9, 4096, 1023), 1023) == pytest.approx(31.9, abs=0.6)


def test_half_scale_tone_loses_6_db():
    full = measure.sndr_db(quantised_tone(15.9, 4096, 1023), 1023)
    half = measure.sndr_db(quantised_tone(7.95, 4096, 1023), 1023)
    assert full - half == pytest.approx(6.0, abs=1.0)


def test_sndr_refuses_a_tone_at_or_above_nyquist():
    with pytest.raises(ValueError):
        measure.sndr_db(quantised_tone(15.9), 32)


# ------------------------------------------------------------------------------
# Fitted amplitude and harmonics
# ------------------------------------------------------------------------------

def record(count=128, cycles=61, amplitude=12.0, second=0.0, third=0.0):
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.7
    return 16 + amplitude * (np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase))


def test_harmonics_fold_about_nyquist():
    assert measure.tone_bin(128, 61, 1) == 61
    assert measure.tone_bin(128, 61, 2) == 6
    assert measure.tone_bin(128, 61, 3) == 55


def test_amplitude_of_a_fitted_sine():
    assert measure.tone_amplitude(record(amplitude=12.0), 61) == pytest.approx(12.0, rel=1e-9)
    assert measure.tone_amplitude(record(amplitude=6.0), 61) == pytest.approx(6.0, rel=1e-9)


def test_second_and_third_harmonics_are_told_apart():
    codes = record(second=0.01, third=0.1)
    assert measure.harmonic_dbc(codes, 61, 3) == pytest.approx(-20.0, abs=1e-6)
    assert measure.harmonic_dbc(codes, 61, 2) == pytest.approx(-40.0, abs=1e-6)


def test_harmonic_refuses_the_fundamental_and_a_short_record():
    with pytest.raises(ValueError):
        measure.harmonic_dbc(record(), 61, 1)
    with pytest.raises(ValueError):
        measure.harmonic_dbc(record(count=64, cycles=16), 16, 4)
    with pytest.raises(ValueError):
        measure.tone_amplitude(record(count=4, cycles=1), 1)
