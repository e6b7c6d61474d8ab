# ==============================================================================
# measure.py  converter figures from sampled inputs and codes
# ==============================================================================

import numpy as np

from .waveforms import BenchError, at, codes_at, rising_edges

LEVELS = 32
LSB_V = 0.03125
TRIM_STEP_V = 2 * LSB_V / 8
CLOCK_PERIOD = 5e-9
OUTPUT_LATENCY = 2
# Codes are read late in the cycle, after the logic's slowest output delay of 3.7 ns
OUTPUT_READ_DELAY = 4.5e-9
INPUT_READ_DELAY = 0.1e-9
CODE_BITS = ["code4", "code3", "code2", "code1", "code0"]


def bin_error(inputs_lsb, codes):
    """Distance in LSB from each input to the input range of the code it gave.

    Threshold n sits at (n - 16) LSB, so code k is right for inputs in [k - 16, k - 15), with the end codes
    open to either side. An input inside its code's range has error 0."""
    inputs_lsb, codes = np.asarray(inputs_lsb, dtype=float), np.asarray(codes, dtype=int)
    if inputs_lsb.shape != codes.shape:
        raise ValueError("inputs and codes differ in length")
    if np.any((codes < 0) | (codes >= LEVELS)):
        raise ValueError("a code lies outside 0 to 31")
    low = np.where(codes == 0, -np.inf, codes - 16.0)
    high = np.where(codes == LEVELS - 1, np.inf, codes - 15.0)
    return np.maximum(0.0, np.maximum(low - inputs_lsb, inputs_lsb - high))


def max_error(inputs_lsb, codes):
    if len(codes) == 0:
        raise ValueError("no codes to judge")
    return float(np.max(bin_error(inputs_lsb, codes)))


def code_shift(reference_codes, disturbed_codes):
    """Largest move of the disturbed codes from the most frequent reference code."""
    reference_codes, disturbed_codes = np.asarray(reference_codes, dtype=int), np.asarray(disturbed_codes, dtype=int)
    if reference_codes.size == 0 or disturbed_codes.size == 0:
        raise ValueError("a window holds no codes")
    values, counts = np.unique(reference_codes, return_counts=True)
    reference = values[np.argmax(counts)]
    return int(np.max(np.abs(disturbed_codes - reference)))


def recovery_time(edge_times, codes, input_lsb, release, tolerance=1.0):
    """Time from release to the first code after which every code lies within tolerance of the input.

    edge_times are the clock edges that put each code out. A code held from before the release counts
    like any other. Returns None where the last code is still out of tolerance."""
    edge_times, codes = np.asarray(edge_times, dtype=float), np.asarray(codes, dtype=int)
    after = edge_times > release
    times, codes = edge_times[after], codes[after]
    if times.size == 0:
        raise ValueError("no code follows the release")
    wrong = bin_error(np.full(codes.shape, float(input_lsb)), codes) > tolerance
    if wrong[-1]:
        return None
    first_good = np.nonzero(wrong)[0][-1] + 1 if wrong.any() else 0
    return float(times[first_good] - release)


def threshold_crossing(inputs, decisions):
    """Input at which a comparator's decisions turn from 0 to 1 over a rising staircase.

    Returns the midpoint between the last 0 and the first 1. Decisions that do not turn exactly once
    raise ValueError, since the crossing is then unknown."""
    inputs, decisions = np.asarray(inputs, dtype=float), np.asarray(decisions, dtype=int)
    if inputs.size < 2 or np.any(np.diff(inputs) <= 0):
        raise ValueError("the staircase must rise")
    turns = np.nonzero(np.diff(decisions) != 0)[0]
    if turns.size != 1 or decisions[0] != 0:
        raise ValueError(f"decisions {decisions.tolist()} do not turn from 0 to 1 exactly once")
    return float((inputs[turns[0]] + inputs[turns[0] + 1]) / 2)


def offset_before_trim(residual_v, code):
    """Preamp offset before trim: each code above 8 raises the reference by one trim step."""
    return residual_v - (code - 8) * TRIM_STEP_V


def trim_codes(bits):
    """4-bit codes of preamps P0 to P7 from trim[31:0] given as 32 bits, bit 0 first."""
    bits = list(bits)
    if len(bits) != 32:
        raise ValueError("trim has 32 bits")
    return [sum(bits[4 * m + b] << b for b in range(4)) for m in range(8)]


def power_spectrum(codes):
    """One-sided power spectrum of a record, its mean removed, in code squared times count squared."""
    codes = np.asarray(codes, dtype=float)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    # Bins below Nyquist stand for two sides of the spectrum, the Nyquist bin for one.
    spectrum[1:] *= 2
    if codes.size % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def sndr_db(codes, cycles):
    """SNDR of a coherently sampled tone of the given number of cycles, from its codes."""
    count = np.asarray(codes).size
    if count < 8 or not 0 < cycles < count / 2:
        raise ValueError("the record is too short or the tone is not below Nyquist")
    spectrum = power_spectrum(codes)
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def tone_bin(count, cycles, order=1):
    """Bin of a coherent tone's harmonic after folding about Nyquist."""
    folded = (order * cycles) % count
    return min(folded, count - folded)


def tone_amplitude(codes, cycles):
    """Amplitude of the sine of the given number of cycles fitted to a record, in codes."""
    count = np.asarray(codes).size
    if count < 8 or not 0 < cycles < count / 2:
        raise ValueError("the record is too short or the tone is not below Nyquist")
    return float(np.sqrt(power_spectrum(codes)[cycles] * 2) / count)


def harmonic_dbc(codes, cycles, order):
    """Power of a harmonic of a coherent tone against the tone, in dBc, folded about Nyquist."""
    count = np.asarray(codes).size
    if order < 2:
        raise ValueError("a harmonic has order 2 or more")
    spectrum = power_spectrum(codes)
    harmonic = tone_bin(count, cycles, order)
    if harmonic in (0, cycles):
        raise ValueError(f"harmonic {order} of {cycles} cycles in {count} samples folds onto the tone or DC")
    if spectrum[harmonic] <= 0:
        return float("-inf")
    return float(10 * np.log10(spectrum[harmonic] / spectrum[cycles]))


def clocked_codes(table, schedule):
    """Sampling edges, the input in LSB at each, the code it gave and the edge that put the code out.

    table holds the run's time, clk, diff and code4 to code0 waveforms, and schedule its lsb and vdd.
    Sample k's code is read at edge k + 2, after the logic's output delay. Samples whose code is not
    out before the end of the run are dropped."""
    time, half = np.asarray(table["time"], dtype=float), schedule["vdd"] / 2
    edges = rising_edges(time, np.asarray(table["clk"], dtype=float), half)
    edges = edges[edges + OUTPUT_READ_DELAY < time[-1]]
    if edges.size <= OUTPUT_LATENCY:
        raise BenchError(f"the run holds {edges.size} clock edges, too few for a code")
    samples, outputs = edges[:-OUTPUT_LATENCY], edges[OUTPUT_LATENCY:]
    inputs = at(time, table["diff"], samples + INPUT_READ_DELAY) / schedule["lsb"]
    codes = codes_at(time, [table[name] for name in CODE_BITS], outputs + OUTPUT_READ_DELAY, half)
    return samples, inputs, codes, outputs


def average_current(time, charge, start, stop):
    """Mean current over [start, stop] from the waveform of the charge that a meter integrated."""
    time, charge = np.asarray(time, dtype=float), np.asarray(charge, dtype=float)
    if not start < stop:
        raise ValueError("a window must end after it starts")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    begin, end = np.interp([start, stop], time, charge)
    return float((end - begin) / (stop - start))


def relative_change_pct(early, late):
    """Change from an early to a late value, in percent of the late value."""
    if late <= 0:
        raise ValueError("the late value must be positive")
    return float(100 * abs(early - late) / late)


def first_rise(time, signal, level, start):
    """First time at or after start at which signal rises through level, or None."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    crossings = time[index] + share * (time[index + 1] - time[index])
    crossings = crossings[crossings >= start]
    return float(crossings[0]) if crossings.size else None
