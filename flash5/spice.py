# ==============================================================================
# spice.py  decks and ngspice runs of the command benches
# ==============================================================================

import os
import re
import shutil
from pathlib import Path

from .tools import run_logged
from .waveforms import BenchError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches/model"
LEVELS = ["adc_core.spice", "slice.spice", "slice_end.spice", "dummy_bottom.spice", "dummy_top.spice"]
NGSPICE_SECONDS = 900


def sign_off_files():
    """Header and cell netlist that the sign-off tool hands a command bench, as HEADER and NETLIST."""
    found = {}
    for key in ("HEADER", "NETLIST"):
        path = os.environ.get(f"SIGNOFF_{key}")
        if not path or not Path(path).is_file():
            raise BenchError(f"SIGNOFF_{key} names no file, so the bench has no models or cells")
        found[key] = path
    if not shutil.which("ngspice"):
        raise BenchError("ngspice is not on the PATH")
    return found


def fill(template, values):
    """The template with every @NAME@ replaced by str(values[NAME]); each name must be used and given."""
    wanted = set(re.findall(r"@(\w+)@", template))
    if wanted != set(values):
        raise BenchError(f"the template asks for {sorted(wanted)} and is given {sorted(values)}")
    return re.sub(r"@(\w+)@", lambda match: str(values[match[1]]), template)


def write_deck(template, folder, values, name=None):
    """benches/model/TEMPLATE filled with values and written into folder, as NAME if given."""
    path = DECKS / template
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    deck = Path(folder) / (name or template)
    deck.write_text(fill(path.read_text(), values))
    return deck


def run(deck, seconds=NGSPICE_SECONDS):
    """Runs a deck in batch in its own folder; its output goes to the .log beside it, which is returned."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    run_logged(["ngspice", "-b", deck.name], deck.parent, log, seconds)
    errors = [line for line in log.read_text().splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"ngspice reports {errors[0].strip()!r} on {deck.name}, see {log}")
    return log


def subcircuits(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def levels(netlist, names=LEVELS):
    """The project's SPICE levels above the leaf cells, without any subcircuit that netlist defines.

    The sign-off tool puts a drawn cell's extraction into the netlist, and its schematic in
    spice/ must then give way to it."""
    defined = subcircuits(Path(netlist).read_text(errors="replace"))
    kept, skipping = [], False
    for name in names:
        for line in (ROOT / "spice" / name).read_text().splitlines():
            start = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
            if start:
                skipping = start[1].lower() in defined
            if not skipping:
                kept.append(line)
            if re.match(r"\s*\.ends\b", line, re.IGNORECASE):
                skipping = False
    return "\n".join(kept) + "\n"
