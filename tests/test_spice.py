# ==============================================================================
# test_spice.py  decks and ngspice runs of the command benches
# ==============================================================================

import os
import re
import stat

import pytest

from flash5 import model_array, spice
from flash5.waveforms import BenchError


def fake_ngspice(folder, script):
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    return f"{tool.parent}{os.pathsep}{os.environ['PATH']}"


# ------------------------------------------------------------------------------
# Templates
# ------------------------------------------------------------------------------

def test_fill_needs_every_name():
    assert spice.fill("a @X@ b @Y@", {"X": 1, "Y": "z"}) == "a 1 b z"
    with pytest.raises(BenchError):
        spice.fill("a @X@ b @Y@", {"X": 1})
    with pytest.raises(BenchError):
        spice.fill("a @X@", {"X": 1, "Y": 2})


def test_array_templates_take_the_names_the_code_gives():
    files = {"HEADER": "h", "NETLIST": "n", "NODESETS": "s"}
    biases = {f"U_{element.upper()}": 0.0 for element in model_array.ELEMENTS}
    spice.fill((spice.DECKS / "ladder_preamps.sp").read_text(), files)
    spice.fill((spice.DECKS / "network.sp").read_text(), {**files, **biases})


def test_comparator_deck_is_written_with_every_placeholder_filled(tmp_path):
    files = {"HEADER": "/kit/header.spice", "NETLIST": "/kit/cells.spice"}
    centres = {f"CENTRE_{n}": "0" for n in range(1, 32)}
    values = {**files, **centres, "RUN": "coarse", "COMMON_MODE": "1.3", "V_STEP": "2m", "V_HALF": "48m",
              "RELTOL": "1e-3"}
    deck = spice.write_deck("comparators.sp", tmp_path, values, "coarse.sp")
    text = deck.read_text()
    assert deck.name == "coarse.sp"
    assert ".include /kit/header.spice" in text and ".param vcm       = 1.3" in text
    assert "wrdata coarse.txt" in text and not re.search(r"@[A-Z_0-9]+@", text)


def test_a_deck_short_of_a_value_fails(tmp_path):
    with pytest.raises(BenchError):
        spice.write_deck("noise.sp", tmp_path, {"HEADER": "h", "NETLIST": "c"})


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_a_failing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exit 1\n"))
    (tmp_path / "deck.sp").write_text("title\n.end\n")
    with pytest.raises(BenchError):
        spice.run(tmp_path / "deck.sp")


def test_an_error_in_the_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo 'Error: unknown subckt: xp0'\nexit 0\n"))
    (tmp_path / "deck.sp").write_text("title\n.end\n")
    with pytest.raises(BenchError):
        spice.run(tmp_path / "deck.sp")


def test_a_deck_that_ngspice_rejects_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nr1 a 0 1k\n.control\nop\nlet x = v(b)\n.endc\n.end\n")
    with pytest.raises(BenchError):
        spice.run(deck)


def test_clean_run_returns_its_log(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    assert "v(b) = 5.0" in spice.run(deck).read_text()


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def test_levels_give_way_to_a_drawn_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt slice A B\nr1 A B 1k\n.ends slice\n")
    text = spice.levels(netlist)
    assert ".subckt slice_schematic" in text and ".subckt adc_core" in text
    assert not any(line.lower().startswith(".subckt slice ") for line in text.splitlines())
    assert "slice_body" in text
