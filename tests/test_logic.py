# ==============================================================================
# test_logic.py  tally of the logic bench and one run of it
# ==============================================================================

import pytest

from flash5 import logic_bench, report
from flash5.waveforms import BenchError

CASES = 16

# ------------------------------------------------------------------------------
# Tally
# ------------------------------------------------------------------------------

def test_tally_reads_both_counts_in_either_order():
    text = "case encoder failures 0\nFAIL coupling, clock 40: trim\nfailures = 3\nunknown_outputs = 7\n"
    assert logic_bench.tally(text) == {"failures": 3, "unknown_outputs": 7}
    swapped = "unknown_outputs = 3\nfailures = 7\n$finish called at 10431000 (1ps)\n"
    assert logic_bench.tally(swapped) == {"failures": 7, "unknown_outputs": 3}


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\n",
    "unknown_outputs = 0\n",
    "failures = 0\nunknown_outputs = 0\nfailures = 2\n",
])
def test_tally_missing_or_repeated_count_fails(text):
    with pytest.raises(BenchError):
        logic_bench.tally(text)


@pytest.mark.parametrize("line", [
    "failures = x", "failures = -1", "failures = 1.5", "failures =", "failures 0", "failures = 3 of 4",
])
def test_tally_garbled_count_fails(line):
    with pytest.raises(BenchError):
        logic_bench.tally(f"{line}\nunknown_outputs = 0\n")

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_bench_that_cannot_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module flash_logic_bench;\n    initial $display(\"failures = 0\")\nendmodule\n")
    monkeypatch.setattr(logic_bench, "BENCH", broken)
    with pytest.raises(BenchError):
        logic_bench.figures(tmp_path / "run")
    assert report.main("logic", logic_bench.figures, ["logic_bench", str(tmp_path / "run")]) == 1


def test_bench_passes_the_logic(tmp_path):
    assert logic_bench.figures(tmp_path) == {"failures": 0, "unknown_outputs": 0}
    log = (tmp_path / "flash_logic_bench.log").read_text()
    cases = [line for line in log.splitlines() if line.startswith("case ")]
    assert len(cases) == CASES
    assert all(line.split()[-1] == "0" for line in cases)


def test_bench_catches_a_sequencer_reading_one_clock_early(tmp_path, monkeypatch):
    sources = []
    for source in logic_bench.SOURCES:
        copy = tmp_path / source.name
        copy.write_text(source.read_text())
        sources.append(copy)
    sequencer = tmp_path / "calibration_sequencer.sv"
    text = sequencer.read_text()
    assert "LAST_PHASE   = 2'd2" in text
    sequencer.write_text(text.replace("LAST_PHASE   = 2'd2", "LAST_PHASE   = 2'd1"))
    monkeypatch.setattr(logic_bench, "SOURCES", sources)
    assert logic_bench.figures(tmp_path / "run")["failures"] > 0
