# ==============================================================================
# test_model.py  behavioural model on synthetic parameters
# ==============================================================================

import numpy as np
import pytest

from flash5 import model
from flash5.measure import sndr_db
from flash5.model import LSB, NODE, Converter, ModelError, encode, ideal_threshold

GAIN = 4.0
STEP = LSB / 4


def synthetic(linear_range=10.0):
    """An ideal converter: exact ladder, linear preamps of gain 4, ideal interpolation, no delays."""
    u = np.linspace(-0.6, 0.6, 1201)
    curve = GAIN * linear_range * np.tanh(u / linear_range)
    gain = np.zeros((31, 10))
    for n in range(1, 32):
        if n == 1:
            gain[0, 0] = gain[0, 1] = 0.5
        elif n == 31:
            gain[30, 8] = gain[30, 9] = 0.5
        else:
            lower = (n - 2) // 4 + 1
            share = ((n - 2) % 4) / 4
            gain[n - 1, lower] = 1 - share
            if share:
                gain[n - 1, lower + 1] = share
    return {
        "ladder_v":          0.75 + NODE * np.arange(129),
        "preamp_u":          u,
        "preamp_out":        np.tile(curve, (10, 1)),
        "network_gain":      gain * 0.9 * GAIN,
        "network_delay":     np.full((31, 10), 50e-12),
        "comparator_offset": np.zeros(31),
        "comparator_noise":  0.0,
        "preamp_noise":      0.0,
        "switch_level":      np.linspace(-0.5, 0.5, 9),
        "switch_delay":      np.full(9, 100e-12),
    }


def ideal_quantiser_sndr(cycles=2039, samples=4096, amplitude=0.49):
    t = np.arange(samples)
    x = amplitude * np.sin(2 * np.pi * cycles * t / samples)
    return sndr_db(np.clip(np.floor(x / LSB) + 16, 0, 31), cycles)


# ------------------------------------------------------------------------------
# Encoder and spectrum
# ------------------------------------------------------------------------------

def test_encoder_counts_the_run_of_ones():
    bits = np.zeros((31, 3), bool)
    bits[:, 1] = True
    bits[:5, 2] = True
    assert list(encode(bits)) == [0, 31, 5]


def test_encoder_votes_out_a_bubble():
    bits = np.zeros((31, 1), bool)
    bits[[0, 1, 3], 0] = True
    assert encode(bits)[0] == 3


# ------------------------------------------------------------------------------
# Ideal array
# ------------------------------------------------------------------------------

def test_ideal_array_stores_the_nominal_code():
    assert list(Converter(synthetic()).calibrate()) == [8] * 8


def test_ideal_transitions():
    found = Converter(synthetic()).transitions([8] * 8)
    error = (found - ideal_threshold(np.arange(1, 32))) / LSB
    # The dummies sit LSB/8 inside the ends, which moves T1 and T31 in by LSB/16
    assert error[0] == pytest.approx(1 / 16, abs=0.01)
    assert error[30] == pytest.approx(-1 / 16, abs=0.01)
    assert np.abs(error[1:30]).max() < 0.01


def test_ideal_sndr_and_dnl():
    converter = Converter(synthetic())
    assert converter.sndr([8] * 8) == pytest.approx(ideal_quantiser_sndr(), abs=0.3)
    assert converter.dnl([8] * 8) < 0.1


# ------------------------------------------------------------------------------
# Offsets and calibration
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, code", [(STEP, 7), (-STEP, 9), (2 * STEP, 6)])
def test_preamp_offset_is_trimmed_the_right_way(offset, code):
    parameters = synthetic()
    u = parameters["preamp_u"]
    parameters["preamp_out"][4] = np.interp(u - offset, u, parameters["preamp_out"][4])
    converter = Converter(parameters)
    stored = converter.calibrate()
    assert stored[3] == code
    assert list(np.delete(stored, 3)) == [8] * 7
    assert list(converter.swept_codes(stored)) == list(stored)
    moved = converter.transitions([8] * 8)[13] - ideal_threshold(14)
    assert moved == pytest.approx(offset, abs=0.1e-3)


def test_comparator_offset_moves_only_its_threshold():
    parameters = synthetic()
    parameters["comparator_offset"][15] = 0.5 * LSB * GAIN * 0.9
    found = Converter(parameters).transitions([8] * 8)
    error = (found - ideal_threshold(np.arange(1, 32))) / LSB
    assert error[15] == pytest.approx(0.5, abs=0.01)
    assert np.abs(np.delete(error, [0, 15, 30])).max() < 0.01


def test_dnl_of_a_moved_threshold():
    parameters = synthetic()
    parameters["comparator_offset"][15] = 0.5 * LSB * GAIN * 0.9
    converter = Converter(parameters)
    assert converter.dnl([8] * 8) == pytest.approx(0.5, abs=0.03)
    parameters["comparator_offset"][15] = -0.25 * LSB * GAIN * 0.9
    assert Converter(parameters).dnl([8] * 8) == pytest.approx(0.25, abs=0.03)


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def test_common_delay_leaves_sndr_alone():
    parameters = synthetic()
    reference = Converter(parameters).sndr([8] * 8)
    parameters["network_delay"] += 300e-12
    assert Converter(parameters).sndr([8] * 8) == pytest.approx(reference, abs=0.3)


def test_skew_of_interpolated_taps_costs_sndr():
    parameters = synthetic()
    reference = Converter(parameters).sndr([8] * 8)
    interpolated = [n - 1 for n in range(1, 32) if (n - 2) % 4]
    parameters["network_delay"][interpolated] += 100e-12
    assert Converter(parameters).sndr([8] * 8) < reference - 3


def test_level_dependent_switch_delay_costs_sndr():
    parameters = synthetic()
    reference = Converter(parameters).sndr([8] * 8)
    # 1 ns/V^2 near Nyquist adds an error of 18 mV rms against 9 mV of quantisation
    parameters["switch_level"] = np.linspace(-0.5, 0.5, 101)
    parameters["switch_delay"] = 100e-12 + 1e-9 * parameters["switch_level"] ** 2
    assert Converter(parameters).sndr([8] * 8) < reference - 4


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_noise_is_summed_through_the_network():
    parameters = synthetic()
    parameters["comparator_noise"] = 0.3e-3
    parameters["preamp_noise"] = 0.1e-3
    noise = Converter(parameters).noise_rms
    direct = np.sqrt(0.3e-3 ** 2 + (0.9 * GAIN * 0.1e-3) ** 2)
    assert noise[13] == pytest.approx(direct, rel=1e-9)
    assert noise[14] < direct


# ------------------------------------------------------------------------------
# Garbled parameters
# ------------------------------------------------------------------------------

def test_missing_parameter_raises():
    parameters = synthetic()
    del parameters["network_gain"]
    with pytest.raises(ModelError):
        Converter(parameters)


def test_wrong_shape_raises():
    parameters = synthetic()
    parameters["comparator_offset"] = np.zeros(30)
    with pytest.raises(ModelError):
        Converter(parameters)


def test_value_that_is_not_finite_raises():
    parameters = synthetic()
    parameters["ladder_v"][40] = np.nan
    with pytest.raises(ModelError):
        Converter(parameters)


def test_falling_preamp_curve_raises():
    parameters = synthetic()
    parameters["preamp_out"][2] *= -1
    with pytest.raises(ModelError):
        Converter(parameters)


def test_nodes_of_the_elements():
    assert model.reference_nodes(1, 8) == (8, 120)
    assert model.reference_nodes(8, 8) == (120, 8)
    assert model.calibration_nodes(4) == (57, 72)
    assert model.calibration_nodes(5) == (72, 55)
    assert model.calibration_nodes(0) == (1, 127)
    assert model.calibration_nodes(9) == (128, 0)


# ------------------------------------------------------------------------------
# Model bench
# ------------------------------------------------------------------------------

def test_noise_seed_follows_the_run(monkeypatch):
    from flash5 import model_bench
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert model_bench.noise_seed() == 1
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert model_bench.noise_seed() == 7
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(model.BenchError):
        model_bench.noise_seed()


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossing_takes_the_passing_nearest_its_target():
    x = np.linspace(0, 4, 401)
    level = np.sin(np.pi * x)        # rises through zero at 0 and 2, falls at 1 and 3
    assert model.crossing(x, level, 1.8) == pytest.approx(2.0, abs=1e-6)
    assert model.crossing(x, level, 0.2, direction=-1) == pytest.approx(1.0, abs=1e-6)
    assert model.crossing(x, level, 3.9, direction=-1) == pytest.approx(3.0, abs=1e-6)
    assert model.crossing(x, np.ones_like(x), 1.0) is None
