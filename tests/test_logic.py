# ==============================================================================
# test_logic.py  quick self-check of sequencer and encoder in Icarus
# ==============================================================================

import random
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / name for name in
           ("flash_logic.sv", "calibration_sequencer.sv", "thermometer_encoder.sv")]

# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------

# The comparator of preamp m reads 1 when 8 * code + offset < 68, with the
# offset in eighths of a trim step. That is the calibration input half a step
# above code 8, and a positive offset raises the trip point, so the search
# stores about 8 - offset.
TESTBENCH = r"""
`timescale 1ns/1ps
module logic_check;
    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         pd = 1'b0;
    logic         cal_start = 1'b1;
    logic [30:0]  therm = '0;
    logic [4:0]   code;
    logic         cal_mode;
    logic [127:0] select;
    logic [31:0]  trim;
    logic         cal_done;

    flash_logic dut (.*);

    integer     offset [8];
    integer     cycles = 400;
    integer     reset_release = 3;
    integer     pd_at = -1;
    integer     pd_time = 50;
    integer     pd_from_start = 0;
    integer     clock_in_pd = 0;
    integer     start_level = 1;
    integer     pattern_count = 0;
    integer     edge_count = 0;
    logic [30:0] pattern [0:4095];
    string      pattern_file;
    logic       clock_enable = 1'b1;

    always #2.5 clk = clock_enable ? ~clk : 1'b0;

    // comparator model, one clock of latency
    always @(posedge clk) begin : comparators
        logic [30:0] next;
        integer      level;
        next = '0;
        if (cal_mode) begin
            for (int m = 0; m < 8; m++) begin
                level = trim[4*m +: 4];
                next[4*m + 1] = 8 * level + offset[m] < 68;
            end
        end else if (edge_count + 1 < pattern_count) begin
            next = pattern[edge_count + 1];
        end
        therm <= next;
        edge_count <= edge_count + 1;
    end

    // event log
    logic        last_cal_mode = 1'bx;
    logic        last_cal_done = 1'bx;
    logic        last_pending = 1'bx;
    logic [31:0] last_trim = 'x;

    always @(negedge clk) begin
        if (cal_mode !== last_cal_mode) $display("edge %0d cal_mode %b", edge_count, cal_mode);
        if (cal_done !== last_cal_done) $display("edge %0d cal_done %b", edge_count, cal_done);
        if (dut.sequencer.pending !== last_pending)
            $display("edge %0d pending %b", edge_count, dut.sequencer.pending);
        if (trim !== last_trim) $display("edge %0d trim %h", edge_count, trim);
        $display("edge %0d code %0d", edge_count, code);
        if (rst_n && edge_count > reset_release + 2 &&
            ($isunknown(code) || $isunknown(cal_mode) || $isunknown(cal_done) ||
             $isunknown(trim) || $isunknown(select)))
            $display("edge %0d unknown", edge_count);
        for (int m = 0; m < 8; m++)
            if (select[16*m +: 16] !== 16'b1 << trim[4*m +: 4])
                $display("edge %0d select_mismatch %0d", edge_count, m);
        last_cal_mode = cal_mode;
        last_cal_done = cal_done;
        last_pending  = dut.sequencer.pending;
        last_trim     = trim;
    end

    initial begin : arguments
        integer value;
        for (int m = 0; m < 8; m++) begin
            value = 0;
            void'($value$plusargs($sformatf("offset%0d=%%d", m), value));
            offset[m] = value;
        end
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("reset_release=%d", reset_release));
        void'($value$plusargs("pd_at=%d", pd_at));
        void'($value$plusargs("pd_time=%d", pd_time));
        void'($value$plusargs("pd_from_start=%d", pd_from_start));
        void'($value$plusargs("clock_in_pd=%d", clock_in_pd));
        void'($value$plusargs("cal_start=%d", start_level));
        cal_start = start_level[0];
        if ($value$plusargs("patterns=%s", pattern_file)) begin
            $readmemh(pattern_file, pattern);
            void'($value$plusargs("pattern_count=%d", pattern_count));
        end
        if (pd_from_start) pd = 1'b1;
    end

    // reset release, optionally under pd
    initial begin
        wait (edge_count == reset_release);
        @(negedge clk) rst_n = 1'b1;
        if (pd_from_start) begin
            wait (edge_count == reset_release + pd_from_start);
            @(negedge clk) pd = 1'b0;
            $display("edge %0d pd_release", edge_count);
        end
    end

    // pd pulse, clock stopped unless asked otherwise
    initial begin
        if (pd_at >= 0) begin
            wait (edge_count == pd_at);
            @(negedge clk) #1;
            pd = 1'b1;
            if (!clock_in_pd) clock_enable = 1'b0;
            #0.5;
            $display("edge %0d abort cal_mode %b trim %h", edge_count, cal_mode, trim);
            #(pd_time);
            $display("edge %0d release trim %h", edge_count, trim);
            pd = 1'b0;
            #1 clock_enable = 1'b1;
        end
    end

    initial begin
        wait (edge_count == cycles);
        @(negedge clk);
        for (int m = 0; m < 8; m++)
            $display("final %0d %0d", m, trim[4*m +: 4]);
        $finish;
    end
endmodule
"""

# ------------------------------------------------------------------------------
# Reference models
# ------------------------------------------------------------------------------

def stored_code(offset_eighths):
    """Largest code whose own comparator reads 1, or 0 when none does."""
    reading_one = [c for c in range(16) if 8 * c + offset_eighths < 68]
    return max(reading_one) if reading_one else 0


def encode(therm):
    """Majority vote of neighbours, then the length of the run of ones from bit 0."""
    bits = [(therm >> i) & 1 for i in range(31)]
    padded = [1] + bits + [0]
    voted = [int(padded[i] + padded[i + 1] + padded[i + 2] >= 2) for i in range(31)]
    run = 0
    while run < 31 and voted[run]:
        run += 1
    return run


def thermometer(n):
    return (1 << n) - 1

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    folder = tmp_path_factory.mktemp("logic")
    bench = folder / "logic_check.sv"
    bench.write_text(TESTBENCH)
    image = folder / "logic_check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "logic_check", str(bench)]
                   + [str(source) for source in SOURCES], check=True)
    return image


class Log:
    def __init__(self, text):
        self.events = []
        self.final = {}
        for line in text.splitlines():
            words = line.split()
            if words[:1] == ["final"]:
                self.final[int(words[1])] = int(words[2])
            elif words[:1] == ["edge"]:
                self.events.append((int(words[1]), words[2], words[3:]))

    def edges(self, name, value=None):
        return [edge for edge, event, rest in self.events
                if event == name and (value is None or rest[:1] == [value])]

    def trim_trace(self, preamp):
        trace = []
        for edge, event, rest in self.events:
            if event == "trim":
                code = (int(rest[0], 16) >> (4 * preamp)) & 15
                if not trace or trace[-1][1] != code:
                    trace.append((edge, code))
        return trace


def simulate(image, **arguments):
    command = ["vvp", "-n", str(image)] + [f"+{key}={value}" for key, value in arguments.items()]
    result = subprocess.run(command, capture_output=True, text=True, check=True)
    log = Log(result.stdout)
    assert not log.edges("unknown"), "outputs unknown after reset"
    assert not log.edges("select_mismatch"), "select lines disagree with the trim codes"
    return log


def offsets(values):
    return {f"offset{m}": value for m, value in enumerate(values)}

# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------

def test_zero_offset_stores_nominal_code(compiled):
    log = simulate(compiled, cycles=260)
    assert log.final == {m: 8 for m in range(8)}

    start = log.edges("pending", "1")[0]
    cal_mode_rise = log.edges("cal_mode", "1")
    assert cal_mode_rise == [start + 32]

    search = cal_mode_rise[0] + 8
    assert log.edges("cal_mode", "0")[-1] == search + 128
    assert log.edges("cal_done", "1") == [search + 128]

    # two clocks a bit: 1000 kept, 0100 rejected, 0010 rejected, 0001 rejected
    first_pass = [step for step in log.trim_trace(0) if search <= step[0] <= search + 8]
    assert first_pass == [(search + 2, 12), (search + 4, 10), (search + 6, 9), (search + 8, 8)]


@pytest.mark.parametrize("values", [
    [8, -8, 16, -16, 32, -32, 56, -56],
    [64, -64, 72, -72, 3, -3, 5, -5],
    [1, -1, 2, -2, 6, -6, 7, -7],
])
def test_swept_offsets(compiled, values):
    expected = {m: stored_code(value) for m, value in enumerate(values)}
    for value in values:
        if abs(value) <= 60:
            assert stored_code(value) == 8 - round(value / 8)
    log = simulate(compiled, cycles=260, **offsets(values))
    assert log.final == expected
    assert len(log.edges("cal_done", "1")) == 1


def test_pd_during_pass_one_reruns_calibration(compiled):
    values = [8, -8, 16, 0, -24, 24, 3, -5]
    log = simulate(compiled, cycles=400, pd_at=90, **offsets(values))

    abort = [rest for edge, event, rest in log.events if event == "abort"][0]
    assert abort[:2] == ["cal_mode", "0"], "pd must drop cal_mode without a clock edge"
    release = [rest for edge, event, rest in log.events if event == "release"][0]
    assert abort[3] == release[1], "codes must stay in the registers under pd"

    cal_mode_rise = log.edges("cal_mode", "1")
    assert len(cal_mode_rise) == 2
    assert cal_mode_rise[1] - cal_mode_rise[0] > 32 + 8
    assert len(log.edges("cal_done", "1")) == 1
    assert log.edges("cal_done", "1")[0] == cal_mode_rise[1] + 8 + 128
    assert log.final == {m: stored_code(value) for m, value in enumerate(values)}


def test_pd_with_running_clock_holds_in_bias_wait(compiled):
    log = simulate(compiled, cycles=400, pd_at=70, pd_time=300, clock_in_pd=1)
    abort_edge = [edge for edge, event, rest in log.events if event == "abort"][0]
    cal_mode_rise = log.edges("cal_mode", "1")
    assert len(cal_mode_rise) == 2
    assert cal_mode_rise[1] > abort_edge + 60 + 32
    assert log.final == {m: 8 for m in range(8)}


def test_reset_released_under_pd_waits(compiled):
    log = simulate(compiled, cycles=400, pd_from_start=100, offset3=16)
    release = log.edges("pd_release")[0]
    cal_mode_rise = log.edges("cal_mode", "1")
    assert len(cal_mode_rise) == 1
    assert cal_mode_rise[0] >= release + 32
    assert log.final[3] == 6


def test_pd_after_done_holds_codes(compiled):
    values = [16, -16, 0, 8, -8, 24, -24, 0]
    log = simulate(compiled, cycles=420, pd_at=250, **offsets(values))
    assert len(log.edges("cal_mode", "1")) == 1
    assert log.edges("cal_done", "0")[-1] < log.edges("cal_done", "1")[0]
    assert log.final == {m: stored_code(value) for m, value in enumerate(values)}

# ------------------------------------------------------------------------------
# Encoder
# ------------------------------------------------------------------------------

def encoder_patterns():
    patterns = [thermometer(n) for n in range(32)]
    for n in range(3, 32):
        patterns.append(thermometer(n) & ~(1 << (n - 3)))
    for n in range(0, 29):
        patterns.append(thermometer(n) | (1 << (n + 2)))
    patterns.append(thermometer(20) & ~(3 << 10))
    patterns.append(thermometer(8) | (3 << 20))
    generator = random.Random(5)
    patterns += [generator.getrandbits(31) for _ in range(64)]
    return patterns


def test_encoder_clean_and_bubbled_codes(compiled, tmp_path):
    start = 10
    patterns = [0] * start + encoder_patterns()
    listing = tmp_path / "patterns.hex"
    listing.write_text("".join(f"{pattern:08x}\n" for pattern in patterns))
    log = simulate(compiled, cycles=len(patterns) + 4, cal_start=0,
                   patterns=str(listing), pattern_count=len(patterns))

    codes = {edge: int(rest[0]) for edge, event, rest in log.events if event == "code"}

    # The pattern set at edge i is captured at edge i + 1 and coded at edge i + 2.
    for index in range(start, len(patterns)):
        assert codes[index + 2] == encode(patterns[index]), f"pattern {patterns[index]:08x}"

    for n in range(32):
        assert encode(thermometer(n)) == n
    for n in range(3, 32):
        assert encode(thermometer(n) & ~(1 << (n - 3))) == n
    for n in range(0, 29):
        assert encode(thermometer(n) | (1 << (n + 2))) == n
    assert encode(thermometer(20) & ~(3 << 10)) == 10
