# ==============================================================================
# flow.py  slack and routing violations of the logic's OpenROAD flow
# ==============================================================================

import json
import re
import sys
from pathlib import Path

from . import report
from .waveforms import BenchError

SLOW_CORNERS = ("ss_n40C_1v60", "ss_100C_1v60")
FAST_CORNERS = ("ff_n40C_1v95", "ff_100C_1v95")
FLOW_FOLDER  = Path("sky130hd/flash_logic/base")
NUMBER       = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None


def _one_line(text, pattern, what):
    """The single line that starts with pattern, with the rest matched as one number."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{pattern}\b", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines of {what} where one is expected")
    match = re.fullmatch(rf"{pattern} ({NUMBER})", lines[0])
    if not match:
        raise BenchError(f"garbled {what}: {lines[0]!r}")
    return match[1]


def corner_slack(text, corner, kind):
    """Worst slack in ns of one OpenSTA corner report, kind 'max' for setup or 'min' for hold."""
    if not re.search(rf"^liberty sky130_fd_sc_hd__{corner}\.lib$", text, re.MULTILINE):
        raise BenchError(f"the timing report names no Liberty of {corner}")
    unannotated = _one_line(text, "unannotated nets", "unannotated nets")
    if not re.fullmatch(r"\d+", unannotated):
        raise BenchError(f"garbled count of unannotated nets: {unannotated!r}")
    if int(unannotated) != 0:
        raise BenchError(f"{unannotated} nets at {corner} have no parasitics")
    return float(_one_line(text, f"worst slack {kind}", f"worst {kind} slack at {corner}"))


def worst_slack(reports, corners, kind):
    """The lowest slack over the corners' reports, with its corner."""
    slacks = {corner: corner_slack(read_text(Path(reports) / f"sta_{corner}.rpt"), corner, kind)
              for corner in corners}
    corner = min(slacks, key=slacks.get)
    return slacks[corner], corner


def drc_markers(text):
    """Violations in the detailed router's DRC report. An empty report holds none."""
    count = len(re.findall(r"^violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise BenchError("the DRC report holds text but no violation")
    return count


def metric(metrics, key):
    """A whole-number metric of the flow, which must be present and not negative."""
    try:
        value = metrics[key]
    except KeyError:
        raise BenchError(f"the flow's metrics hold no {key}") from None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchError(f"the flow's metric {key} is {value!r}, not a count")
    return value


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise BenchError(f"garbled metrics in {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise BenchError(f"the metrics in {path} are not a table")
    return metrics

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(folder):
    """Setup slack at the slow corner, hold slack at the fast corner, and violations after routing."""
    reports = Path(folder) / "reports" / FLOW_FOLDER
    logs    = Path(folder) / "logs" / FLOW_FOLDER

    setup, setup_corner = worst_slack(reports, SLOW_CORNERS, "max")
    hold, hold_corner   = worst_slack(reports, FAST_CORNERS, "min")

    # The router's own count must agree with its report, which guards against
    # a report left over from an earlier run.
    route    = read_metrics(logs / "5_2_route.json")
    markers  = drc_markers(read_text(reports / "5_route_drc.rpt"))
    routed   = metric(route, "detailedroute__route__drc_errors")
    if markers != routed:
        raise BenchError(f"the DRC report holds {markers} violations and the router counted {routed}")
    antennas = metric(route, "detailedroute__antenna__violating__nets")

    print(f"setup at {setup_corner}, hold at {hold_corner}, "
          f"{markers} DRC and {antennas} antenna violations", file=sys.stderr)
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": markers + antennas}


if __name__ == "__main__":
    sys.exit(report.main("flow", figures, sys.argv))
