# ==============================================================================
# tools.py  running an outside tool with its output logged
# ==============================================================================

import subprocess

from .waveforms import BenchError


def run_logged(command, folder, log, seconds):
    """Runs command in folder, writes its output to log and returns its standard output.

    A time-out or a non-zero exit status raises BenchError."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        log.write_text(f"{command[0]} stopped after {seconds} s\n")
        raise BenchError(f"{command[0]} did not finish {command[-1]} within {seconds} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} failed on {command[-1]} with status {done.returncode}, see {log}")
    return done.stdout
