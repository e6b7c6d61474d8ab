# ==============================================================================
# test_waveforms.py  reading and sampling bench output
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from flash5.waveforms import BenchError, at, codes_at, read_table, read_values, rising_edges

CASES = Path(__file__).parent / "cases"


def write_table(path, time, *columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]))


def test_table_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_table(tmp_path / "t.txt", time, 2 * time, -time)
    table = read_table(tmp_path / "t.txt", ["a", "b"])
    assert table["a"][-1] == pytest.approx(2e-9) and table["b"][-1] == pytest.approx(-1e-9)


def test_table_refuses_missing_garbled_or_short(tmp_path):
    with pytest.raises(BenchError):
        read_table(tmp_path / "none.txt", ["a"])
    with pytest.raises(BenchError):
        read_table(CASES / "garbled_table.txt", ["a", "b"])
    write_table(tmp_path / "t.txt", np.linspace(0, 1, 5), np.zeros(5))
    with pytest.raises(BenchError):
        read_table(tmp_path / "t.txt", ["a", "b"])


def test_values_from_a_log(tmp_path):
    (tmp_path / "run.log").write_text("pd_vdda_ua          =  1.250000e+00 from= 1e-6 to= 2e-6\nnoise here\n")
    assert read_values(tmp_path / "run.log", ["pd_vdda_ua"])["pd_vdda_ua"] == 1.25
    with pytest.raises(BenchError):
        read_values(tmp_path / "run.log", ["pd_vrefh_ua"])
    (tmp_path / "bad.log").write_text("pd_vdda_ua = failed\n")
    with pytest.raises(BenchError):
        read_values(tmp_path / "bad.log", ["pd_vdda_ua"])


def test_rising_edges_only():
    time = np.arange(0, 20e-9, 0.1e-9)
    clock = np.where((time % 5e-9) < 2.5e-9, 1.8, 0.0)
    edges = rising_edges(time, clock, 0.9)
    assert np.allclose(np.diff(edges), 5e-9)
    assert all(((edge % 5e-9) < 0.2e-9) or ((edge % 5e-9) > 4.8e-9) for edge in edges)
    with pytest.raises(BenchError):
        rising_edges(time, np.zeros_like(time), 0.9)


def test_sampling_and_codes():
    time = np.array([0.0, 1.0, 2.0])
    assert at(time, np.array([0.0, 1.0, 3.0]), [1.5]) == pytest.approx([2.0])
    with pytest.raises(BenchError):
        at(time, time, [2.5])
    bits = [np.array([1.8, 1.8, 0]), np.array([0, 1.8, 1.8])]   # MSB first
    assert codes_at(time, bits, [0.0, 1.0, 2.0], 0.9).tolist() == [2, 3, 1]
