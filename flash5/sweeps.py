# ==============================================================================
# sweeps.py  results table of corner and mismatch sweeps
# ==============================================================================

import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from .waveforms import NUMBER, BenchError, printed_pairs

SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")
HEADER = ("bench", "corner", "sample", "figure", "value", "limit", "result")


# ------------------------------------------------------------------------------
# Rows and limits
# ------------------------------------------------------------------------------

def load_rows(config, root="."):
    """Every [[spec]] row of a configuration and of the files it includes, paths taken from root."""
    rows, pending, seen = [], [Path(config)], set()
    while pending:
        path = pending.pop()
        full = path if path.is_absolute() else Path(root) / path
        if full in seen:
            continue
        seen.add(full)
        if not full.is_file():
            raise BenchError(f"configuration {full} is missing")
        try:
            data = tomllib.loads(full.read_text())
        except tomllib.TOMLDecodeError as error:
            raise BenchError(f"{full} is not TOML: {error}") from None
        included = data.get("include", [])
        pending += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        rows += data.get("spec", [])
    for row in rows:
        if "." not in row.get("figure", "") or ("min" not in row and "max" not in row and not row.get("stretch")):
            raise BenchError(f"row {row.get('name')} has no bench figure or no limit")
    return rows


def margin(row, value):
    """Distance of a value inside its row's limits, negative outside."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances) if distances else math.inf


def judge(row, value):
    """'pass' or 'fail' against the row's limits, or 'reported' for a row without any."""
    if "min" not in row and "max" not in row:
        result = "reported"
    else:
        result = "pass" if margin(row, value) >= 0 else "fail"
    return f"{result}, stretch" if row.get("stretch") else result


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"{row['min']:g} min"
    elif "max" in row:
        text = f"{row['max']:g} max"
    else:
        text = "reported"
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    return f"{text}, stretch" if row.get("stretch") else text


def statistic(name, values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise BenchError(f"a {name} needs at least two samples, got {values.size}")
    if name == "mean":
        return float(values.mean())
    if name == "sigma":
        return float(values.std(ddof=1))
    raise BenchError(f"statistic {name} is not supported here")


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def printed_values(place):
    """Every number printed under each name by a run and its post script, as {name: [values]}."""
    log = place / "run.log"
    if not log.is_file():
        raise BenchError(f"{log} is missing")
    found = {}
    for path in (log, place / "post.log"):
        if not path.is_file():
            continue
        for name, value in printed_pairs(path):
            found.setdefault(name, []).append(value)
    return found


def cpu_time(run):
    """CPU seconds, wall seconds and exit status that /usr/bin/time wrote beside a run folder."""
    path = Path(f"{run}.time")
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(rf"(\w+) = ({NUMBER})", line.strip())
        if match:
            found[match[1]] = float(match[2])
    names = ("user_s", "system_s", "wall_s", "exit_status")
    if any(name not in found for name in names):
        raise BenchError(f"{path} lacks one of {', '.join(names)}")
    return found["user_s"] + found["system_s"], found["wall_s"], int(found["exit_status"])


def place(name):
    """Corner and sample number of a run folder's name, sample -1 for a run without mismatch."""
    match = SAMPLE.match(name)
    return (match["corner"], int(match["sample"])) if match else (name, -1)


def run_results(run, rows):
    """Table lines of one signoff sim folder, each row judged at each corner and sample it ran."""
    benches = sorted(path for path in (Path(run) / "spec").glob("*") if path.is_dir())
    if not benches:
        raise BenchError(f"{run} holds no bench runs")
    lines, samples = [], {}
    for bench in benches:
        bench_rows = [row for row in rows if row["figure"].split(".", 1)[0] == bench.name]
        if not bench_rows:
            raise BenchError(f"no row of the configuration names bench {bench.name}")
        places = sorted(place(path.name) + (path,) for path in bench.iterdir() if path.is_dir())
        if not places:
            raise BenchError(f"{bench} holds no runs")
        for corner, sample, folder in places:
            sample = sample if sample >= 0 else None
            printed = printed_values(folder)
            applying = [row for row in bench_rows if bool(row.get("samples")) == (sample is not None)]
            if not applying:
                raise BenchError(f"no row of the configuration applies to {folder}")
            for row in applying:
                figure = row["figure"].split(".", 1)[1]
                line = dict(bench=bench.name, corner=corner, sample="-" if sample is None else str(sample),
                            figure=figure, limit=limit_text(row))
                values = printed.get(figure.lower(), [])
                measured = bool(values) and all(math.isfinite(value) for value in values)
                worst = min(values, key=lambda value: margin(row, value)) if measured else None
                if row.get("statistic"):
                    samples.setdefault((bench.name, corner, row["name"]), (row, []))[1].append(worst)
                if not measured:
                    lines.append(line | dict(value="missing", result="fail"))
                elif row.get("statistic"):
                    lines.append(line | dict(value=f"{worst:.5g}", result="sample"))
                else:
                    lines.append(line | dict(value=f"{worst:.5g}", result=judge(row, worst)))

    # A statistic with any sample missing is not measured
    for (bench, corner, _), (row, values) in samples.items():
        line = dict(bench=bench, corner=corner, sample=f"{row['statistic']} of {len(values)}",
                    figure=row["figure"].split(".", 1)[1], limit=limit_text(row))
        if None in values:
            lines.append(line | dict(value=f"{values.count(None)} missing", result="fail"))
        else:
            found = statistic(row["statistic"], values)
            lines.append(line | dict(value=f"{found:.5g}", result=judge(row, found)))
    return lines


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def columns(cells):
    widths = [max(len(cell[index]) for cell in cells) for index in range(len(cells[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells]


def table(config, runs, root="."):
    """The results table and the run list as text, and whether every binding row passed."""
    if not runs:
        raise BenchError("no runs were given")
    rows = load_rows(config, root)
    lines, timings, clean = [], [], True
    for run in runs:
        try:
            cpu, wall, status = cpu_time(run)
            found = run_results(run, rows)
        except BenchError as error:
            timings.append((str(run), "-", "-", f"unreadable, {error}"))
            clean = False
            continue
        lines += found
        timings.append((str(run), f"{cpu:.1f}", f"{wall:.1f}", str(status)))
        clean &= status == 0
    clean &= all(line["result"] != "fail" for line in lines)

    text = columns([HEADER] + [tuple(line[name] for name in HEADER) for line in lines])
    text += [""] + columns([("run", "cpu_s", "wall_s", "exit_status")] + timings)
    return "\n".join(text) + "\n", clean


def main(argv):
    if len(argv) < 4:
        print("usage: python3 -m flash5.sweeps CONFIG TABLE RUN...", file=sys.stderr)
        return 2
    try:
        text, clean = table(argv[1], argv[3:])
    except BenchError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[2]).write_text(text)
    print(text, end="")
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
