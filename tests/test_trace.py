# ==============================================================================
# test_trace.py  tone fits of the trace runs on known signals
# ==============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from flash5 import trace
from flash5.waveforms import BenchError

FREQUENCY = 61 / 128 * 200e6
TIME = np.arange(0, 640e-9, 0.1e-9)
OMEGA = 2 * np.pi * FREQUENCY


def test_fit_finds_dc_amplitude_phase_and_third_harmonic():
    signal = 0.3 + 2.0 * np.sin(OMEGA * TIME + 0.5) + 0.1 * np.sin(3 * OMEGA * TIME)
    dc, fitted, rest = trace.fit_tone(TIME, signal, FREQUENCY)
    assert dc == pytest.approx(0.3, abs=1e-9)
    assert fitted[1][0] == pytest.approx(2.0, rel=1e-9) and fitted[1][1] == pytest.approx(0.5, abs=1e-9)
    assert fitted[3][0] == pytest.approx(0.1, rel=1e-9)
    assert rest < 1e-9


def test_path_gain_and_delay_keep_their_sign():
    source = 0.48 * np.sin(OMEGA * TIME)
    late = 0.9 * 0.48 * np.sin(OMEGA * (TIME - 100e-12))
    early = 0.45 * 0.48 * np.sin(OMEGA * (TIME + 100e-12))
    assert trace.path_figures(TIME, late, source, FREQUENCY)["gain"] == pytest.approx(0.9, rel=1e-6)
    assert trace.path_figures(TIME, late, source, FREQUENCY)["delay_ps"] == pytest.approx(100, abs=0.01)
    assert trace.path_figures(TIME, early, source, FREQUENCY)["delay_ps"] == pytest.approx(-100, abs=0.01)
    assert trace.path_figures(TIME, early, source, FREQUENCY)["gain"] == pytest.approx(0.45, rel=1e-6)


def test_path_third_harmonic_in_dbc():
    source = np.sin(OMEGA * TIME)
    node = np.sin(OMEGA * TIME) + 0.01 * np.sin(3 * OMEGA * TIME)
    assert trace.path_figures(TIME, node, source, FREQUENCY)["hd3_dbc"] == pytest.approx(-40, abs=1e-6)


def test_disturbance_in_lsb():
    node = 1.0 + 5e-3 * np.sin(OMEGA * TIME + 1.0)
    tone, rest = trace.disturbance_lsb(TIME, node, FREQUENCY)
    assert tone == pytest.approx(0.16, rel=1e-6)
    assert rest < 1e-6


def test_a_short_record_fails():
    therm = [np.zeros_like(TIME)] * 31
    with pytest.raises(BenchError):
        trace.record_codes(TIME, therm, np.array([10e-9, 15e-9]), 128)
    with pytest.raises(BenchError):
        trace.fit_tone(TIME[:5], TIME[:5], FREQUENCY)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(BenchError):
        trace.figures(tmp_path)


def test_the_deck_writes_the_columns_in_the_reader_order():
    deck = (Path(__file__).resolve().parent.parent / "benches/blocks/trace.sp").read_text()
    written = re.search(r"^wrdata trace\.txt(.*?)(?=^[^+])", deck, re.S | re.M)[1]
    vectors = re.findall(r"v\(([^)]+)\)", written)
    names = [re.sub(r"^xflash\.(xcore\.)?", "", vector) for vector in vectors]
    assert names == trace.COLUMNS


def test_reference_at_the_decision_takes_the_worst_crossing():
    inputs = 0.3 * np.sin(OMEGA * TIME)
    steady = np.full_like(TIME, 0.05)
    assert trace.reference_at_decision_lsb(TIME, inputs, steady) == pytest.approx(0.0, abs=1e-9)
    kicked = 0.05 + 2e-3 * np.cos(OMEGA * TIME)
    # the input crosses 0.05 V where the cosine is near its peak, rising and falling alike
    assert trace.reference_at_decision_lsb(TIME, inputs, kicked) == pytest.approx(0.064, rel=0.02)
    doubled = 0.05 + 4e-3 * np.cos(OMEGA * TIME)
    assert trace.reference_at_decision_lsb(TIME, inputs, doubled) == pytest.approx(0.128, rel=0.02)


def test_reference_that_is_never_crossed_fails():
    with pytest.raises(BenchError):
        trace.reference_at_decision_lsb(TIME, 0.3 * np.sin(OMEGA * TIME), np.full_like(TIME, 0.5))
