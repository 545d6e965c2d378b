"""Batch ngspice runs for the command benches, and the figures their decks print."""

import os
import re
import shlex
import subprocess

# ngspice only reports these, and goes on with whatever it has
FAILURE = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such (command|vector|variable)|is not a valid .* line|"
    r"^\s*undefined parameter|unable to open|cannot open|message: .*(failed to|cannot open|mismatched)|"
    r"^too (few|many) parameters|^warning(?: from checkvalid|: (upper|lower) limit| : ic on non-existent)",
    re.I,
)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


class SpiceError(Exception):
    pass


def flatten(path, root, seen=()):
    """The deck's text with $ROOT filled in and the project's own .include files read in."""
    if path in seen:
        raise SpiceError(f"{path} includes itself")
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from None
    lines = []
    for line in re.sub(r"\$ROOT\b|\$\{ROOT\}", root, text).split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and os.path.abspath(match[1]).startswith(root + os.sep):
            lines.append(flatten(os.path.abspath(match[1]), root, (*seen, path)))
        else:
            lines.append(line)
    return "\n".join(lines)


def ngspice_command():
    return shlex.split(os.environ.get("NGSPICE", "ngspice"))


def run_deck(folder, name, text, timeout_s=600):
    """Write name.sp in folder, run it in batch on one thread and return its log's lines.

    A non-zero exit, a time-out or any line that ngspice uses for a failure raises.
    """
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write(text)
    # Under signoff, SPICE_USERINIT_DIR names its start-up file (one thread, HSPICE
    # compatibility for the kit's models). A .spiceinit in the run folder would
    # take its place, so one is written only where there is none.
    if not os.environ.get("SPICE_USERINIT_DIR"):
        with open(os.path.join(folder, ".spiceinit"), "w", encoding="ascii") as handle:
            handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    try:
        with open(log, "w", encoding="utf-8") as output:
            result = subprocess.run(
                [*ngspice_command(), "-b", f"{name}.sp"], cwd=folder, stdout=output,
                stderr=subprocess.STDOUT, timeout=timeout_s, check=False,
            )
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice ran longer than {timeout_s} s") from None
    except OSError as error:
        raise SpiceError(f"{name}: cannot start ngspice: {error}") from None
    with open(log, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()
    for line in lines:
        if FAILURE.search(line):
            raise SpiceError(f"{name}: ngspice printed: {line.strip()[:200]}")
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    return lines


def figures(lines, names, source="deck"):
    """The value printed as 'name = number' for each of names. A name missing or printed twice raises."""
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise SpiceError(f"{source}: {match[1]} printed twice")
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{source}: no {', '.join(missing)} in the output")
    return found


# Supply, references through 50 ohm and bias, at the corner's .param values
BENCH_SUPPLIES = [
    "vsupply vdd 0 {vdd}",
    "vground vss 0 0",
    "vrefp_source vrefp_bench 0 {vrefp}",
    "vcm_source vcm_bench 0 {vcm}",
    "vrefn_source vrefn_bench 0 {vrefn}",
    "rrefp vrefp_bench vrefp 50",
    "rcm vcm_bench vcm 50",
    "rrefn vrefn_bench vrefn 50",
    "ibias vdd ibias {ibias}",
]


def output_code(valid, levels, bits, vdd, error):
    """The code of data levels read with valid. A low valid or a level between the rails raises error."""
    if valid < 0.9 * vdd:
        raise error(f"valid is at {valid:.3f} V when the code is read")
    code = 0
    for bit, level in zip(bits, levels):
        if 0.1 * vdd < level < 0.9 * vdd:
            raise error(f"data{bit} is at {level:.3f} V, neither low nor high")
        code += (level > vdd / 2) << bit
    return code


def deck_header(header, netlist, title):
    """First lines of a deck that simulates the cells under signoff."""
    return [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']


def environment(name, error=SpiceError):
    value = os.environ.get(name)
    if not value:
        raise error(f"{name} is not set; the bench runs under signoff")
    return value
