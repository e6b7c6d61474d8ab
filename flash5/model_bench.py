# ==============================================================================
# model_bench.py  block runs, calibration and long records on the model
# ==============================================================================

import os
import sys

import numpy as np

from . import report
from .model import LSB, Converter, ideal_threshold
from .model_array import array_parameters
from .model_comparator import comparator_parameters
from .waveforms import BenchError

CYCLES  = 2039                      # prime, so every code is visited
SAMPLES = 4096


def noise_seed():
    """Seed of the model's comparator noise: the run's mismatch seed, else 1."""
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    if not seed:
        return 1
    if not seed.isdigit():
        raise BenchError(f"SIGNOFF_SEED is {seed!r}, not a whole number")
    return int(seed)


def figures(folder):
    parameters = array_parameters(folder)
    parameters.update(comparator_parameters(folder))
    converter = Converter(parameters, seed=noise_seed())

    stored = converter.calibrate()
    swept = converter.swept_codes(stored)
    levels = converter.transitions(stored)
    error = (levels - ideal_threshold(np.arange(1, 32))) / LSB

    found = {f"code_p{m}": int(code) for m, code in enumerate(stored)}
    found["code_mismatches"] = int(np.count_nonzero(stored != swept))
    found["sndr_db"] = converter.sndr(stored, CYCLES, SAMPLES)
    found["dnl_lsb"] = converter.dnl(stored)
    found["transition_error_max_lsb"] = float(np.abs(error).max())
    found["noise_max_mv"] = float(converter.noise_rms.max() * 1e3)
    np.savez(folder / "model.npz", stored=stored, swept=swept, levels=levels,
             **{name: value for name, value in converter.p.items()})
    return found


if __name__ == "__main__":
    sys.exit(report.main("model", figures, sys.argv))
