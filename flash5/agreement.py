# ==============================================================================
# agreement.py  model transition levels against the core's DC sweep
# ==============================================================================

import os
import sys

import numpy as np

from . import report, spice
from .model import LSB, THRESHOLDS, Converter, crossing, ideal_threshold
from .model_array import array_parameters
from .waveforms import BenchError, read_numbers

DRAWN = [14, 15, 16, 17]            # thresholds of P3, the drawn slice
SPAN    = 0.55                      # V of differential input, either way
RAMP    = 2.2e-6                    # s, each way
MAX_STEP = 5e-9
PUMP_CYCLES = 30


def comparator_nets(n):
    """Instance path of the comparator input pair at threshold Tn inside the core."""
    if n == 1:
        return "xcore.xdbot.cp1", "xcore.xdbot.cn1"
    if n >= 30:
        k = n - 30
        return f"xcore.xp7.cp{k}", f"xcore.xp7.cn{k}"
    m, k = divmod(n - 2, 4)
    return f"xcore.xp{m}.cp{k}", f"xcore.xp{m}.cn{k}"


def clock_burst():
    """PWL points of PUMP_CYCLES clock periods of 5 ns with 100 ps edges, starting at 1 ns, then low."""
    points = ["0 0"]
    for cycle in range(PUMP_CYCLES):
        start = 1e-9 + cycle * 5e-9
        points += [f"{start:.4g} 0", f"{start + 0.1e-9:.4g} {{vdd}}", f"{start + 2.5e-9:.4g} {{vdd}}",
                   f"{start + 2.6e-9:.4g} 0"]
    return " ".join(points)


def core_deck(header, netlist, vdd):
    """Slow ramp up and down through the core, every preamp on code 8, the clock held low.

    A .dc sweep of the whole core needed gmin stepping at most points and ran past 10 minutes,
    so the sweep is a transient ramp of 0.25 mV/ns. The comparator inputs lag it by their
    delay of about 0.5 ns, and the mean of the rising and the falling crossing cancels that lag.
    The clock runs for the first PUMP_CYCLES periods, while the input lies below every threshold,
    so that the boost block charges the series switch gates, which then hold their charge."""
    selects = ["sel{0} sel{0} 0 {1}".format(k, "{vdd}" if k % 16 == 8 else 0) for k in range(128)]
    select_ports = " ".join(f"sel{k}" for k in range(127, -1, -1))
    therm_ports = " ".join(f"therm{n}" for n in range(31, 0, -1))
    names = []
    probes = []
    for n in range(1, THRESHOLDS + 1):
        positive, negative = comparator_nets(n)
        probes.append(f"let d{n} = v({positive}) - v({negative})")
        names.append(f"d{n}")
    lines = [
        "agreement: DC sweep of the converter core at trim code 8",
        f".include {header}",
        f".include {netlist}",
        ".include levels.spice",
        f".param vdd = {vdd}",
        ".option klu",
        "",
        "* Supplies, references and bias",
        "vsupply  supply  0      {vdd}",
        "rsupply  supply  vdda   1",
        "vssa     vssa    0      0",
        "vrefh    refh    0      1.25",
        "rrefh    refh    vrefh  10",
        "vrefl    refl    0      0.75",
        "rrefl    refl    vrefl  10",
        "ibias    0       nbias  20u",
        "rbias    nbias   0      1meg",
        "dclamp   nbias   clamp  dbench",
        "vclamp   clamp   0      1.2",
        "vibias   nbias   ibias  0",
        ".model dbench d(is=1e-15 n=1)",
        "",
        "* Input, clock stopped after the pump's start, calibration and power-down off",
        f"vdiff    diff    0      pwl(0 {-SPAN} {RAMP} {SPAN} {2 * RAMP} {-SPAN})",
        "einp     inp_s   0      vol='1.0 + v(diff)/2'",
        "einn     inn_s   0      vol='1.0 - v(diff)/2'",
        "rinp     inp_s   vinp   50",
        "rinn     inn_s   vinn   50",
        f"vclock   clk_s   0      pwl({clock_burst()})",
        "rclock   clk_s   clk    50",
        "vpd      pd      0      0",
        "vcal     cal     0      0",
        *[f"v{line}" for line in selects],
        "",
        f"xcore vdda vssa vinp vinn vrefh vrefl ibias clk pd cal {select_ports} {therm_ports} clkl adc_core",
        "",
        f".tran {MAX_STEP} {2 * RAMP} 0 {MAX_STEP}",
        ".control",
        "run",
        "let x = v(diff)",
        *probes,
        "wrdata core_dc.txt x " + " ".join(names),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crossings(x, levels, direction):
    """Input at which each comparator's input difference passes zero in the given direction
    (+1 rising, -1 falling), nearest its threshold."""
    found = np.empty(levels.shape[0])
    for index, level in enumerate(levels):
        n = index + 1
        passing = crossing(x, level, ideal_threshold(n), direction)
        if passing is None:
            raise BenchError(f"the input of comparator T{n} never passes zero in the sweep")
        found[index] = passing
    return found


def sweep_transitions(x, levels):
    """Mean of the crossings on the rising and on the falling half of the ramp."""
    turn = int(np.argmax(x))
    if turn < 10 or turn > x.size - 10:
        raise BenchError("the sweep does not rise and then fall")
    rising = crossings(x[:turn + 1], levels[:, :turn + 1], +1)
    falling = crossings(x[turn:], levels[:, turn:], -1)
    return (rising + falling) / 2, rising - falling


def core_transitions(folder, vdd):
    files = spice.sign_off_files()
    (folder / "levels.spice").write_text(spice.levels(files["NETLIST"]))
    deck = folder / "core_dc.sp"
    deck.write_text(core_deck(files["HEADER"], files["NETLIST"], vdd))
    spice.run(deck)
    data = read_numbers(folder / "core_dc.txt")
    if data.shape[1] != 2 * (THRESHOLDS + 1) or data.shape[0] < 100:
        raise BenchError(f"core_dc.txt has {data.shape[1]} columns and {data.shape[0]} rows")
    return sweep_transitions(data[:, 1], data[:, 3::2].T)


def model_transitions(folder):
    """Transition levels of the model at code 8, from its ladder, preamps and network alone.

    The comparators' own offsets are left out on both sides, since the core's DC sweep holds
    the comparators in reset."""
    parameters = array_parameters(folder)
    parameters.update(comparator_offset=np.zeros(THRESHOLDS), comparator_noise=0.0, preamp_noise=0.0,
                      switch_level=np.array([-0.5, 0.5]), switch_delay=np.zeros(2))
    return Converter(parameters).transitions([8] * 8)


def figures(folder):
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise BenchError("SIGNOFF_VDD is not set")
    core, lag = core_transitions(folder, vdd)
    modelled = model_transitions(folder)
    error = (modelled - core) / LSB
    found = {f"core_t{n}_mv": float(core[n - 1] * 1e3) for n in DRAWN}
    found.update({f"model_t{n}_mv": float(modelled[n - 1] * 1e3) for n in DRAWN})
    found["transition_error_lsb"] = float(np.abs(error[np.array(DRAWN) - 1]).max())
    found["transition_error_all_lsb"] = float(np.abs(error).max())
    found["sweep_lag_max_mv"] = float(np.abs(lag).max() * 1e3)
    np.savez(folder / "agreement.npz", core=core, model=modelled)
    return found


if __name__ == "__main__":
    sys.exit(report.main("agreement", figures, sys.argv))
