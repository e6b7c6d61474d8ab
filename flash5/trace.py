# ==============================================================================
# trace.py  near-Nyquist loss by mechanism, from a trace run
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

from . import measure
from .waveforms import BenchError, at, read_table, read_values, rising_edges

LSB = measure.LSB_V
ELEMENTS = [0, 1, 2, 4, 5, 6]
SCHEDULE = ["t_start", "samples", "cycles", "vdd"]
COLUMNS = (["diff", "clk"] + [f"therm{n}" for n in range(1, 32)]
           + [f"xp{m}.{net}" for m in ELEMENTS for net in ("inp", "inn", "refp", "refn")])
THERM_READ_DELAY = 4e-9


def fit_tone(time, signal, frequency, harmonics=(1, 3)):
    """Least-squares fit of DC and sines at the given harmonics of frequency.

    Returns the DC value, {harmonic: (amplitude, phase)} with signal = amplitude * sin(w t + phase)
    for each, and the rms of what the fit leaves."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.size < 4 * (1 + 2 * len(harmonics)):
        raise BenchError("too few points to fit the tone")
    omega = 2 * np.pi * frequency
    columns = [np.ones_like(time)]
    for harmonic in harmonics:
        columns += [np.sin(harmonic * omega * time), np.cos(harmonic * omega * time)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    fitted = {h: (float(np.hypot(coefficients[1 + 2 * i], coefficients[2 + 2 * i])),
                  float(np.arctan2(coefficients[2 + 2 * i], coefficients[1 + 2 * i])))
              for i, h in enumerate(harmonics)}
    return float(coefficients[0]), fitted, float(np.std(signal - basis @ coefficients))


def path_figures(time, node, source, frequency):
    """Gain, delay and third harmonic of a node against the source tone that drives it."""
    _, into, _ = fit_tone(time, source, frequency)
    _, out, _ = fit_tone(time, node, frequency)
    gain = out[1][0] / into[1][0]
    lag = (into[1][1] - out[1][1]) % (2 * np.pi)
    if lag > np.pi:
        lag -= 2 * np.pi
    return {"gain": gain, "delay_ps": 1e12 * lag / (2 * np.pi * frequency),
            "hd3_dbc": 20 * np.log10(out[3][0] / out[1][0])}


def disturbance_lsb(time, node, frequency):
    """Amplitude of a node's motion at the tone's frequency, and what no tone harmonic explains, in LSB."""
    _, fitted, rest = fit_tone(time, node, frequency)
    return fitted[1][0] / LSB, rest / LSB


def reference_at_decision_lsb(time, inputs, reference):
    """Largest move of a reference from its median, in LSB, at the moments its preamp balances.

    The preamp balances where its input difference crosses its reference difference, which is
    when its own comparator and its neighbours decide on it."""
    time, inputs, reference = (np.asarray(value, dtype=float) for value in (time, inputs, reference))
    balance = inputs - reference
    index = np.nonzero(np.sign(balance[:-1]) != np.sign(balance[1:]))[0]
    if index.size < 4:
        raise BenchError(f"the input crosses the reference {index.size} times, too few to judge")
    share = balance[index] / (balance[index] - balance[index + 1])
    moments = reference[index] + share * (reference[index + 1] - reference[index])
    return float(np.abs(moments - np.median(reference)).max() / LSB)


def record_codes(time, therm, edges, count):
    """Thermometer sums read THERM_READ_DELAY after each of the first count sampling edges."""
    if edges.size < count:
        raise BenchError(f"the record holds {edges.size} sampling edges, fewer than {count}")
    moments = edges[:count] + THERM_READ_DELAY
    return np.sum([at(time, bit, moments) > 0.5 for bit in therm], axis=0)


def figures(folder):
    folder = Path(folder)
    table = read_table(folder / "trace.txt", COLUMNS)
    schedule = read_values(folder / "schedule.txt", SCHEDULE)
    count, cycles = int(schedule["samples"]), int(schedule["cycles"])
    frequency = cycles / count / measure.CLOCK_PERIOD
    time = table["time"]
    edges = rising_edges(time, table["clk"], schedule["vdd"] / 2)
    edges = edges[edges > schedule["t_start"]]
    window = (time >= edges[0]) & (time <= edges[min(count, edges.size) - 1])

    therm = [table[f"therm{n}"] / schedule["vdd"] for n in range(1, 32)]
    codes = record_codes(time, therm, edges, count)
    found = {"sndr_db": measure.sndr_db(codes, cycles), "amplitude_lsb": measure.tone_amplitude(codes, cycles),
             "hd3_dbc": measure.harmonic_dbc(codes, cycles, 3)}
    source = table["diff"][window]
    for element in ELEMENTS:
        node = (table[f"xp{element}.inp"] - table[f"xp{element}.inn"])[window]
        for key, value in path_figures(time[window], node, source, frequency).items():
            found[f"input_p{element}_{key}"] = value
        reference = (table[f"xp{element}.refp"] - table[f"xp{element}.refn"])[window]
        tone, rest = disturbance_lsb(time[window], reference, frequency)
        found[f"reference_p{element}_lsb"], found[f"reference_p{element}_rest_lsb"] = tone, rest
        found[f"reference_p{element}_decision_lsb"] = reference_at_decision_lsb(time[window], node, reference)
    found["reference_decision_lsb"] = max(found[f"reference_p{element}_decision_lsb"] for element in ELEMENTS)
    return found


def main(argv):
    try:
        found = figures(argv[1] if len(argv) > 1 else ".")
    except (BenchError, ValueError, OSError) as error:
        print(f"trace: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
