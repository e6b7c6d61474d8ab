# ==============================================================================
# logic_bench.py  runs the Icarus bench of the logic
# ==============================================================================

import re
import shutil
import sys
from pathlib import Path

from . import report
from .tools import run_logged
from .waveforms import BenchError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/logic/flash_logic_bench.sv"
TOP = "flash_logic_bench"
SOURCES = [ROOT / "rtl" / name for name in ("flash_logic.sv", "calibration_sequencer.sv", "thermometer_encoder.sv")]
FIGURES = ("failures", "unknown_outputs")
COMPILE_SECONDS = 120
RUN_SECONDS = 600


def tally(text):
    """The bench's closing counts as {name: int}. Each must appear once, as a whole number."""
    found = {}
    for line in text.splitlines():
        words = re.match(r"\s*(\w+)(.*)$", line)
        if not words or words[1] not in FIGURES:
            continue
        name, rest = words[1], words[2]
        count = re.fullmatch(r" = (\d+)\s*", rest)
        if not count:
            raise BenchError(f"garbled line from the logic bench: {line.strip()!r}")
        if name in found:
            raise BenchError(f"the logic bench prints {name} twice")
        found[name] = int(count[1])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the logic bench prints no {' and no '.join(missing)}")
    return found


def figures(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on the PATH")
    for source in [BENCH, *SOURCES]:
        if not source.is_file():
            raise BenchError(f"{source} is missing")

    # A failed compile must not leave an older image to run
    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    run_logged(["iverilog", "-g2012", "-s", TOP, "-o", str(image), str(BENCH), *map(str, SOURCES)],
               folder, folder / "iverilog.log", COMPILE_SECONDS)
    if not image.is_file():
        raise BenchError(f"iverilog wrote no {image.name}")

    output = run_logged(["vvp", "-n", str(image)], folder, folder / f"{TOP}.log", RUN_SECONDS)
    return tally(output)


if __name__ == "__main__":
    sys.exit(report.main("logic", figures, sys.argv))
