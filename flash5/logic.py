# ==============================================================================
# logic.py  leakage and power of the synthesised logic from OpenSTA
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

from .waveforms import NUMBER, BenchError

ROOT = Path(__file__).resolve().parent.parent
LIBERTY_FOLDER = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
LIBERTY = {
    "tt": ("sky130_fd_sc_hd__tt_025C_1v80.lib", 1.80),
    "ss": ("sky130_fd_sc_hd__ss_n40C_1v60.lib", 1.60),
    "ff": ("sky130_fd_sc_hd__ff_100C_1v95.lib", 1.95),
}
NETLIST = ROOT / "build/logic/flash_logic.v"


def _sta(script, figure, process, folder, extra=None):
    """Run an OpenSTA script on the synthesised netlist and return the figure it prints."""
    if process not in LIBERTY:
        raise BenchError(f"no standard-cell Liberty is chosen for process {process}")
    if not NETLIST.is_file():
        raise BenchError(f"{NETLIST} is missing: run make logic")
    name, volts = LIBERTY[process]
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), LIBERTY_FOLDER, name)
    environment = os.environ | {"LIBERTY": str(liberty), "LIBERTY_VOLTS": str(volts), "NETLIST": str(NETLIST)}
    environment |= extra or {}
    log = Path(folder) / f"{Path(script).stem}.log"
    done = subprocess.run(["sta", "-no_splash", "-no_init", "-exit", str(ROOT / script)], env=environment,
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    log.write_text(done.stdout + done.stderr)
    match = re.search(rf"(?m)^{figure}\s*=\s*({NUMBER})\s*$", done.stdout)
    if done.returncode != 0 or not match:
        raise BenchError(f"OpenSTA gave no {figure}; see {log}")
    return float(match[1])


def leakage_ua(process, folder):
    return _sta("flow/leakage.tcl", "logic_leakage_ua", process, folder)


def power_mw(toggle_rate, folder):
    return _sta("flow/power.tcl", "logic_power_mw", "tt", folder, {"LOGIC_TOGGLE_RATE": f"{toggle_rate:.6g}"})
