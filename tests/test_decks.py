# ==============================================================================
# test_decks.py  every instance of a project cell has its ports
# ==============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LEVELS = sorted((ROOT / "spice").glob("*.spice"))
CELLS = sorted((ROOT / "build/netlist").glob("*.spice"))
DECKS = sorted((ROOT / "benches").rglob("*.sp")) + LEVELS


def logical_lines(text):
    """SPICE lines with their continuations joined, comments and control blocks dropped."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if line.lower().startswith(".control"):
            control = True
        if control:
            control = not line.lower().startswith(".endc")
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuit_ports(paths):
    ports = {}
    for path in paths:
        for line in logical_lines(path.read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                ports[words[1].lower()] = len([word for word in words[2:] if "=" not in word and word != "params:"])
    return ports


def instances(path, known):
    """(line, subcircuit, node count) of every X instance of a known subcircuit in a deck."""
    found = []
    for line in logical_lines(path.read_text()):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word and not word.startswith("{")]
        if plain and plain[-1].lower() in known:
            found.append((line[:60], plain[-1].lower(), len(plain) - 1))
    return found


def test_the_cells_are_built():
    assert CELLS, "build/netlist holds no cells: run make netlists"


@pytest.fixture(scope="module")
def known():
    return subcircuit_ports(LEVELS + CELLS)


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: str(path.relative_to(ROOT)))
def test_instances_match_their_subcircuits(deck, known):
    for line, name, count in instances(deck, known):
        assert count == known[name], f"{line}: {count} nodes for {name}, which has {known[name]} ports"


def test_a_missing_port_is_seen(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt pair a b c\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nx1 n1 n2\n+ n3 pair\nx2 n1 n2 pair\n")
    counts = [count for _, _, count in instances(deck, subcircuit_ports([cell]))]
    assert counts == [3, 2]
