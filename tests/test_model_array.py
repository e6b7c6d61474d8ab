# ==============================================================================
# test_model_array.py  readers and reductions of the model's array runs
# ==============================================================================

import os
import shutil
import stat
from pathlib import Path

import numpy as np
import pytest

from flash5 import model_array
from flash5.model_array import BenchError

CASES = Path(__file__).parent / "cases" / "model_array"
CROSSINGS_MV = [1.0, -1.0, 0.5, 0.0, -0.5, 1.5, -1.5, 0.25, 2.0, -2.0]
SLOPES = [4, 4, 4, 4, 4, 4, 4, 4, 2, 4]


def copy_case(name, folder, as_name=None):
    shutil.copy(CASES / name, folder / (as_name or name))
    return folder / (as_name or name)


def write_table(path, scale_name, names, rows):
    text = " ".join([scale_name, *names]) + "\n"
    text += "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows)
    path.write_text(text)


def write_network(folder, gain_of, frequencies=(1e3, 1e6, 1e8)):
    """One AC file per element with a frequency-flat response gain_of(comparator, column)."""
    names = [name for name in model_array.NETWORK_NAMES for _ in range(2)]
    for column, element in enumerate(model_array.ELEMENTS):
        rows = []
        for frequency in frequencies:
            row = [frequency]
            for comparator in range(1, model_array.COMPARATORS + 1):
                row += [gain_of(comparator, column), 0.0]
            rows.append(row)
        write_table(folder / f"network_{element}.txt", "frequency", names, rows)


# ------------------------------------------------------------------------------
# Preamp curves
# ------------------------------------------------------------------------------

def test_crossings_and_slopes_of_the_typed_curves():
    u, outputs = model_array.read_preamps(CASES / "preamps.txt")
    crossings, slopes = model_array.zero_crossings(u, outputs)
    assert outputs.shape == (10, 7)
    assert crossings * 1e3 == pytest.approx(CROSSINGS_MV, abs=1e-9)
    assert slopes == pytest.approx(SLOPES, rel=1e-9)


def test_a_falling_curve_has_no_crossing():
    u = np.linspace(-0.01, 0.01, 11)
    with pytest.raises(BenchError):
        model_array.zero_crossings(u, [-4 * u])


def test_a_curve_that_turns_back_fails():
    u = np.linspace(-0.01, 0.01, 11)
    with pytest.raises(BenchError):
        model_array.zero_crossings(u, [4 * (np.abs(u) - 0.005)])


def test_a_curve_that_never_crosses_fails():
    u = np.linspace(-0.01, 0.01, 11)
    with pytest.raises(BenchError):
        model_array.zero_crossings(u, [4 * u + 0.1])


def test_preamp_columns_out_of_order_fail(tmp_path):
    path = copy_case("preamps.txt", tmp_path)
    text = path.read_text().replace("out_p0", "out_xx", 1).replace("out_p1", "out_p0", 1).replace("out_xx", "out_p1")
    path.write_text(text)
    with pytest.raises(BenchError):
        model_array.read_preamps(path)


def test_a_missing_preamp_table_fails(tmp_path):
    with pytest.raises(BenchError):
        model_array.read_preamps(tmp_path / "preamps.txt")


def test_a_garbled_preamp_table_fails():
    with pytest.raises(BenchError):
        model_array.read_preamps(CASES / "preamps_garbled.txt")


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------

def ladder_rows(scale, offset_of_row):
    nodes = 0.75 + np.arange(model_array.LADDER_NODES) * 0.5 / 128
    return [[value, 0.72 + offset_of_row(value), *(nodes + offset_of_row(value))] for value in scale]


def test_ladder_is_read_at_zero_input(tmp_path):
    rows = ladder_rows([-0.004, -0.002, 0.0, 0.002], lambda value: 0.5 * value)
    write_table(tmp_path / "ladder.txt", "v-sweep", model_array.LADDER_NAMES, rows)
    ladder, vtail = model_array.read_ladder(tmp_path / "ladder.txt")
    assert ladder.shape == (129,)
    assert ladder[0] == pytest.approx(0.75, abs=1e-12)
    assert ladder[128] == pytest.approx(1.25, abs=1e-12)
    assert ladder[64] - ladder[63] == pytest.approx(0.5 / 128, rel=1e-9)
    assert vtail == pytest.approx(0.72, abs=1e-12)


def test_a_ladder_upside_down_fails(tmp_path):
    rows = [[row[0], row[1], *row[:1:-1]] for row in ladder_rows([-0.002, 0.0], lambda value: 0.0)]
    write_table(tmp_path / "ladder.txt", "v-sweep", model_array.LADDER_NAMES, rows)
    with pytest.raises(BenchError):
        model_array.read_ladder(tmp_path / "ladder.txt")


def test_a_ladder_short_of_a_node_fails(tmp_path):
    rows = [row[:-1] for row in ladder_rows([-0.002, 0.0], lambda value: 0.0)]
    write_table(tmp_path / "ladder.txt", "v-sweep", model_array.LADDER_NAMES[:-1], rows)
    with pytest.raises(BenchError):
        model_array.read_ladder(tmp_path / "ladder.txt")


# ------------------------------------------------------------------------------
# Gain and delay
# ------------------------------------------------------------------------------

def test_gain_and_delay_of_the_typed_responses():
    frequency, response = model_array.read_columns(CASES / "response.txt", ["d1", "d2", "d3"], complex_values=True)
    gain, delay = model_array.transfer(frequency, response)
    assert gain == pytest.approx([2.0, 0.5, 1.0], rel=1e-6)
    assert delay == pytest.approx([0.5e-9, 8e-9, -0.2e-9], rel=1e-6)


def test_a_response_read_as_real_fails():
    with pytest.raises(BenchError):
        model_array.read_columns(CASES / "response.txt", ["d1", "d2", "d3"])


def test_an_inverted_path_keeps_its_sign():
    frequency = np.array([1e3, 1e8])
    gain, _ = model_array.transfer(frequency, [[-3.0, -3.0 + 0.1j]])
    assert gain[0] == pytest.approx(-3.0)


def test_a_sweep_that_starts_too_high_fails():
    with pytest.raises(BenchError):
        model_array.transfer([1e5, 1e8], [[1.0, 1.0]])


def test_a_sweep_that_stops_short_of_100_mhz_fails():
    with pytest.raises(BenchError):
        model_array.transfer([1e3, 50e6], [[1.0, 1.0]])


def test_network_rows_are_comparators_and_columns_are_elements(tmp_path):
    write_network(tmp_path, lambda comparator, column: comparator + 100.0 * column)
    gain, delay = model_array.read_network(tmp_path)
    assert gain.shape == (31, 10)
    assert gain[0, 0] == 1.0
    assert gain[30, 0] == 31.0
    assert gain[0, 9] == 901.0
    assert gain[4, 2] == 205.0
    assert np.all(delay == 0.0)


def test_a_missing_element_file_fails(tmp_path):
    write_network(tmp_path, lambda comparator, column: 1.0)
    (tmp_path / "network_p4.txt").unlink()
    with pytest.raises(BenchError):
        model_array.read_network(tmp_path)


# ------------------------------------------------------------------------------
# Bias of the network deck
# ------------------------------------------------------------------------------

def test_residuals_are_referred_to_the_input(tmp_path):
    log = copy_case("network.log", tmp_path)
    residuals = model_array.check_bias(log, np.full(10, 4.0), 0.72286)
    assert residuals[0] == pytest.approx(5e-6)
    assert residuals[9] == pytest.approx(15e-6)


@pytest.mark.parametrize("element", ["p0", "dtop"])
def test_a_preamp_off_its_crossing_fails(tmp_path, element):
    log = copy_case("network.log", tmp_path)
    lines = log.read_text().splitlines()
    log.write_text("\n".join(f"residual_{element} = 4.0e-03" if line.startswith(f"residual_{element} ") else line
                             for line in lines))
    with pytest.raises(BenchError, match=element):
        model_array.check_bias(log, np.full(10, 4.0), 0.72286)


def test_another_vtail_fails(tmp_path):
    log = copy_case("network.log", tmp_path)
    with pytest.raises(BenchError):
        model_array.check_bias(log, np.full(10, 4.0), 0.73)


def test_a_missing_residual_fails(tmp_path):
    log = copy_case("network.log", tmp_path)
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "residual_p3" not in line))
    with pytest.raises(BenchError):
        model_array.check_bias(log, np.full(10, 4.0), 0.72286)


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def test_bias_point_keeps_the_netlist_and_runs_one_operating_point():
    text = "title\nr1 a 0 1k\n.control\ndc v1 0 1 0.1\n.endc\n.end\n"
    deck = model_array.bias_point_deck(text, "bias.txt")
    assert deck.startswith("title\nr1 a 0 1k\n.control\n")
    assert "\nop\nprint all > bias.txt\n" in deck
    assert "dc v1" not in deck
    with pytest.raises(BenchError):
        model_array.bias_point_deck("title\nr1 a 0 1k\n.end\n", "bias.txt")


def test_bias_point_reads_node_voltages_only():
    voltages = model_array.read_bias_point(CASES / "bias_point.txt")
    assert voltages == {"clamp": 1.2, "nbias": 0.71556666469, "vtail": 0.72285809232, "xloop.error": 1.0030754612,
                        "xcomp7.tail": 0.6412}


def test_a_garbled_bias_point_fails(tmp_path):
    (tmp_path / "bias.txt").write_text("vtail = 7.2e-01\nnbias = 0.71.5\n")
    with pytest.raises(BenchError):
        model_array.read_bias_point(tmp_path / "bias.txt")
    (tmp_path / "bias.txt").write_text("vsupply#branch = -1e-3\n")
    with pytest.raises(BenchError):
        model_array.read_bias_point(tmp_path / "bias.txt")
    with pytest.raises(BenchError):
        model_array.read_bias_point(tmp_path / "missing.txt")


def test_no_header_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(BenchError):
        model_array.array_parameters(tmp_path)
