#!/usr/bin/env python3
"""Converter model at one corner and mismatch sample: block simulations, then a coherent sine."""

import os
import shlex
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_comparator  # noqa: E402
import model_frontend  # noqa: E402
import spectrum  # noqa: E402
from spice_run import SpiceError, environment  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, path) for path in
           ("rtl/clock_gate.sv", "rtl/sar_logic.sv", "model/jurvane_model.sv", "model/jurvane_model_tb.sv")]

# Coherent sine: an odd bin next to Nyquist, 499.756 kHz at 1 MS/s
POINTS = 4096
SIGNAL_BIN = 2047
DBFS = -0.5


class ModelError(Exception):
    pass


# The comparator's own errors are SpiceError
FAILURES = (SpiceError, model_frontend.FrontEndError, spectrum.SpectrumError, ModelError)


def corner():
    """Run folder, simulation files and corner values that signoff sets."""
    values = {"folder": environment("SIGNOFF_DIR"), "header": environment("SIGNOFF_HEADER"),
              "netlist": environment("SIGNOFF_NETLIST"), "corner": environment("SIGNOFF_CORNER")}
    for name in ("vdd", "temp", "vrefp", "vcm", "vrefn"):
        text = environment(f"SIGNOFF_{name.upper()}")
        try:
            values[name] = float(text)
        except ValueError:
            raise ModelError(f"SIGNOFF_{name.upper()} '{text}' is not a number") from None
    # A run with no mismatch sample has an empty seed, and its noise takes seed 0
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed and not seed.isdigit():
        raise ModelError(f"SIGNOFF_SEED '{seed}' is not a number")
    values["seed"] = int(seed or 0)
    for path in (values["header"], values["netlist"]):
        if not os.path.isfile(path):
            raise ModelError(f"{path} does not exist")
    return values


def parameter_lines(setting, comparator, front):
    lines = [f"# converter model at {setting['corner']}, seed {setting['seed']}"]
    lines += [f"{name} {setting[name]!r}" for name in ("vrefp", "vcm", "vrefn")]
    lines.append(f"temperature {setting['temp']!r}")
    lines += [f"cap_{side} {front[f'cap_{side}']!r}" for side in "pn"]
    for name in ("offset", "noise", "decision_time", "regeneration", "decision_floor"):
        lines.append(f"{name} {comparator[name]!r}")
    for side in "pn":
        for bit in range(model_frontend.BITS):
            lines.append(f"weight_{side} {bit} {front['weight'][side][bit]!r}")
            lines.append(f"settle_{side} {bit} {front['settle'][side][bit]!r}")
        lines += [f"tau_{side} {level!r} {tau!r}" for level, tau in front[f"tau_{side}"]]
    lines += [f"residue {level!r} {value!r}" for level, value in front["residue"]]
    return lines


def block_parameters(setting):
    """Every model parameter of this corner and sample, written to model.params."""
    comparator = model_comparator.characterise(setting["folder"], setting["header"], setting["netlist"])
    references = {name: setting[name] for name in ("vrefp", "vcm", "vrefn")}
    front = model_frontend.characterise(setting["folder"], setting["header"], setting["netlist"],
                                        references, setting["vdd"])
    path = os.path.join(setting["folder"], "model.params")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(parameter_lines(setting, comparator, front)) + "\n")
    return path, comparator, front


def run_model(folder, parameters, codes, arguments):
    """Compile the model and its testbench in folder and run it. A failed run raises."""
    iverilog = shlex.split(os.environ.get("IVERILOG", "iverilog"))
    vvp = shlex.split(os.environ.get("VVP", "vvp"))
    image = os.path.join(folder, "jurvane_model.vvp")
    log = os.path.join(folder, "model_run.log")
    with open(log, "w", encoding="utf-8") as output:
        for command in ([*iverilog, "-g2012", "-o", image, *SOURCES],
                        [*vvp, "-n", image, f"+parameters={parameters}", f"+codes={codes}", *arguments]):
            try:
                result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                        timeout=600, check=False)
            except (OSError, subprocess.TimeoutExpired) as error:
                raise ModelError(f"{command[0]}: {error}") from None
            if result.returncode != 0:
                raise ModelError(f"{command[0]} exited with {result.returncode} (see {log})")
    with open(log, encoding="utf-8") as handle:
        text = handle.read()
    if "codes written" not in text or "FATAL" in text or "ERROR" in text:
        raise ModelError(f"the model run did not finish cleanly (see {log})")


def main(arguments):
    if arguments:
        print("usage: model.py (under signoff)", file=sys.stderr)
        return 1
    started = time.monotonic()
    try:
        setting = corner()
        parameters, comparator, front = block_parameters(setting)
        blocks_s = time.monotonic() - started
        codes_path = os.path.join(setting["folder"], "sine_codes.txt")
        run_model(setting["folder"], parameters, codes_path,
                  [f"+seed={setting['seed']}", f"+points={POINTS}", f"+bin={SIGNAL_BIN}", f"+dbfs={DBFS}"])
        codes = spectrum.read_codes(codes_path, POINTS)
        values = spectrum.analyse(codes, SIGNAL_BIN)
        spectrum.write_spectrum(os.path.join(setting["folder"], "spectrum.txt"), codes)
    except FAILURES as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    frequency_khz = SIGNAL_BIN / POINTS * 1e3
    print(f"sine of {frequency_khz:.3f} kHz at {DBFS} dBFS, bin {SIGNAL_BIN} of {POINTS}")
    print(f"comparator: offset {comparator['offset'] * 1e3:.3f} mV, noise {comparator['noise'] * 1e3:.3f} mV")
    print("weights p: " + " ".join(f"{weight:.6f}" for weight in front["weight"]["p"]))
    print("weights n: " + " ".join(f"{weight:.6f}" for weight in front["weight"]["n"]))
    for name in ("sndr_db", "sfdr_db", "enob", "signal_dbfs"):
        print(f"{name} = {values[name]:.4f}")
    print(f"low_code_margin = {values['low_code_margin']}")
    print(f"high_code_margin = {values['high_code_margin']}")
    print(f"balance_error_lsb = {front['balance_error_lsb']:.4f}")
    print(f"blocks_run_time_s = {blocks_s:.1f}")
    print(f"run_time_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
