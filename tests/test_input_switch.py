# ==============================================================================
# test_input_switch.py  differential delay figures from synthetic tables
# ==============================================================================

import numpy as np
import pytest

from flash5 import input_switch
from flash5.waveforms import BenchError

LEVELS = np.linspace(-0.5, 0.5, 17)


def write(folder, delays, levels=LEVELS):
    rows = np.column_stack([levels, delays])
    text = "# level_v  dbot p0 p1 p2 p3 p4 p5 p6 p7 dtop (ps)\n"
    text += "".join(" ".join(f"{value:.6g}" for value in row) + "\n" for row in rows)
    (folder / "diff_delay.txt").write_text(text)


def flat(value=480.0):
    return np.full((LEVELS.size, 10), value)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_even_delay_change_is_read_per_element(tmp_path):
    delays = flat()
    delays[:, 4] += 40.0 * (1 - (LEVELS / 0.5) ** 2)
    write(tmp_path, delays)
    found = input_switch.figures(tmp_path)
    assert found["diff_delay_change_p3_ps"] == pytest.approx(40.0, abs=1e-3)
    assert found["diff_delay_change_p2_ps"] == 0.0
    assert found["diff_delay_change_ps"] == pytest.approx(40.0, abs=1e-3)


def test_a_falling_delay_counts_like_a_rising_one(tmp_path):
    delays = flat()
    delays[:, 0] -= 12.0 * (LEVELS + 0.5)
    write(tmp_path, delays)
    assert input_switch.figures(tmp_path)["diff_delay_change_ps"] == pytest.approx(12.0, abs=1e-3)


def test_worst_element_in_either_order(tmp_path):
    delays = flat()
    delays[:, 1] += 5.0 * LEVELS
    delays[:, 8] += 20.0 * LEVELS
    write(tmp_path, delays)
    first = input_switch.figures(tmp_path)["diff_delay_change_ps"]
    write(tmp_path, delays[:, ::-1])
    assert input_switch.figures(tmp_path)["diff_delay_change_ps"] == pytest.approx(first)
    assert first == pytest.approx(20.0, abs=1e-3)


def test_a_constant_delay_is_no_change(tmp_path):
    write(tmp_path, flat(500.0))
    assert input_switch.figures(tmp_path)["diff_delay_change_ps"] == 0.0


# ------------------------------------------------------------------------------
# Tables that cannot be measured
# ------------------------------------------------------------------------------

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        input_switch.figures(tmp_path)


def test_a_garbled_table_fails(tmp_path):
    (tmp_path / "diff_delay.txt").write_text("-0.5 460.5 garbled\n")
    with pytest.raises(BenchError):
        input_switch.figures(tmp_path)


def test_a_table_short_of_an_element_fails(tmp_path):
    write(tmp_path, flat()[:, :9])
    with pytest.raises(BenchError):
        input_switch.figures(tmp_path)


def test_a_table_short_of_the_range_fails(tmp_path):
    write(tmp_path, flat()[:9], LEVELS[:9])
    with pytest.raises(BenchError):
        input_switch.figures(tmp_path)


def test_levels_out_of_order_fail(tmp_path):
    write(tmp_path, flat(), LEVELS[::-1])
    with pytest.raises(BenchError):
        input_switch.figures(tmp_path)


def test_a_delay_that_is_not_a_number_fails(tmp_path):
    delays = flat()
    delays[3, 2] = np.nan
    write(tmp_path, delays)
    with pytest.raises(BenchError):
        input_switch.figures(tmp_path)
