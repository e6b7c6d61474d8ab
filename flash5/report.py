# ==============================================================================
# report.py  printing a bench's figures for the sign-off tool
# ==============================================================================

import os
import sys
from pathlib import Path

from .waveforms import BenchError


def main(bench, figures, argv):
    """Print figures(folder) as 'name = value' lines; a bench that cannot be measured exits 1."""
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(folder)
    except (BenchError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0
