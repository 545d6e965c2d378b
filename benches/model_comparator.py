#!/usr/bin/env python3
"""Comparator offset, noise and decision times for the converter's model, from two short decks."""

import math
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_run import SpiceError, deck_header, environment, figures, run_deck  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECISIONS_DECK = os.path.join(ROOT, "benches", "model", "comparator_decisions.sp")
NOISE_DECK = os.path.join(ROOT, "benches", "model", "comparator_noise.sp")

# Offset search: 12 decisions over +-20 mV leave a bracket of 9.8 uV
SEARCH_WINDOW_V = 20e-3
SEARCH_STEPS = 12

# At ss_hot a decision 20 uV beyond the offset came out wrong right after
# 100 mV of the other sign, though not after 1 mV, because the preamplifier has
# not quite recovered from the large input one cycle later. The small overdrive
# is therefore 100 uV, which still gives the latch time constant over ln(10).
OVERDRIVE_V = 1e-3
SMALL_OVERDRIVE_V = 100e-6
LARGE_OVERDRIVE_V = 100e-3

# The register takes the decision at the latch clock's falling edge, 31.25 ns
# after the rising one.
HIGH_HALF_S = 31.25e-9

# Input step either side of the offset for the latch's integration gain
LATCH_STEP_V = 1e-3

BOLTZMANN = 1.380649e-23

# Signs of the nine decisions after the search, as the decisions deck drives them
DRIVE_SIGNS = (-1, +1, -1, +1, -1, +1, -1, -1, +1)

DECISION_NAMES = (
    "supply_v", "offset_low_v", "offset_high_v",
    "overdrive_rise_s", "overdrive_fall_s", "small_rise_s", "small_fall_s", "floor_rise_s", "floor_fall_s",
    *(f"level_{index}" for index in range(len(DRIVE_SIGNS))),
)
NOISE_NAMES = (
    "kelvin", "preamp_gain", "preamp_output_noise_v", "node_capacitance_f", "node_capacitance_high_f",
    "node_admittance_s", "pair_transfer", "node_density", "gate_density",
    "plus_peak_v", "plus_gate_v", "minus_peak_v", "minus_gate_v",
)


class ModelError(SpiceError):
    pass


def deck(template, header, netlist, parameters):
    """The template's text below its title, under the signoff header, the cells and a .param line."""
    try:
        with open(template, encoding="utf-8") as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise ModelError(f"cannot read {template}: {error}") from None
    title = lines[0].lstrip("* ").strip()
    values = " ".join(f"{name}={value!r}" for name, value in parameters.items())
    return "\n".join([*deck_header(header, netlist, title), f".param {values}", *lines[1:]])


# Offset and decision times

def check_levels(values):
    """Every decision after the search must have the sign that its overdrive has."""
    supply = values["supply_v"]
    if not 1.0 < supply < 2.5:
        raise ModelError(f"supply read as {supply!r} V")
    for index, sign in enumerate(DRIVE_SIGNS):
        level = values[f"level_{index}"]
        if not (level > 0.9 * supply if sign > 0 else level < 0.1 * supply):
            raise ModelError(
                f"decision {index} after the search is at {level:.4g} V for an overdrive of sign {sign:+d}"
            )


def offset(values):
    """Middle of the search's last bracket. A bracket at the window's edge raises."""
    low, high = values["offset_low_v"], values["offset_high_v"]
    width = 2 * SEARCH_WINDOW_V / 2**SEARCH_STEPS
    if not -SEARCH_WINDOW_V < low < high < SEARCH_WINDOW_V or abs(high - low - width) > 0.01 * width:
        raise ModelError(
            f"offset bracket {low:.6g} to {high:.6g} V is not one of {width:.3g} V inside +-{SEARCH_WINDOW_V} V"
        )
    return (low + high) / 2


def regeneration(time_overdrive, time_small, overdrive=OVERDRIVE_V, small=SMALL_OVERDRIVE_V):
    """Time constant of the latch from decision times at two overdrives, small below overdrive."""
    if not 0 < small < overdrive:
        raise ModelError(f"overdrives {overdrive!r} and {small!r} V are not in order")
    tau = (time_small - time_overdrive) / math.log(overdrive / small)
    if not tau > 0:
        raise ModelError(
            f"decision at {small:.3g} V took {time_small:.4g} s, no longer than {time_overdrive:.4g} s at {overdrive:.3g} V"
        )
    return tau


def decision_figures(values):
    check_levels(values)
    for name in DECISION_NAMES:
        if name.endswith("_s") and not 0 < values[name] < HIGH_HALF_S:
            raise ModelError(f"{name} is {values[name]!r} s, not inside the latch clock's high half")
    decision_time = (values["overdrive_rise_s"] + values["overdrive_fall_s"]) / 2
    small_time = (values["small_rise_s"] + values["small_fall_s"]) / 2
    return {
        "offset": offset(values),
        "decision_time": decision_time,
        "regeneration": regeneration(decision_time, small_time),
        "decision_floor": (values["floor_rise_s"] + values["floor_fall_s"]) / 2,
    }


# Noise

def noise_figures(values, input_step=LATCH_STEP_V):
    """Input-referred noise: the preamplifier's integrated output over its gain, and the latch estimate.

    ngspice has no periodic noise analysis, so each integrating node starts evaluation with kT/C from
    its precharge and then integrates the pair's drain noise, which at the pair's gates gives
    2kT/(C A^2) + 4 gamma kT/(C A). Both are referred to the input by the gain from the input to the
    integrating nodes, which includes the preamplifier and its kickback.
    """
    kelvin = values["kelvin"]
    gain = values["preamp_gain"]
    capacitance = values["node_capacitance_f"]
    transfer = values["pair_transfer"]
    if not 250 < kelvin < 400:
        raise ModelError(f"temperature read as {kelvin!r} K")
    if not 1 < gain < 1e3:
        raise ModelError(f"preamplifier gain of {gain!r}")
    if not 0 < capacitance < 1e-12 or not 0.95 < values["node_capacitance_high_f"] / capacitance < 1.05:
        raise ModelError(
            f"latch node capacitance {capacitance!r} F at 5 GHz, {values['node_capacitance_high_f']!r} F at 10 GHz"
        )
    if not transfer > 0:
        raise ModelError(f"pair transfer of {transfer!r}")

    preamp = values["preamp_output_noise_v"] / gain
    gate_density = values["node_density"] ** 2 / transfer**2 - values["gate_density"] ** 2
    gamma = gate_density * transfer * values["node_admittance_s"] / (8 * BOLTZMANN * kelvin)
    integration_gain = (values["plus_peak_v"] - values["minus_peak_v"]) / (values["plus_gate_v"] - values["minus_gate_v"])
    input_gain = (values["plus_peak_v"] - values["minus_peak_v"]) / (2 * input_step)
    if not 0 < gamma < 10:
        raise ModelError(f"latch pair noise factor of {gamma!r}")
    if not 0 < integration_gain < 1e3 or not 0 < input_gain < 1e4:
        raise ModelError(f"latch integration gain {integration_gain!r}, input gain {input_gain!r}")
    if not 0 < preamp < 10e-3:
        raise ModelError(f"preamplifier noise of {preamp!r} V")

    latch = math.sqrt(2 * BOLTZMANN * kelvin / capacitance * (1 + 2 * gamma * integration_gain)) / input_gain
    return {"noise": math.hypot(preamp, latch), "preamp_noise": preamp, "latch_noise": latch}


# Both decks

def characterise(folder, header, netlist):
    """Offset, noise, decision_time, regeneration and decision_floor of the comparator, in SI units."""
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise ModelError(f"{path} does not exist")

    parameters = {
        "search_window": SEARCH_WINDOW_V, "search_steps": SEARCH_STEPS, "overdrive": OVERDRIVE_V,
        "small_overdrive": SMALL_OVERDRIVE_V, "large_overdrive": LARGE_OVERDRIVE_V,
    }
    lines = run_deck(folder, "comparator_decisions", deck(DECISIONS_DECK, header, netlist, parameters))
    result = decision_figures(figures(lines, DECISION_NAMES, "comparator_decisions"))

    parameters = {"input_offset": result["offset"], "input_step": LATCH_STEP_V}
    lines = run_deck(folder, "comparator_noise", deck(NOISE_DECK, header, netlist, parameters))
    noise = noise_figures(figures(lines, NOISE_NAMES, "comparator_noise"))
    result["noise"] = noise["noise"]
    return result


def main(arguments):
    if arguments:
        print("usage: model_comparator.py (under signoff)", file=sys.stderr)
        return 1
    try:
        folder = environment("SIGNOFF_DIR", ModelError)
        header = environment("SIGNOFF_HEADER", ModelError)
        netlist = environment("SIGNOFF_NETLIST", ModelError)
        started = time.monotonic()
        result = characterise(folder, header, netlist)
        seconds = time.monotonic() - started
    except SpiceError as error:
        print(f"model_comparator: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {result['offset'] * 1e3:.5g}")
    print(f"noise_mv = {result['noise'] * 1e3:.4g}")
    print(f"decision_ns = {result['decision_time'] * 1e9:.4g}")
    print(f"regeneration_ps = {result['regeneration'] * 1e12:.4g}")
    print(f"decision_floor_ns = {result['decision_floor'] * 1e9:.4g}")
    print(f"run_time_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
