# ==============================================================================
# test_agreement.py  transition levels read from the core's ramp
# ==============================================================================

import numpy as np
import pytest

from flash5 import agreement
from flash5.model import LSB, ideal_threshold
from flash5.waveforms import BenchError

THRESHOLDS = ideal_threshold(np.arange(1, 32))


def ramp(lag, offsets=0.0, points=2001):
    """Comparator inputs of gain 3 through an up-and-down ramp, lagging the input by lag volts."""
    up = np.linspace(-0.55, 0.55, points)
    x = np.concatenate([up, up[-2::-1]])
    behind = np.concatenate([up - lag, up[-2::-1] + lag])
    levels = 3 * (behind[None, :] - (THRESHOLDS + offsets)[:, None])
    return x, levels


def test_lag_cancels_between_the_two_halves():
    found, difference = agreement.sweep_transitions(*ramp(lag=0.4e-3))
    assert np.abs(found - THRESHOLDS).max() < 1e-6
    assert difference == pytest.approx(np.full(31, 0.8e-3), abs=1e-6)


def test_known_offsets_are_found_with_their_sign():
    offsets = np.linspace(-0.2, 0.3, 31) * LSB
    found, _ = agreement.sweep_transitions(*ramp(lag=0.0, offsets=offsets))
    assert found - THRESHOLDS == pytest.approx(offsets, abs=1e-6)


def test_falling_input_is_not_taken_as_rising():
    x, levels = ramp(lag=0.0)
    with pytest.raises(BenchError):
        agreement.crossings(x[:2001], -levels[:, :2001], +1)


def test_sweep_that_never_turns_fails():
    x, levels = ramp(lag=0.0)
    with pytest.raises(BenchError):
        agreement.sweep_transitions(x[:2001], levels[:, :2001])


def test_nets_of_the_comparators():
    assert agreement.comparator_nets(1) == ("xcore.xdbot.cp1", "xcore.xdbot.cn1")
    assert agreement.comparator_nets(2) == ("xcore.xp0.cp0", "xcore.xp0.cn0")
    assert agreement.comparator_nets(17) == ("xcore.xp3.cp3", "xcore.xp3.cn3")
    assert agreement.comparator_nets(30) == ("xcore.xp7.cp0", "xcore.xp7.cn0")
    assert agreement.comparator_nets(31) == ("xcore.xp7.cp1", "xcore.xp7.cn1")


def test_missing_sweep_file_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(agreement.spice, "run", lambda *args, **kwargs: None)
    with pytest.raises(BenchError):
        agreement.core_transitions(tmp_path, 1.8)
