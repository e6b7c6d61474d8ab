# ==============================================================================
# model_comparator.py  comparator, noise and input switch parameters of the model
# ==============================================================================

from pathlib import Path

import numpy as np

from . import spice
from .waveforms import BenchError, at, read_numbers, read_table, read_values, rising_edges

COMPARATORS     = 31
ELEMENTS        = ["dbot", "p0", "p1", "p2", "p3", "p4", "p5", "p6", "p7", "dtop"]
PREAMPS         = ELEMENTS[1:-1]
SWITCH_RANGE_V  = 0.5

# SR latch outputs are read late in the cycle, the staircase just before the edge
DECISION_DELAY  = 3e-9
INPUT_LEAD      = 0.05e-9
# Ones and zeros may interleave over this many steps before a comparator counts as broken
CHATTER_STEPS   = 4

# A coarse staircase finds each threshold within a step, and a fine one around it reads it
# At ff_hot the fine staircase's decisions turned both ways over 1.2 mV at reltol 1e-3
COARSE          = {"v_step": 2e-3, "v_half": 48e-3, "reltol": 1e-3}
FINE            = {"v_step": 0.25e-3, "v_half": 2e-3, "reltol": 1e-4}

SCHEDULE        = ["t_ramp", "t_span", "v_step", "vdd"]
NOISE_VALUES    = ["common_mode", "clock_level", "drain_level", "gm_p", "gm_n", "density_p", "density_n", "vdd"]
TIMING          = ["clkc", "diff", "drains", "gm_pair"]
OUTPUTS         = [f"out{n}" for n in range(1, COMPARATORS + 1)]


# ------------------------------------------------------------------------------
# Offsets
# ------------------------------------------------------------------------------

def decision_level(levels, decisions, chatter_limit):
    """Input at which decisions over a rising staircase turn from 0 to 1.

    Each decision stands for the input range halfway to its neighbours, and the level is
    the lowest input plus the width of all ranges that read 0. A clean turn gives the
    midpoint between the last 0 and the first 1."""
    levels, decisions = np.asarray(levels, dtype=float), np.asarray(decisions, dtype=int)
    if levels.size < 3 or levels.shape != decisions.shape or np.any(np.diff(levels) <= 0):
        raise BenchError("a staircase needs three rising levels or more, one decision each")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise BenchError(f"the decisions do not turn from 0 to 1 within "
                         f"{levels[0] * 1e3:.1f} to {levels[-1] * 1e3:.1f} mV")
    ones, zeros = levels[decisions == 1], levels[decisions == 0]
    if zeros.max() - ones.min() > chatter_limit:
        raise BenchError(f"the decisions turn both ways over {(zeros.max() - ones.min()) * 1e3:.1f} mV")
    bounds = np.concatenate([levels[:1], (levels[1:] + levels[:-1]) / 2, levels[-1:]])
    return float(bounds[0] + np.sum((1 - decisions) * np.diff(bounds)))


def sampling_edges(time, clock, schedule):
    """Rising edges of the comparators' clock on the staircase whose decisions lie inside the run."""
    edges = rising_edges(time, clock, schedule["vdd"] / 2)
    start, stop = schedule["t_ramp"], schedule["t_ramp"] + schedule["t_span"]
    edges = edges[(edges > start) & (edges < stop) & (edges + DECISION_DELAY < time[-1])]
    if edges.size < 3:
        raise BenchError(f"the staircase holds {edges.size} clock edges")
    return edges


def comparator_offsets(timing, outputs, schedule, centres, names=OUTPUTS):
    """Offset of each named comparator output, the source differential at which it turns from 0 to 1.

    Each comparator sees the staircase shifted by its own centre. The source is the tap's
    undisturbed voltage, so each offset carries the kick-back that its own source
    resistance leaves on its input."""
    time = timing["time"]
    edges = sampling_edges(time, timing["clkc"], schedule)
    staircase = at(time, timing["diff"], edges - INPUT_LEAD)
    half = schedule["vdd"] / 2
    if len(centres) != len(names):
        raise BenchError(f"{len(centres)} centres for {len(names)} comparators")
    offsets = []
    for name, centre in zip(names, centres):
        decisions = (at(outputs["time"], outputs[name], edges + DECISION_DELAY) > half).astype(int)
        try:
            offsets.append(decision_level(staircase + centre, decisions, CHATTER_STEPS * schedule["v_step"]))
        except BenchError as error:
            raise BenchError(f"{name}: {error}") from None
    return np.array(offsets)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def integration_window(timing, schedule):
    """Mean integration time and mean input pair transconductance of the probed comparator.

    The window runs from the clock edge to the drains' common mode falling through half
    the supply, when the latch has taken over."""
    time, half = timing["time"], schedule["vdd"] / 2
    edges = sampling_edges(time, timing["clkc"], schedule)
    durations, transconductances = [], []
    for edge in edges:
        after = np.nonzero((time > edge) & (timing["drains"] < half))[0]
        if after.size == 0 or after[0] == 0:
            raise BenchError(f"the drains do not fall after the edge at {edge * 1e9:.2f} ns")
        k = after[0]
        end = np.interp(half, timing["drains"][[k, k - 1]], time[[k, k - 1]])
        inside = (time > edge) & (time < end)
        points = np.concatenate([[edge], time[inside], [end]])
        values = np.interp(points, time, timing["gm_pair"])
        durations.append(end - edge)
        transconductances.append(np.trapezoid(values, points) / (end - edge))
    return float(np.mean(durations)), float(np.mean(transconductances))


def comparator_noise(densities, transconductances, gm_integrating, integration_time):
    """rms input-referred noise of the input pair over one integration.

    Each device's gate-referred thermal density d at its static transconductance g scales
    to d^2 g / gm while it integrates at gm, and an integration over T has an equivalent
    noise bandwidth of 1/(2 T)."""
    densities, transconductances = np.asarray(densities, dtype=float), np.asarray(transconductances, dtype=float)
    values = np.concatenate([densities, transconductances, [gm_integrating, integration_time]])
    if densities.shape != transconductances.shape or not np.all(np.isfinite(values) & (values > 0)):
        raise BenchError(f"the comparator noise inputs {values.tolist()} are not all positive")
    density_squared = np.sum(densities ** 2 * transconductances) / gm_integrating
    return float(np.sqrt(density_squared / (2 * integration_time)))


def preamp_noise(frequency, output_density, input_density):
    """rms input-referred preamp noise: the output density integrated over the whole sweep,
    divided by the gain at its lowest frequency.

    The sweep must reach far enough beyond the output node's pole that the output density
    has fallen below a tenth of its low-frequency value."""
    frequency, output_density, input_density = (np.asarray(a, dtype=float)
                                                for a in (frequency, output_density, input_density))
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise BenchError("the noise sweep needs three rising frequencies or more")
    if np.any(output_density <= 0) or np.any(input_density <= 0):
        raise BenchError("a noise density is not positive")
    if output_density[-1] > 0.1 * output_density[0]:
        raise BenchError("the noise sweep ends before the output node rolls off")
    gain = output_density[0] / input_density[0]
    # S df = S f d(ln f), which the trapezoid rule follows on a logarithmic sweep
    power = np.trapezoid(output_density ** 2 * frequency, np.log(frequency))
    return float(np.sqrt(power) / gain)


def read_preamp_noise(path):
    """Frequency, output and input-referred densities from the noise deck's wrdata file."""
    data = read_numbers(path)
    if data.shape[1] != 4 or data.shape[0] < 3:
        raise BenchError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, expected 4 and 3 or more")
    if np.any(data[:, 0] != data[:, 2]):
        raise BenchError(f"{path} pairs densities of different frequencies")
    return data[:, 0], data[:, 1], data[:, 3]


# ------------------------------------------------------------------------------
# Input switch
# ------------------------------------------------------------------------------

def switch_delays(path):
    """Input levels (V) and the mean delay (s) to the eight preamps' inputs at each."""
    data = read_numbers(path)
    if data.shape[1] != 1 + len(ELEMENTS) or data.shape[0] < 3:
        raise BenchError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                         f"expected {1 + len(ELEMENTS)} columns and 3 rows or more")
    levels = data[:, 0]
    delays = data[:, [1 + ELEMENTS.index(name) for name in PREAMPS]]
    if np.any(np.diff(levels) <= 0):
        raise BenchError(f"{path} has levels that do not rise")
    if levels[0] > -SWITCH_RANGE_V + 1e-6 or levels[-1] < SWITCH_RANGE_V - 1e-6:
        raise BenchError(f"{path} covers {levels[0]:.3f} to {levels[-1]:.3f} V, not the input range")
    if np.any(delays <= 0) or np.any(delays > 1e-9):
        raise BenchError(f"{path} holds delays outside 0 to 1 ns")
    return levels, delays.mean(axis=1)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def comparator_parameters(folder):
    """Runs the model decks in folder at the corner and sample of the signoff header."""
    folder = Path(folder)
    files = spice.sign_off_files()

    # Noise, and the comparators' input common mode
    spice.run(spice.write_deck("noise.sp", folder, {**files, "ROOT": spice.ROOT}))
    noise = read_values(folder / "noise_values.txt", NOISE_VALUES)
    vdd = noise["vdd"]
    if not 0.2 * vdd < noise["drain_level"] < 0.8 * vdd:
        raise BenchError(f"the comparator's drains sit at {noise['drain_level']:.3f} V, "
                         f"so its input pair is not held in saturation")
    frequency, output_density, input_density = read_preamp_noise(folder / "noise_preamp.txt")

    # Offsets, coarse and then fine around each comparator's own threshold
    offsets = np.zeros(COMPARATORS)
    for run, staircase in (("comparators_coarse", COARSE), ("comparators_fine", FINE)):
        values = {**files, "RUN": run, "COMMON_MODE": f"{noise['common_mode']:.6g}",
                  **{key.upper(): f"{value:.6g}" for key, value in staircase.items()},
                  **{f"CENTRE_{n + 1}": f"{centre:.6g}" for n, centre in enumerate(offsets)}}
        spice.run(spice.write_deck("comparators.sp", folder, values, f"{run}.sp"))
        schedule = read_values(folder / f"{run}_schedule.txt", SCHEDULE)
        timing = read_table(folder / f"{run}_timing.txt", TIMING)
        outputs = read_table(folder / f"{run}.txt", OUTPUTS)
        offsets = comparator_offsets(timing, outputs, schedule, offsets)
    integration_time, gm_integrating = integration_window(timing, schedule)

    # Input switch delay over the input range
    spice.run(spice.write_deck("switch_delay.sp", folder, files))
    levels, delays = switch_delays(folder / "switch_delay.txt")

    return {
        "comparator_offset": offsets,
        # Input pair's thermal noise over one integration: each device's gate-referred
        # density from .noise with the clock pin held where the drains sit at half the
        # supply, scaled from its gm there to the pair's mean gm while it integrates in
        # the transient, over the noise bandwidth 1/(2 T) of the integration time T
        "comparator_noise": comparator_noise([noise["density_p"], noise["density_n"]],
                                             [noise["gm_p"], noise["gm_n"]],
                                             gm_integrating, integration_time),
        # P3 balanced at code 8 between its neighbours, outputs on the strings and
        # comparators of the converter: output density integrated from 1 kHz to 100 GHz,
        # well past the output pole, over the gain at 1 kHz
        "preamp_noise": preamp_noise(frequency, output_density, input_density),
        "switch_level": levels,
        # Phase delay at 100 MHz from the 50 ohm sources to the eight preamps' inputs, mean
        "switch_delay": delays,
    }
