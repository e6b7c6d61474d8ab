# ==============================================================================
# model.py  behavioural model of the flash converter
# ==============================================================================

import numpy as np

from .measure import sndr_db
from .waveforms import BenchError

LSB         = 1.0 / 32              # V, differential
NODE        = LSB / 8               # one ladder segment
CODES       = 32
THRESHOLDS  = 31
ELEMENTS    = 10                    # bottom dummy, P0 to P7, top dummy
PREAMPS     = range(1, 9)           # element index of P0 to P7
NOMINAL     = 8
BITS        = 4
PASSES      = 2
SAMPLE_RATE = 200e6

ARRAYS = {
    "ladder_v":          (129,),
    "preamp_u":          (None,),
    "preamp_out":        (ELEMENTS, None),
    "network_gain":      (THRESHOLDS, ELEMENTS),
    "network_delay":     (THRESHOLDS, ELEMENTS),
    "comparator_offset": (THRESHOLDS,),
    "switch_level":      (None,),
    "switch_delay":      (None,),
}
SCALARS = ["comparator_noise", "preamp_noise"]


class ModelError(BenchError):
    """Block parameters that the model cannot use."""


def ideal_threshold(n):
    """Threshold Tn of the thermometer code, n = 1 to 31, in V of differential input."""
    return (np.asarray(n) - 16) * LSB


def own_comparator(element):
    """Threshold index of the comparator on a preamp's direct tap (P0 at T2, P7 at T30)."""
    return 4 * (element - 1) + 2


# ------------------------------------------------------------------------------
# Ladder nodes
# ------------------------------------------------------------------------------

def reference_nodes(element, code):
    """Ladder nodes of REFP and REFN for an element at a trim code."""
    if element == 0:
        return 0, 127
    if element == ELEMENTS - 1:
        return 128, 1
    m = element - 1
    return 16 * m + code, 128 - 16 * m - code


def calibration_nodes(element):
    """Ladder nodes that the calibration switches tie an element's inputs to."""
    if element == 0:
        return 1, 127
    if element == ELEMENTS - 1:
        return 128, 0
    m = element - 1
    if m <= 3:
        return 9 + 16 * m, 120 - 16 * m
    return 8 + 16 * m, 119 - 16 * m


def crossing(x, level, target, direction=1):
    """Input at which level passes zero upwards (direction 1) or downwards (-1), interpolated between
    points, at the passing nearest target; None where it never passes."""
    x, level = np.asarray(x, dtype=float), np.asarray(level, dtype=float)
    signed = direction * level
    passing = np.nonzero((signed[:-1] <= 0) & (signed[1:] > 0))[0]
    if passing.size == 0:
        return None
    k = passing[np.argmin(np.abs(x[passing] - target))]
    return float(x[k] - level[k] * (x[k + 1] - x[k]) / (level[k + 1] - level[k]))


# ------------------------------------------------------------------------------
# Encoder
# ------------------------------------------------------------------------------

def encode(thermometer):
    """Output codes of the logic's encoder for thermometer bits of shape (31, N).

    Bit n - 1 is the decision at Tn. The bits are voted three at a time, with a 1 below the
    first and a 0 above the last, and the code is the length of the run of ones from the bottom."""
    bits = np.asarray(thermometer, dtype=bool)
    padded = np.vstack([np.ones((1, bits.shape[1]), bool), bits, np.zeros((1, bits.shape[1]), bool)])
    below, middle, above = padded[:-2], padded[1:-1], padded[2:]
    voted = (below & middle) | (below & above) | (middle & above)
    return np.cumprod(voted, axis=0).sum(axis=0)


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------

class Converter:
    """Ladder, preamps, averaging network and comparators, from block simulations at one corner."""

    def __init__(self, parameters, seed=1):
        self.p = checked(parameters)
        self.rng = np.random.default_rng(seed)

        # Preamp curves scaled to V of input by their gain at zero, so that the network's
        # small-signal gains from each preamp input carry the scale
        u, out = self.p["preamp_u"], self.p["preamp_out"]
        slope = np.array([np.interp(0.0, u[1:-1], np.gradient(curve, u)[1:-1]) for curve in out])
        if np.any(slope <= 0):
            raise ModelError("a preamp curve does not rise through zero input")
        self.curves = out / slope[:, None]

        gain = self.p["network_gain"]
        self.noise_rms = np.sqrt(self.p["comparator_noise"] ** 2
                                 + (gain ** 2).sum(axis=1) * self.p["preamp_noise"] ** 2)

    # Static transfer

    def references(self, codes):
        """Differential reference of every element, REFP - REFN, for the preamp codes."""
        ladder = self.p["ladder_v"]
        refs = np.empty(ELEMENTS)
        for element in range(ELEMENTS):
            code = codes[element - 1] if element in PREAMPS else NOMINAL
            positive, negative = reference_nodes(element, code)
            refs[element] = ladder[positive] - ladder[negative]
        return refs

    def calibration_inputs(self):
        ladder = self.p["ladder_v"]
        return np.array([ladder[p] - ladder[n] for p, n in map(calibration_nodes, range(ELEMENTS))])

    def preamp_outputs(self, inputs):
        """Scaled outputs of the elements for their differential inputs, shape (10, N)."""
        u = self.p["preamp_u"]
        return np.array([np.interp(inputs[k], u, self.curves[k]) for k in range(ELEMENTS)])

    def comparator_inputs(self, inputs):
        """Differential input of every comparator, shape (31, N), for element inputs of shape (10, N)."""
        return self.p["network_gain"] @ self.preamp_outputs(inputs)

    def decide(self, levels, noisy=True):
        """Comparator decisions for comparator inputs of shape (31, N)."""
        margin = levels - self.p["comparator_offset"][:, None]
        if noisy:
            margin = margin + self.noise_rms[:, None] * self.rng.standard_normal(margin.shape)
        return margin > 0

    def static_levels(self, x, codes):
        """Comparator inputs for DC differential inputs x, every preamp at its code."""
        x = np.atleast_1d(np.asarray(x, dtype=float))
        return self.comparator_inputs(x[None, :] - self.references(codes)[:, None])

    # Calibration

    def calibrate(self, noisy=True):
        """Stored codes of P0 to P7 after the logic's two-pass binary search.

        Every element sits at its calibration input at once. Each pass searches the even preamps
        and then the odd ones, each group from trial code 8 with the other group's codes held, and
        keeps a bit where the preamp's own comparator still reads 1."""
        codes = np.full(8, NOMINAL)
        cal = self.calibration_inputs()
        own = np.array([own_comparator(element) - 1 for element in PREAMPS])
        for _ in range(PASSES):
            for group in (0, 1):
                members = np.arange(group, 8, 2)
                codes[members] = 1 << (BITS - 1)
                for bit in range(BITS - 1, -1, -1):
                    levels = self.comparator_inputs((cal - self.references(codes))[:, None])
                    decision = self.decide(levels, noisy)[own, 0]
                    for m in members:
                        if not decision[m]:
                            codes[m] &= ~(1 << bit)
                        if bit > 0:
                            codes[m] |= 1 << (bit - 1)
        return codes

    def transitions(self, codes, span=1.5 * LSB, step=0.05e-3):
        """Static transition level of every comparator in V, searched within span of its ideal threshold.

        A comparator whose input does not cross its offset there raises ModelError."""
        found = np.empty(THRESHOLDS)
        offsets = np.arange(-span, span + step / 2, step)
        for n in range(1, THRESHOLDS + 1):
            x = ideal_threshold(n) + offsets
            margin = self.static_levels(x, codes)[n - 1] - self.p["comparator_offset"][n - 1]
            level = crossing(x, margin, ideal_threshold(n))
            if level is None:
                raise ModelError(f"comparator T{n} does not switch within {span * 1e3:.1f} mV of its threshold")
            found[n - 1] = level
        return found

    def swept_codes(self, codes):
        """Code of each preamp that puts its own comparator's transition nearest its threshold.

        Each preamp's 16 codes are tried in normal mode with the other preamps at the given codes."""
        best = np.array(codes)
        for index, element in enumerate(PREAMPS):
            n = own_comparator(element)
            errors = []
            for code in range(16):
                trial = np.array(codes)
                trial[index] = code
                x = ideal_threshold(n) + np.arange(-3 * LSB, 3 * LSB, 0.05e-3)
                margin = self.static_levels(x, trial)[n - 1] - self.p["comparator_offset"][n - 1]
                rising = np.nonzero((margin[:-1] <= 0) & (margin[1:] > 0))[0]
                errors.append(np.abs(x[rising] - ideal_threshold(n)).min() if rising.size else np.inf)
            best[index] = int(np.argmin(errors))
        return best

    # Conversion

    def switch_delay(self, x):
        return np.interp(x, self.p["switch_level"], self.p["switch_delay"])

    def convert_sine(self, amplitude, cycles, samples, codes, phase=0.0):
        """Output codes of a coherently sampled sine.

        Comparator n sees each preamp m's input late by the input switch's delay at the present
        level plus the path delay from preamp m's input to comparator n."""
        frequency = cycles * SAMPLE_RATE / samples
        t = np.arange(samples) / SAMPLE_RATE
        omega = 2 * np.pi * frequency
        level = amplitude * np.sin(omega * t + phase)
        late = self.switch_delay(level)
        refs = self.references(codes)
        u = self.p["preamp_u"]
        delay = self.p["network_delay"]
        gain = self.p["network_gain"]

        levels = np.zeros((THRESHOLDS, samples))
        for element in range(ELEMENTS):
            for n in range(THRESHOLDS):
                if gain[n, element] == 0:
                    continue
                x = amplitude * np.sin(omega * (t - late - delay[n, element]) + phase)
                levels[n] += gain[n, element] * np.interp(x - refs[element], u, self.curves[element])
        return encode(self.decide(levels))

    def sndr(self, codes, cycles=2039, samples=4096, amplitude=0.49):
        """SNDR in dB of a coherent tone near Nyquist, signal bin against every other bin but DC."""
        out = self.convert_sine(amplitude, cycles, samples, codes).astype(float)
        return sndr_db(out, cycles)

    def dnl_profile(self, codes, step=0.02e-3):
        """DNL in LSB of codes 1 to 30 on a static ramp through the encoder, without noise.

        A missing code reads -1."""
        x = np.arange(-0.5 - LSB, 0.5 + LSB, step)
        out = encode(self.decide(self.static_levels(x, codes), noisy=False))
        inner = np.bincount(out, minlength=CODES)[1:CODES - 1]
        return inner / inner.mean() - 1

    def dnl(self, codes):
        """Largest DNL magnitude in LSB of codes 1 to 30."""
        return float(np.abs(self.dnl_profile(codes)).max())


def checked(parameters):
    """Parameters as float arrays of the expected shapes; anything missing or not finite raises."""
    found = {}
    for name, shape in ARRAYS.items():
        if name not in parameters:
            raise ModelError(f"no {name} among the block parameters")
        value = np.asarray(parameters[name], dtype=float)
        if value.ndim != len(shape) or any(s is not None and s != v for s, v in zip(shape, value.shape)):
            raise ModelError(f"{name} has shape {value.shape}, expected {shape}")
        if not np.all(np.isfinite(value)):
            raise ModelError(f"{name} holds a value that is not finite")
        found[name] = value
    for name in SCALARS:
        if name not in parameters or not np.isfinite(float(parameters[name])) or float(parameters[name]) < 0:
            raise ModelError(f"{name} is missing or not a finite, positive figure")
        found[name] = float(parameters[name])
    if found["preamp_out"].shape[1] != found["preamp_u"].size:
        raise ModelError("preamp_out and preamp_u differ in length")
    if np.any(np.diff(found["preamp_u"]) <= 0) or np.any(np.diff(found["switch_level"]) <= 0):
        raise ModelError("preamp_u and switch_level must rise")
    if found["switch_level"].size != found["switch_delay"].size:
        raise ModelError("switch_level and switch_delay differ in length")
    return found
