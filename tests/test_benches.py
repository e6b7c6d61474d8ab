# ==============================================================================
# test_benches.py  bench figures from synthetic converter runs
# ==============================================================================

import numpy as np
import pytest

from flash5 import calibration, comparator, converter, power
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


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------

SCHEDULE = dict(t_ramp=467.5e-9, t_ramp_end=997.5e-9, lsb=LSB, vdd=VDD)


def converter_run(folder, disturb=None, trim=8, done=447e-9):
    """A converter that is ideal unless disturb(edge, code) changes a code, calibrated until 'done'."""
    stop = 1012.5e-9
    time = np.arange(0, stop, STEP)
    diff = np.interp(time, [0, 200e-9, 467.5e-9, 997.5e-9, stop], np.array([0, 0, -16.96, 16.96, 16.96]) * LSB)
    edges = edges_of(stop)
    inputs = np.interp(edges + 0.1e-9, time, diff) / LSB
    codes = ideal(inputs)
    if disturb:
        codes = np.array([disturb(edge, code) for edge, code in zip(edges, codes)])
    cal = np.where((time > 186e-9) & (time < done), VDD, 0.0)
    columns = [diff, clock_wave(time), cal] + code_bits(time, edges, codes, 2)
    write(folder / "converter.txt", time, columns)
    (folder / "schedule.txt").write_text("".join(f"{name} = {value:.9e}\n" for name, value in SCHEDULE.items()))
    bits = [(trim >> (n % 4)) & 1 for n in range(32)]
    trace = [cal, np.zeros_like(time), np.where(time >= done, VDD, 0.0), np.full_like(time, 0.6)]
    trace += [np.full_like(time, VDD * bit) for bit in bits]
    write(folder / "calibration_trace.txt", time, trace)
    lines = [f"trim_bit{n} = {VDD * bit:.3f}\n" for n, bit in enumerate(bits)]
    (folder / "run.log").write_text("".join(lines))


def test_ideal_converter(tmp_path):
    converter_run(tmp_path)
    found = converter.figures(tmp_path)
    assert found["max_error_lsb"] == 0.0
    assert found["ramp_low_code"] == 0 and found["ramp_high_code"] == 31
    assert found["ramp_samples"] == 106
    assert found["cal_done_ns"] == pytest.approx(447, abs=0.1)
    assert [found[f"trim_p{m}"] for m in range(8)] == [8] * 8
    assert found["trim_spread"] == 0


def test_converter_reports_the_trim_spread(tmp_path):
    converter_run(tmp_path, trim=10)
    assert converter.figures(tmp_path)["trim_spread"] == 2
    converter_run(tmp_path, trim=5)
    assert converter.figures(tmp_path)["trim_spread"] == 3


def test_converter_sees_a_wrong_ramp_code(tmp_path):
    converter_run(tmp_path, disturb=lambda edge, code: min(code + 2, 31) if 700e-9 < edge < 710e-9 else code)
    # a code two above its input's lies 1 to 2 LSB from that input
    assert 1.0 < converter.figures(tmp_path)["max_error_lsb"] <= 2.0
    converter_run(tmp_path, disturb=lambda edge, code: max(code - 3, 0) if 700e-9 < edge < 710e-9 else code)
    assert 2.0 < converter.figures(tmp_path)["max_error_lsb"] <= 3.0


def test_converter_refuses_a_late_calibration(tmp_path):
    converter_run(tmp_path, done=480e-9)
    with pytest.raises(BenchError):
        converter.figures(tmp_path)


def test_converter_refuses_a_broken_run(tmp_path):
    converter_run(tmp_path)
    (tmp_path / "run.log").write_text("trim_bit0 = 1.8\n")
    with pytest.raises(BenchError):
        converter.figures(tmp_path)
    converter_run(tmp_path)
    (tmp_path / "calibration_trace.txt").write_text("0 1 0\n")
    with pytest.raises(BenchError):
        converter.figures(tmp_path)
    (tmp_path / "converter.txt").unlink()
    with pytest.raises(BenchError):
        converter.figures(tmp_path)


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

def calibration_run(folder, offsets_mv, codes, cal_off=450e-9):
    """Comparators that switch at their threshold plus an offset, probed by the calibration bench's staircase."""
    t_probe, window = 471.5e-9, 70e-9
    stop = t_probe + 8 * window + 5e-9
    time = np.arange(0, stop, STEP)
    points_t, points_v = [0.0, 200e-9, t_probe - 10e-9], [0.0, 0.0, -14 * LSB - 8.25e-3]
    for m in range(8):
        start = t_probe + m * window
        for j in range(12):
            slot = 0 if j == 0 else j + 2
            level = (4 * m - 14) * LSB - 8.25e-3 + 1.5e-3 * j
            if slot:
                points_t.append(start + slot * PERIOD - 0.1e-9)
                points_v.append(points_v[-1])
            points_t.append(start + slot * PERIOD)
            points_v.append(level)
        points_t.append(start + window - 0.1e-9)
        points_v.append(points_v[-1])
    diff = np.interp(time, points_t, points_v)
    edges = edges_of(stop)
    cal = np.where((time > 186e-9) & (time < cal_off), VDD, 0.0)
    columns = [diff, clock_wave(time), cal]
    for m in range(8):
        level = (4 * m - 14) * LSB + offsets_mv[m] * 1e-3
        decided = np.interp(edges - 0.05e-9, time, diff) > level
        wave = np.zeros_like(time)
        for edge, decision in zip(edges, decided):
            wave[time >= edge + 0.8e-9] = VDD * decision
        columns.append(wave)
    write(folder / "calibration.txt", time, columns)
    (folder / "schedule.txt").write_text(f"t_probe = {t_probe}\nt_window = {window}\nlsb = {LSB}\nvdd = {VDD}\n")
    bits = [(codes[n // 4] >> (n % 4)) & 1 for n in range(32)]
    (folder / "run.log").write_text("".join(f"trim_bit{n} = {VDD * bit:.3f}\n" for n, bit in enumerate(bits)))


def test_calibration_finds_each_residual(tmp_path):
    offsets = [0.2, -2.1, 3.3, -5.0, 1.0, 0.0, -0.4, 4.6]
    calibration_run(tmp_path, offsets, [8, 9, 7, 8, 8, 8, 10, 6])
    found = calibration.figures(tmp_path)
    for m, offset in enumerate(offsets):
        assert found[f"residual_p{m}_mv"] == pytest.approx(offset, abs=0.76)
    assert found["residual_offset_mv"] == pytest.approx(4.5, abs=0.05)
    # P6 kept code 10, so its offset before trim was 2 steps lower than what remains
    assert found["offset_p6_mv"] == pytest.approx(found["residual_p6_mv"] - 15.625, abs=1e-6)
    assert found["offset_cal_p6_mv"] == pytest.approx(-15.625)
    assert found["offset_cal_p7_mv"] == pytest.approx(15.625)
    assert found["offset_before_trim_mv"] >= 15.0
    # P3 reads 4.5 mV from the code it kept, 0.6 mV beyond the half step that calibration can tell
    assert found["mode_difference_mv"] == pytest.approx(4.5 - 3.906, abs=0.05)


def test_calibration_worst_in_either_order(tmp_path):
    calibration_run(tmp_path, [5.0, -1.0, 0, 0, 0, 0, 0, 0], [8] * 8)
    first = calibration.figures(tmp_path)["residual_offset_mv"]
    calibration_run(tmp_path, [-1.0, 5.0, 0, 0, 0, 0, 0, 0], [8] * 8)
    assert calibration.figures(tmp_path)["residual_offset_mv"] == pytest.approx(first)
    assert first == pytest.approx(4.5, abs=0.05)


def test_calibration_sign_of_the_residual(tmp_path):
    calibration_run(tmp_path, [0, 0, 0, 0, 3.0, -6.0, 0, 0], [8] * 8)
    found = calibration.figures(tmp_path)
    assert found["residual_p4_mv"] == pytest.approx(3.0, abs=0.76)
    assert found["residual_p5_mv"] == pytest.approx(-6.0, abs=0.76)


def test_calibration_reports_a_miss_beyond_the_window(tmp_path):
    calibration_run(tmp_path, [0, 0, 0, 12.0, 0, 0, 0, 0], [8] * 8)
    assert calibration.figures(tmp_path)["residual_offset_mv"] >= 8.0


def test_calibration_refuses_a_probe_in_calibration_mode(tmp_path):
    calibration_run(tmp_path, [0] * 8, [8] * 8, cal_off=500e-9)
    with pytest.raises(BenchError):
        calibration.figures(tmp_path)


def test_calibration_refuses_missing_or_garbled_files(tmp_path):
    calibration_run(tmp_path, [0] * 8, [8] * 8)
    (tmp_path / "schedule.txt").write_text("t_probe = x\n")
    with pytest.raises(BenchError):
        calibration.figures(tmp_path)
    (tmp_path / "calibration.txt").unlink()
    with pytest.raises(BenchError):
        calibration.figures(tmp_path)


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
