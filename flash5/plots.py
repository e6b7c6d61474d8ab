# ==============================================================================
# plots.py  datasheet curves from the sign-off runs
# ==============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import converter, measure, model_bench
from .model import CODES, Converter
from .waveforms import BenchError, read_numbers, read_values

SIZE = (6.0, 3.2)
DPI = 110


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def ramp(runs, out):
    """Codes of the full-scale ramp after calibration at tt, against the input."""
    folder = runs / "converter" / "tt"
    time, table, schedule, edges, inputs, codes = converter.sampled(folder)
    ramp = (edges >= schedule["t_ramp"]) & (edges <= schedule["t_ramp_end"])
    fine = np.linspace(inputs[ramp].min(), inputs[ramp].max(), 2000)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(fine, np.clip(np.floor(fine) + 16, 0, 31), color="0.6", linewidth=1, label="ideal")
    axes.plot(inputs[ramp], codes[ramp], ".", color="C0", markersize=4, label="code at each sample")
    axes.set_xlabel("differential input (LSB)")
    axes.set_ylabel("output code")
    axes.legend(loc="upper left")
    axes.grid(alpha=0.3)
    save(figure, out / "ramp_codes.png")


def model_curves(runs, out):
    """Spectrum of the near-Nyquist tone and DNL after calibration, model at tt sample 1."""
    saved = np.load(runs / "model" / "tt_sample_1" / "model.npz")
    parameters = {name: saved[name] for name in saved.files if name not in ("stored", "swept", "levels")}
    model = Converter(parameters, seed=1)
    stored = saved["stored"]

    codes = model.convert_sine(0.49, model_bench.CYCLES, model_bench.SAMPLES, stored)
    spectrum = measure.power_spectrum(codes)
    full_scale = (CODES / 2) ** 2 * (model_bench.SAMPLES / 2) ** 2
    frequency = np.arange(spectrum.size) / model_bench.SAMPLES * 200
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:], 10 * np.log10(spectrum[1:] / full_scale + 1e-20), linewidth=0.7)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-110, 5)
    axes.grid(alpha=0.3)
    save(figure, out / "model_spectrum.png")

    profile = model.dnl_profile(stored)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar(np.arange(1, CODES - 1), profile, color="C0")
    for limit in (-0.5, 0.5):
        axes.axhline(limit, color="C3", linewidth=0.8, linestyle="--")
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    axes.grid(alpha=0.3)
    save(figure, out / "model_dnl.png")


def residuals(runs, out):
    """Residual offset of each preamp after calibration, three mismatch samples at tt."""
    figure, axes = plt.subplots(figsize=SIZE)
    for sample in (1, 2, 3):
        found = read_values(runs / "calibration" / f"tt_sample_{sample}" / "post.log",
                            [f"residual_p{m}_mv" for m in range(8)])
        axes.plot(range(8), [found[f"residual_p{m}_mv"] for m in range(8)], "o-", label=f"sample {sample}")
    for limit in (-6, 6):
        axes.axhline(limit, color="C3", linewidth=0.8, linestyle="--")
    axes.set_xlabel("preamp")
    axes.set_ylabel("residual offset (mV)")
    axes.set_ylim(-10, 8)
    axes.legend(loc="lower center", ncol=3)
    axes.grid(alpha=0.3)
    save(figure, out / "residual_offsets.png")


def startup(runs, out):
    """Replica gain as the loop starts from VTAIL at VDDA and then at VSSA, tt."""
    data = read_numbers(runs / "gain_loop" / "tt" / "startup.txt")
    if data.shape[1] != 4:
        raise BenchError("startup.txt does not hold the replica gain and VTAIL")
    time = data[:, 0] * 1e9
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time, np.clip(data[:, 1], -1, 8), label="replica gain")
    axes.plot(time, data[:, 3] * 4, label="VTAIL x 4 (V)")
    axes.set_xlabel("time (ns)")
    axes.set_ylim(-1, 8)
    axes.legend(loc="upper right")
    axes.grid(alpha=0.3)
    save(figure, out / "gain_loop_startup.png")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m flash5.plots RUNS OUT", file=sys.stderr)
        return 2
    runs, out = Path(argv[1]), Path(argv[2])
    try:
        for plot in (ramp, model_curves, residuals, startup):
            plot(runs, out)
    except (BenchError, OSError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
