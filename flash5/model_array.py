# ==============================================================================
# model_array.py  ladder, preamp and network parameters of the model
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np

from . import spice
from .waveforms import BenchError, read_values

ELEMENTS = ["dbot", "p0", "p1", "p2", "p3", "p4", "p5", "p6", "p7", "dtop"]
COMPARATORS = 31
LADDER_NODES = 129
NETWORK_FREQUENCY = 100e6
LOWEST_FREQUENCY = 10e3

# The network deck biases each preamp at the crossing found in the unloaded deck.
# A residual beyond this, referred to the input, means the two decks did not draw
# the same mismatch sample.
RESIDUAL_LIMIT_V = 0.2e-3
VTAIL_MATCH_V = 1e-4

PREAMP_NAMES = ["v(u)"] + [f"out_{element}" for element in ELEMENTS]
LADDER_NAMES = ["v(vtail)"] + [f"v(t{node})" for node in range(LADDER_NODES)]
NETWORK_NAMES = [f"d{comparator}" for comparator in range(1, COMPARATORS + 1)]


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def bias_point_deck(text, output):
    """The deck's netlist with its analyses replaced by one operating point, printed to output."""
    if text.count(".control") != 1:
        raise BenchError("a deck must hold exactly one control section")
    return (text[:text.index(".control")]
            + f".control\nset num_threads=1\nop\nprint all > {output}\n.endc\n\n.end\n")


def read_bias_point(path):
    """Node voltages {name: V} of a printed operating point, leaving out branch currents, device-internal
    nodes and bracketed names, which a nodeset cannot name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    voltages = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"([a-z0-9_.]+) = (\S+)", line.strip())
        if not match:
            continue
        try:
            voltages[match[1]] = float(match[2])
        except ValueError:
            raise BenchError(f"{path} gives {match[2]!r} for {match[1]}") from None
        if not math.isfinite(voltages[match[1]]):
            raise BenchError(f"{path} gives {match[2]} for {match[1]}")
    if not voltages:
        raise BenchError(f"{path} holds no node voltages")
    return voltages


def run_from_bias_point(name, folder, values):
    """Runs a deck after an operating point of its own netlist from a cold start, with every node set to
    that point.

    In the HSPICE compatibility mode of the sign-off runs ngspice solves every DC sweep point from a cold
    start, and every AC analysis starts with one. The gain loop and the idle comparators need gmin stepping
    from a cold start, which made the two decks take three times as long."""
    folder = Path(folder)
    stem = Path(name).stem
    nodesets = folder / f"{stem}_nodesets.spice"
    nodesets.write_text("* cold start\n")
    deck = spice.write_deck(name, folder, {**values, "NODESETS": nodesets.name})

    # Cold start
    bias = folder / f"{stem}_bias.sp"
    output = folder / f"{stem}_bias.txt"
    output.unlink(missing_ok=True)
    bias.write_text(bias_point_deck(deck.read_text(), output.name))
    spice.run(bias)
    voltages = read_bias_point(output)

    # Deck itself
    nodesets.write_text("".join(f".nodeset v({node})={value:.10e}\n" for node, value in voltages.items()))
    return spice.run(deck)


# ------------------------------------------------------------------------------
# Reading wrdata tables
# ------------------------------------------------------------------------------

def read_columns(path, names, complex_values=False):
    """Scale and vectors (names x points) of a wrdata file written with one scale and vector names.

    Complex vectors come as a real and an imaginary column under the same name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path} holds {max(len(lines) - 1, 0)} rows, expected 2 or more")
    expected = [name for name in names for _ in range(2 if complex_values else 1)]
    if lines[0].split()[1:] != expected:
        raise BenchError(f"{path} holds the columns {lines[0].split()[1:]}, expected {expected}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[1] != 1 + len(expected):
        raise BenchError(f"{path} has {data.shape[1]} columns, expected {1 + len(expected)}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds values that are not finite")
    scale, values = data[:, 0], data[:, 1:].T
    if np.any(np.diff(scale) <= 0):
        raise BenchError(f"{path} has a scale that does not rise")
    if complex_values:
        values = values[0::2] + 1j * values[1::2]
    return scale, values


def read_preamps(path):
    """Input sweep u (V) and the preamps' differential outputs (elements x points)."""
    _, values = read_columns(path, PREAMP_NAMES)
    return values[0], values[1:]


def read_ladder(path):
    """Ladder node voltages T0..T128 and VTAIL, from the row of the sweep nearest zero input."""
    scale, values = read_columns(path, LADDER_NAMES)
    row = int(np.argmin(np.abs(scale)))
    vtail, ladder = float(values[0, row]), values[1:, row]
    if np.any(np.diff(ladder) <= 0):
        raise BenchError(f"{path} has ladder nodes that do not rise from T0 to T128")
    return ladder, vtail


# ------------------------------------------------------------------------------
# Reductions
# ------------------------------------------------------------------------------

def zero_crossings(u, outputs):
    """Input and slope at which each output rises through zero, interpolated between points.

    A curve that does not rise through zero exactly once, or falls through it, has no crossing to
    bias at and raises BenchError."""
    u, outputs = np.asarray(u, dtype=float), np.atleast_2d(np.asarray(outputs, dtype=float))
    if outputs.shape[1] != u.size or u.size < 2 or np.any(np.diff(u) <= 0):
        raise BenchError("the sweep must rise and match the outputs in length")
    crossings, slopes = [], []
    for index, output in enumerate(outputs):
        rising = np.nonzero((output[:-1] < 0) & (output[1:] >= 0))[0]
        falling = np.nonzero((output[:-1] >= 0) & (output[1:] < 0))[0]
        if rising.size != 1 or falling.size:
            raise BenchError(f"output {index} crosses zero {rising.size} times rising and "
                             f"{falling.size} times falling, expected once rising")
        k = rising[0]
        slope = (output[k + 1] - output[k]) / (u[k + 1] - u[k])
        crossings.append(u[k] - output[k] / slope)
        slopes.append(slope)
    return np.array(crossings), np.array(slopes)


def transfer(frequency, response, at=NETWORK_FREQUENCY):
    """Low-frequency gain and the delay -phase/omega at the point nearest `at`, per response row.

    The phase is unwrapped along frequency from the lowest point, which must lie at or below
    LOWEST_FREQUENCY so that its real part stands for the DC gain."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.atleast_2d(np.asarray(response, dtype=complex))
    if response.shape[1] != frequency.size or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise BenchError("the frequencies must rise and match the responses in length")
    if frequency[0] > LOWEST_FREQUENCY:
        raise BenchError(f"the lowest frequency, {frequency[0]:.3g} Hz, lies above {LOWEST_FREQUENCY:.3g} Hz")
    nearest = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[nearest] / at - 1) > 0.01:
        raise BenchError(f"no frequency lies within 1 % of {at:.3g} Hz")
    phase = np.unwrap(np.angle(response), axis=1)
    gain = response[:, 0].real
    delay = -phase[:, nearest] / (2 * math.pi * frequency[nearest])
    return gain, delay


def read_network(folder):
    """Gain and delay (comparators x elements) from the network deck's AC files."""
    gain = np.empty((COMPARATORS, len(ELEMENTS)))
    delay = np.empty((COMPARATORS, len(ELEMENTS)))
    for column, element in enumerate(ELEMENTS):
        frequency, response = read_columns(Path(folder) / f"network_{element}.txt", NETWORK_NAMES,
                                           complex_values=True)
        gain[:, column], delay[:, column] = transfer(frequency, response)
    return gain, delay


def check_bias(log, slopes, vtail):
    """The network deck's preamp outputs at its bias, referred to the input, and its VTAIL, against the
    unloaded deck's."""
    names = [f"residual_{element}" for element in ELEMENTS]
    found = read_values(log, names + ["vtail"])
    residuals = np.array([found[name] for name in names]) / np.asarray(slopes)
    worst = int(np.argmax(np.abs(residuals)))
    if abs(residuals[worst]) > RESIDUAL_LIMIT_V:
        raise BenchError(f"{ELEMENTS[worst]} sits {residuals[worst] * 1e3:.3f} mV from its crossing in the "
                         f"network deck, so the two decks hold different samples")
    if abs(found["vtail"] - vtail) > VTAIL_MATCH_V:
        raise BenchError(f"VTAIL is {found['vtail']:.5f} V in the network deck and {vtail:.5f} V unloaded")
    return residuals


# ------------------------------------------------------------------------------
# Both decks
# ------------------------------------------------------------------------------

def array_parameters(folder):
    """Runs the ladder_preamps and network decks in folder, at the corner and sample that signoff sets.

    Returns ladder_v (T0..T128), preamp_u and preamp_out (elements x points, the preamps' own loads
    only), network_gain and network_delay (comparators T1..T31 x elements) and vtail. Elements run
    from the bottom dummy through P0..P7 to the top dummy. A delay is -phase/omega at 100 MHz. Paths
    whose gain lies decades below their row's largest pass through couplings outside the strings, and
    their delays mean nothing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = spice.sign_off_files()
    for name in ["preamps.txt", "ladder.txt"] + [f"network_{element}.txt" for element in ELEMENTS]:
        (folder / name).unlink(missing_ok=True)

    # Ladder, loop and unloaded preamps
    run_from_bias_point("ladder_preamps.sp", folder, files)
    u, outputs = read_preamps(folder / "preamps.txt")
    ladder, vtail = read_ladder(folder / "ladder.txt")
    crossings, slopes = zero_crossings(u, outputs)

    # Network at each preamp's crossing
    biases = {f"U_{element.upper()}": f"{crossing:.9e}" for element, crossing in zip(ELEMENTS, crossings)}
    log = run_from_bias_point("network.sp", folder, {**files, **biases})
    check_bias(log, slopes, vtail)
    gain, delay = read_network(folder)

    return {
        "ladder_v":      ladder,
        "preamp_u":      u,
        "preamp_out":    outputs,
        "network_gain":  gain,
        "network_delay": delay,
        "vtail":         vtail,
    }
