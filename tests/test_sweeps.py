# ==============================================================================
# test_sweeps.py  sweep results tables from synthetic run folders
# ==============================================================================

import pytest

from flash5 import sweeps
from flash5.waveforms import BenchError

LIMITS = """
[[spec]]
name   = "margin"
figure = "loop.phase_margin_deg"
min    = 45

[[spec]]
name   = "start"
figure = "loop.start_ns"
max    = 100

[[spec]]
name   = "gain"
figure = "loop.gain"
min    = 3.6
max    = 4.4

[[spec]]
name    = "gain_mismatch"
figure  = "loop.gain"
min     = 3.6
max     = 4.4
samples = 2

[[spec]]
name      = "offset"
figure    = "latch.offset_mv"
max       = 3
samples   = 4
statistic = "sigma"

[[spec]]
name    = "leakage_stretch"
figure  = "loop.leakage_ua"
max     = 1
stretch = true
"""


def project(folder):
    (folder / "limits.toml").write_text(LIMITS)
    (folder / "sweep.toml").write_text('include = "limits.toml"\n')
    return folder / "sweep.toml"


def run(folder, name, logs, user=10.5, system=1.5, status=0, posts=None):
    """A signoff sim folder holding one run.log for each {bench/place: text}, post.logs, and its .time file."""
    root = folder / name
    for place, text in logs.items():
        (root / "spec" / place).mkdir(parents=True)
        (root / "spec" / place / "run.log").write_text(text)
    for place, text in (posts or {}).items():
        (root / "spec" / place / "post.log").write_text(text)
    prefix = f"Command exited with non-zero status {status}\n" if status else ""
    (folder / f"{name}.time").write_text(
        f"{prefix}user_s = {user}\nsystem_s = {system}\nwall_s = 12.4\nexit_status = {status}\n")
    return root


def loop_log(margin=60.0, start=80.0, gain=4.0, leakage=0.5):
    return (f"Circuit: loop\nphase_margin_deg = {margin}\nstart_ns = {start}\n"
            f"gain_high           =  3.9e+00\ngain = {gain}\nleakage_ua = {leakage}\n")


def results(text):
    """Table lines as {(corner, sample, figure): (value, result)}."""
    lines = text.split("\n\n")[0].splitlines()[1:]
    found = {}
    for line in lines:
        cells = line.split("  ")
        cells = [cell.strip() for cell in cells if cell.strip()]
        found[(cells[1], cells[2], cells[3])] = (cells[4], cells[6])
    return found


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_limits_judged_on_the_right_side(tmp_path):
    config = project(tmp_path)
    runs = [run(tmp_path, "low", {"loop/slow": loop_log(margin=44.0, start=101.0, gain=3.5)}),
            run(tmp_path, "high", {"loop/fast": loop_log(margin=46.0, start=99.0, gain=4.5)})]
    text, clean = sweeps.table(config, runs, root=tmp_path)
    found = results(text)
    assert found[("slow", "-", "phase_margin_deg")] == ("44", "fail")
    assert found[("fast", "-", "phase_margin_deg")] == ("46", "pass")
    assert found[("slow", "-", "start_ns")] == ("101", "fail")
    assert found[("fast", "-", "start_ns")] == ("99", "pass")
    assert found[("slow", "-", "gain")] == ("3.5", "fail")
    assert found[("fast", "-", "gain")] == ("4.5", "fail")
    assert not clean


def test_clean_run_passes_with_its_cpu_time(tmp_path):
    config = project(tmp_path)
    text, clean = sweeps.table(config, [run(tmp_path, "typical", {"loop/tt": loop_log()})], root=tmp_path)
    assert clean
    assert results(text)[("tt", "-", "gain")] == ("4", "pass")
    assert text.splitlines()[-1].split()[1:] == ["12.0", "12.4", "0"]


def test_stretch_row_fails_without_failing_the_sweep(tmp_path):
    config = project(tmp_path)
    text, clean = sweeps.table(config, [run(tmp_path, "hot", {"loop/ff": loop_log(leakage=2.0)})], root=tmp_path)
    assert results(text)[("ff", "-", "leakage_ua")] == ("2", "fail, stretch")
    assert clean


def test_sample_rows_only_on_samples(tmp_path):
    config = project(tmp_path)
    logs = {"loop/ss": loop_log(gain=4.0), "loop/ss_sample_1": loop_log(gain=3.7),
            "loop/ss_sample_2": loop_log(gain=3.5, margin=10.0)}
    found = results(sweeps.table(config, [run(tmp_path, "mismatch", logs)], root=tmp_path)[0])
    assert found[("ss", "1", "gain")] == ("3.7", "pass")
    assert found[("ss", "2", "gain")] == ("3.5", "fail")
    assert ("ss", "2", "phase_margin_deg") not in found
    assert ("ss", "-", "phase_margin_deg") in found


def test_sigma_over_samples_from_the_post_logs(tmp_path):
    config = project(tmp_path)
    posts = {f"latch/tt_sample_{index + 1}": f"offset_mv = {value}\n" for index, value in enumerate([1, 2, 3, 4])}
    posts |= {f"latch/ff_sample_{index + 1}": f"offset_mv = {value}\n" for index, value in enumerate([0, 0, 8, -8])}
    logs = {place: "Circuit: latch\n" for place in posts}
    found = results(sweeps.table(config, [run(tmp_path, "offsets", logs, posts=posts)], root=tmp_path)[0])
    assert found[("tt", "1", "offset_mv")] == ("1", "sample")
    assert float(found[("tt", "sigma of 4", "offset_mv")][0]) == pytest.approx(1.29099, rel=1e-4)
    assert found[("tt", "sigma of 4", "offset_mv")][1] == "pass"
    assert float(found[("ff", "sigma of 4", "offset_mv")][0]) == pytest.approx(6.53197, rel=1e-4)
    assert found[("ff", "sigma of 4", "offset_mv")][1] == "fail"


def test_samples_listed_in_number_order(tmp_path):
    config = project(tmp_path)
    logs = {f"loop/ss_sample_{index}": loop_log() for index in (10, 2, 1)}
    text = sweeps.table(config, [run(tmp_path, "order", logs)], root=tmp_path)[0]
    samples = [line.split()[2] for line in text.split("\n\n")[0].splitlines()[1:]]
    assert samples == ["1", "2", "10"]


# ------------------------------------------------------------------------------
# Worst of repeated values, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(3.5, 4.0), (4.0, 3.5)])
def test_worst_of_a_figure_printed_twice(tmp_path, first, second):
    config = project(tmp_path)
    log = loop_log(gain=first) + f"gain = {second}\n"
    found = results(sweeps.table(config, [run(tmp_path, "twice", {"loop/tt": log})], root=tmp_path)[0])
    assert found[("tt", "-", "gain")] == ("3.5", "fail")


@pytest.mark.parametrize("first, second", [(4.5, 3.7), (3.7, 4.5)])
def test_worst_against_the_upper_limit(tmp_path, first, second):
    config = project(tmp_path)
    log = loop_log(gain=first) + f"gain = {second}\n"
    found = results(sweeps.table(config, [run(tmp_path, "twice", {"loop/tt": log})], root=tmp_path)[0])
    assert found[("tt", "-", "gain")] == ("4.5", "fail")


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_figure_fails(tmp_path):
    config = project(tmp_path)
    log = loop_log().replace("start_ns = 80.0\n", "start_ns = nan\n")
    text, clean = sweeps.table(config, [run(tmp_path, "broken", {"loop/tt": log})], root=tmp_path)
    assert results(text)[("tt", "-", "start_ns")] == ("missing", "fail")
    assert not clean


def test_failed_post_script_fails(tmp_path):
    config = project(tmp_path)
    posts = {"latch/tt_sample_1": "offset_mv = 1\n", "latch/tt_sample_2": "latch: decisions do not turn\n"}
    logs = {place: "Circuit: latch\n" for place in posts}
    text, clean = sweeps.table(config, [run(tmp_path, "offsets", logs, posts=posts)], root=tmp_path)
    found = results(text)
    assert found[("tt", "1", "offset_mv")] == ("1", "sample")
    assert found[("tt", "2", "offset_mv")] == ("missing", "fail")
    assert found[("tt", "sigma of 2", "offset_mv")] == ("1 missing", "fail")
    assert not clean


def test_missing_log_fails(tmp_path):
    config = project(tmp_path)
    folder = run(tmp_path, "empty", {"loop/tt": loop_log()})
    (folder / "spec/loop/tt/run.log").unlink()
    text, clean = sweeps.table(config, [folder], root=tmp_path)
    assert "unreadable" in text and not clean


def test_garbled_time_file_fails(tmp_path):
    config = project(tmp_path)
    folder = run(tmp_path, "timed", {"loop/tt": loop_log()})
    (tmp_path / "timed.time").write_text("user_s = 1.0\nsystem_s = oops\nwall_s = 2\nexit_status = 0\n")
    text, clean = sweeps.table(config, [folder], root=tmp_path)
    assert "unreadable" in text and not clean


def test_failed_exit_status_fails(tmp_path):
    config = project(tmp_path)
    text, clean = sweeps.table(config, [run(tmp_path, "crashed", {"loop/tt": loop_log()}, status=1)], root=tmp_path)
    assert results(text)[("tt", "-", "gain")] == ("4", "pass")
    assert not clean


def test_unknown_bench_fails(tmp_path):
    config = project(tmp_path)
    text, clean = sweeps.table(config, [run(tmp_path, "other", {"mixer/tt": "gain = 4\n"})], root=tmp_path)
    assert "unreadable" in text and not clean


def test_run_that_no_row_applies_to_fails(tmp_path):
    config = project(tmp_path)
    text, clean = sweeps.table(config, [run(tmp_path, "nominal", {"latch/tt": "offset_mv = 1\n"})], root=tmp_path)
    assert "unreadable" in text and not clean


def test_garbled_config_fails(tmp_path):
    (tmp_path / "sweep.toml").write_text('include = "limits.toml\n')
    with pytest.raises(BenchError):
        sweeps.table(tmp_path / "sweep.toml", [tmp_path / "any"], root=tmp_path)
    project(tmp_path)
    (tmp_path / "limits.toml").unlink()
    with pytest.raises(BenchError):
        sweeps.table(tmp_path / "sweep.toml", [tmp_path / "any"], root=tmp_path)


def test_command_line_writes_the_table_and_fails_on_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    project(tmp_path)
    run(tmp_path, "typical", {"loop/tt": loop_log()})
    assert sweeps.main(["sweeps", "sweep.toml", "out/table.txt", "typical"]) == 0
    assert "typical" in (tmp_path / "out/table.txt").read_text()
    assert sweeps.main(["sweeps", "sweep.toml", "out/table.txt", "typical", "absent"]) == 1
    assert sweeps.main(["sweeps", "sweep.toml", "out/table.txt"]) == 2

