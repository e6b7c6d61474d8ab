# ==============================================================================
# test_benches.py  bench figures from synthetic converter runs
# ==============================================================================

import numpy as np
import pytest

from flash5 import calibration, comparator, converter, logic, power
from flash5.waveforms import BenchError

VDD, LSB, PERIOD = 1.8, 31.25e-3, 5e-9
STEP = 0.05e-9


def edges_of(stop):
    return 1e-9 + PERIOD * np.arange(int((stop - 1e-9) / PERIOD) + 1)


def clock_wave(time):
    return np.where(((time - 1e-9) % PERIOD) < PERIOD / 2, VDD, 0.0)


def write(path, time, columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]), fmt="%.9e")


def ideal(inputs_lsb):
    return np.clip(np.floor(inputs_lsb + 16), 0, 31).astype(int)


def code_bits(time, edges, codes, latency):
    """Code waveforms of an ideal converter: sample k's code is put out at edge k + latency."""
    held = np.zeros_like(time, dtype=int)
    for index, edge in enumerate(edges[:-latency]):
        held[time >= edges[index + latency] + 0.2e-9] = codes[index]
    return [np.where((held >> bit) & 1, VDD, 0.0) for bit in (4, 3, 2, 1, 0)]


@pytest.fixture
def no_sta(monkeypatch):
    monkeypatch.setattr(logic, "leakage_ua", lambda process, folder: 0.5)
    monkeypatch.setattr(logic, "power_mw", lambda rate, folder: 1.0)


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------

SCHEDULE = dict(t_ramp=920e-9, t_ramp_end=1470e-9, t_mid=1472.5e-9, t_rip_mid=1510e-9,
                t_quarter=1562.5e-9, t_rip_qtr=1600e-9, t_release=1732.5e-9, lsb=LSB, vdd=VDD)


def converter_run(folder, disturb=None, late=0, trim=8):
    """A converter that is ideal unless disturb(edge, code) changes a code; 'late' codes are held after release."""
    stop = 1925e-9
    time = np.arange(0, stop, STEP)
    diff = np.interp(time, [0, 920e-9, 1470e-9, 1472.4e-9, 1472.5e-9, 1562.4e-9, 1562.5e-9, 1652.4e-9, 1652.5e-9,
                            1702.4e-9, 1702.5e-9, stop],
                     np.array([0, -17.6, 17.6, 17.6, 0.5, 0.5, -7.5, -7.5, 0.5, 0.5, 8.5, 8.5]) * LSB)
    edges = edges_of(stop)
    inputs = np.interp(edges + 0.1e-9, time, diff) / LSB
    codes = ideal(inputs)
    if disturb:
        codes = np.array([disturb(edge, code) for edge, code in zip(edges, codes)])
    release = SCHEDULE["t_release"]
    held = (edges > release - 2 * PERIOD) & (edges < release - 2 * PERIOD + late * PERIOD)
    codes[held] = 16
    pd = np.where((time > 1672.5e-9) & (time < release), VDD, 0.0)
    ripple = np.where(((time > 1510e-9) & (time < 1561e-9)) | ((time > 1600e-9) & (time < 1651e-9)), 0.025, 0.0)
    columns = [diff, clock_wave(time), pd, np.zeros_like(time), ripple] + code_bits(time, edges, codes, 2)
    write(folder / "converter.txt", time, columns)
    (folder / "schedule.txt").write_text("".join(f"{name} = {value:.9e}\n" for name, value in SCHEDULE.items()))
    bits = [(trim >> (n % 4)) & 1 for n in range(32)]
    lines = [f"pd_vdda_a = -1.0e-6\npd_vrefh_a = -0.25e-6\npd_vrefl_a = 0.125e-6\npd_ibias_a = 0.0625e-6\n"]
    lines += [f"trim_bit{n} = {VDD * bit:.3f}\n" for n, bit in enumerate(bits)]
    (folder / "run.log").write_text("".join(lines))


def test_ideal_converter(tmp_path, no_sta):
    converter_run(tmp_path)
    found = converter.figures(tmp_path)
    assert found["max_error_lsb"] == 0.0
    assert found["ramp_low_code"] == 0 and found["ramp_high_code"] == 31
    assert found["ripple_shift_lsb"] == 0
    assert found["recovery_ns"] == pytest.approx(3.5, abs=0.05)
    assert found["powerdown_current_ua"] == pytest.approx(1.9375)
    assert [found[f"trim_p{m}"] for m in range(8)] == [8] * 8
    assert found["trim_spread"] == 0


def test_converter_reports_the_trim_spread(tmp_path, no_sta):
    converter_run(tmp_path, trim=10)
    assert converter.figures(tmp_path)["trim_spread"] == 2
    converter_run(tmp_path, trim=5)
    assert converter.figures(tmp_path)["trim_spread"] == 3


def test_converter_sees_a_wrong_ramp_code(tmp_path, no_sta):
    converter_run(tmp_path, disturb=lambda edge, code: min(code + 2, 31) if 1200e-9 < edge < 1210e-9 else code)
    assert converter.figures(tmp_path)["max_error_lsb"] > 1.0


def test_converter_sees_ripple_at_quarter_scale(tmp_path, no_sta):
    converter_run(tmp_path, disturb=lambda edge, code: code - 1 if 1620e-9 < edge < 1630e-9 else code)
    found = converter.figures(tmp_path)
    assert found["ripple_shift_quarter_lsb"] == 1 and found["ripple_shift_mid_lsb"] == 0
    assert found["ripple_shift_lsb"] == 1


def test_converter_counts_a_held_code(tmp_path, no_sta):
    converter_run(tmp_path, late=6)
    assert converter.figures(tmp_path)["recovery_ns"] == pytest.approx(3.5 + 6 * 5, abs=0.05)


def test_converter_refuses_a_broken_run(tmp_path, no_sta):
    converter_run(tmp_path)
    (tmp_path / "run.log").write_text("pd_vdda_a = 1.0e-6\n")
    with pytest.raises(BenchError):
        converter.figures(tmp_path)
    (tmp_path / "converter.txt").unlink()
    with pytest.raises(BenchError):
        converter.figures(tmp_path)


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

def calibration_run(folder, offsets_mv, codes):
    """Comparators that switch at their threshold plus an offset, probed as the calibration bench does."""
    t_probe, window, span = 918.5e-9, 70e-9, 65e-9
    stop = t_probe + 8 * window + 10e-9
    time = np.arange(0, stop, STEP)
    points_t, points_v = [0.0, 200e-9], [0.0, 0.0]
    for m in range(8):
        start = t_probe + m * window
        points_t += [start, start + span]
        points_v += [(4 * m - 14) * LSB - 9.75e-3, (4 * m - 14) * LSB + 9.75e-3]
    diff = np.interp(time, points_t, points_v)
    edges = edges_of(stop)
    columns = [diff, clock_wave(time)]
    for m in range(8):
        level = (4 * m - 14) * LSB + offsets_mv[m] * 1e-3
        decided = np.interp(edges + 0.1e-9, time, diff) > level
        wave = np.zeros_like(time)
        for edge, decision in zip(edges, decided):
            wave[time >= edge + 0.5e-9] = VDD * decision
        columns.append(wave)
    write(folder / "calibration.txt", time, columns)
    (folder / "schedule.txt").write_text(f"t_probe = {t_probe}\nt_window = {window}\nt_span = {span}\nlsb = {LSB}\nvdd = {VDD}\n")
    bits = [(codes[n // 4] >> (n % 4)) & 1 for n in range(32)]
    (folder / "run.log").write_text("".join(f"trim_bit{n} = {VDD * bit:.3f}\n" for n, bit in enumerate(bits)))


def test_calibration_finds_each_residual(tmp_path):
    offsets = [0.2, -2.1, 3.3, -5.0, 1.0, 0.0, -0.4, 4.6]
    calibration_run(tmp_path, offsets, [8, 9, 7, 8, 8, 8, 10, 6])
    found = calibration.figures(tmp_path)
    for m, offset in enumerate(offsets):
        assert found[f"residual_p{m}_mv"] == pytest.approx(offset, abs=0.76)
    assert found["residual_offset_mv"] == pytest.approx(5.25, abs=0.05)
    # P6 kept code 10, so its offset before trim was 2 steps lower than what remains
    assert found["offset_p6_mv"] == pytest.approx(found["residual_p6_mv"] - 15.625, abs=1e-6)
    assert found["offset_before_trim_mv"] >= 15.0


def test_calibration_worst_in_either_order(tmp_path):
    calibration_run(tmp_path, [5.0, -1.0, 0, 0, 0, 0, 0, 0], [8] * 8)
    first = calibration.figures(tmp_path)["residual_offset_mv"]
    calibration_run(tmp_path, [-1.0, 5.0, 0, 0, 0, 0, 0, 0], [8] * 8)
    assert calibration.figures(tmp_path)["residual_offset_mv"] == pytest.approx(first)
    assert first == pytest.approx(5.25, abs=0.05)


def test_calibration_reports_a_miss_beyond_the_window(tmp_path):
    calibration_run(tmp_path, [0, 0, 0, 12.0, 0, 0, 0, 0], [8] * 8)
    assert calibration.figures(tmp_path)["residual_offset_mv"] >= 9.0


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_toggle_rate_known_answer():
    decisions = np.array([[0, 0], [1, 0], [0, 0], [0, 0]])
    assert power.toggle_rate(decisions) == pytest.approx(2 / 6)
    with pytest.raises(ValueError):
        power.toggle_rate(decisions[:1])


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

def comparator_run(folder, gain, own_offset):
    """A preamp of the given gain into a comparator that switches at own_offset at its input."""
    t_ramp, span, centre = 198.5e-9, 400e-9, -2 * LSB
    stop = t_ramp + span + 10e-9
    time = np.arange(0, stop, STEP)
    diff = np.interp(time, [0, t_ramp, t_ramp + span], [centre - 0.02, centre - 0.02, centre + 0.02])
    plus = 1.2 + gain * (diff - centre) / 2
    minus = 1.2 - gain * (diff - centre) / 2
    edges = edges_of(stop)
    decision = np.zeros_like(time)
    for edge in edges:
        decision[time >= edge + 0.5e-9] = VDD * (np.interp(edge, time, plus - minus) > own_offset)
    write(folder / "comparator.txt", time, [diff, clock_wave(time), decision, plus, minus])
    (folder / "schedule.txt").write_text(f"t_ramp = {t_ramp}\nt_span = {span}\nv_centre = {centre}\nvdd = {VDD}\n")


def test_comparator_offset_is_divided_by_the_gain(tmp_path):
    comparator_run(tmp_path, 4.0, 8e-3)
    found = comparator.figures(tmp_path)
    assert found["preamp_gain"] == pytest.approx(4.0, rel=0.01)
    assert found["offset_referred_mv"] == pytest.approx(2.0, abs=0.3)
    comparator_run(tmp_path, 2.0, -8e-3)
    found = comparator.figures(tmp_path)
    assert found["preamp_gain"] == pytest.approx(2.0, rel=0.01)
    assert found["offset_referred_mv"] == pytest.approx(-4.0, abs=0.6)


def test_comparator_refuses_an_inverted_chain(tmp_path):
    comparator_run(tmp_path, -4.0, 0.0)
    with pytest.raises((BenchError, ValueError)):
        comparator.figures(tmp_path)


def power_run(folder, amplitude_lsb, vdda_current):
    """An ideal converter on a coherent tone, with the bench's source currents in its log."""
    count, cycles, t_start = 32, 15, 118.5e-9
    stop = t_start + (count + 4) * PERIOD
    time = np.arange(0, stop, STEP)
    edges = edges_of(stop)
    phase = 2 * np.pi * cycles / count * (edges - edges[edges > t_start][0]) / PERIOD + 0.3
    codes = ideal(amplitude_lsb * np.sin(phase))
    therm = [np.zeros_like(time) for _ in range(31)]
    write(folder / "power.txt", time, [clock_wave(time)] + code_bits(time, edges, codes, 2) + therm)
    (folder / "schedule.txt").write_text(f"t_start = {t_start}\nsamples = {count}\ncycles = {cycles}\nlsb = {LSB}\nvdd = {VDD}\n")
    (folder / "run.log").write_text(f"vdda_a = {vdda_current}\nvrefh_a = -30e-6\nvrefl_a = 30e-6\n"
                                    "ibias_a = 20e-6\nibias_v = 0.7\n")


def test_power_adds_the_sources_and_the_logic(tmp_path, no_sta):
    power_run(tmp_path, 15.36, -5e-3)
    found = power.figures(tmp_path)
    assert found["vdda_mw"] == pytest.approx(9.0)
    # the ladder takes 30 uA from 1.25 V and returns it at 0.75 V
    assert found["vrefh_mw"] + found["vrefl_mw"] == pytest.approx(0.015)
    assert found["ibias_mw"] == pytest.approx(0.014)
    assert found["total_mw"] == pytest.approx(9.029 + 1.0)
    assert found["sndr_db"] > 25
    power_run(tmp_path, 15.36, -10e-3)
    assert power.figures(tmp_path)["vdda_mw"] == pytest.approx(18.0)
