#!/usr/bin/env python3
"""Datasheet curves and results table from one signoff run of signoff/jurvane.toml.

    python3 doc/datasheet.py [RUN_FOLDER] [--plots-only]

RUN_FOLDER defaults to build/signoff/jurvane. The curves go to doc/*.png, and the
results table replaces the part of doc/datasheet.md between its two markers.
"""

import csv
import glob
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import convert_post  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
DATASHEET = os.path.join(ROOT, "doc", "datasheet.md")
BEGIN = "<!-- results: written by doc/datasheet.py, do not edit by hand -->"
END = "<!-- end of results -->"
FULL_SCALE_V = 1.0
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")

# Where each bench's figures come from
SOURCES = {
    "comparator_offset": "extracted comparator",
    "comparator_delay": "extracted comparator",
    "comparator_noise": "extracted comparator, estimate",
    "comparator": "drawn layout, bounding box",
    "convert": "transistors, every analog block extracted",
    "residue": "transistors, every analog block extracted",
    "carries": "transistors, every analog block extracted",
    "sampler": "extracted sampler, drivers and array",
    "dac_settling": "extracted samplers, drivers and arrays",
    "model": "model, from block runs with every analog block extracted",
    "agreement": "model against transistors",
    "logic_bench": "RTL and model in Icarus, no process corner",
    "logic_reset": "RTL in Icarus, no process corner",
    "logic_flow": "OpenROAD flow, routed, its own slow and fast Liberty corners",
}

# Rows whose source says more than their bench's
ROW_SOURCES = {
    "sampler_hd3": "time constant alone, from the " + SOURCES["sampler"],
}


class DatasheetError(Exception):
    pass


def read_figures(path):
    """The 'name = number' lines of a run's log."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    values = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            values[match[1]] = float(match[2])
    return values


def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError(f"{path} is not a values table")
    return rows


def read_rows(config):
    """Row name to (figure, limit text) from the configuration and its locked include."""
    import tomllib

    rows = {}
    for path in (config, os.path.join(ROOT, "signoff", "jurvane.limits.toml")):
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                limit = []
                if "min" in spec:
                    limit.append(f"at least {spec['min']:g}")
                if "max" in spec:
                    limit.append(f"at most {spec['max']:g}")
                text = " and ".join(limit) or "reported"
                if spec.get("stretch") and limit:
                    text = "stretch, " + text
                rows[spec["name"]] = (spec["figure"], text, spec.get("unit", ""))
    return rows


# Curves

def inl_plot(folder, path):
    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        levels = convert_post.read_codes(os.path.join(folder, "spec", "convert", corner, "convert_codes.txt"))
        voltages = sorted(levels)
        means = [sum(levels[v].values()) / len(levels[v]) for v in voltages]
        slope = (means[-1] - means[0]) / (voltages[-1] - voltages[0])
        errors = [m - (means[0] + slope * (v - voltages[0])) for v, m in zip(voltages, means)]
        axes.plot(voltages, errors, marker="o", label=corner)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("error from end-point line (LSB)")
    axes.set_title("DC error of the eight levels, transistors")
    axes.legend(fontsize=8, ncol=4)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def model_runs(folder):
    """(sndr, run folder) of every model run, worst first."""
    runs = []
    for run in sorted(glob.glob(os.path.join(folder, "spec", "model", "*"))):
        log = os.path.join(run, "command.log")
        if os.path.isfile(log):
            values = read_figures(log)
            if "sndr_db" in values:
                runs.append((values["sndr_db"], run))
    if not runs:
        raise DatasheetError(f"no model run with an sndr_db under {folder}")
    return sorted(runs)


def spectrum_plot(folder, path):
    sndr, run = model_runs(folder)[0]
    bins, levels = [], []
    with open(os.path.join(run, "spectrum.txt"), encoding="ascii") as handle:
        for line in handle:
            if line.startswith("#"):
                continue
            index, value = line.split()
            bins.append(int(index) / 4096 * 1e3)
            levels.append(float(value))
    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(bins[1:], levels[1:], linewidth=0.6)
    axes.set_xlabel("frequency (kHz) at 1 MS/s")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-140, 5)
    axes.set_title(f"Model spectrum, {os.path.basename(run)}: SNDR {sndr:.1f} dB")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return os.path.basename(run), sndr


def offset_plot(folder, path):
    offsets = []
    for run in sorted(glob.glob(os.path.join(folder, "spec", "comparator_offset", "tt_sample_*"))):
        values = read_figures(os.path.join(run, "run.log"))
        if "offset_mv" not in values:
            raise DatasheetError(f"no offset_mv in {run}/run.log")
        offsets.append(values["offset_mv"])
    if len(offsets) < 2:
        raise DatasheetError("fewer than two offset samples")
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in offsets) / (len(offsets) - 1))
    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axes.hist(offsets, bins=12, edgecolor="black")
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Comparator offset, extracted, {len(offsets)} samples at tt: sigma {sigma:.2f} mV")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return len(offsets), sigma


# Results table

def corner_of(where):
    for corner in CORNERS:
        if where == corner or where.startswith(corner + " ") or where.startswith(corner + ","):
            return corner
    return None


def number(value):
    return f"{value:.4g}"


def results_table(folder, config):
    """One line a row, with its result at each corner (the range over the samples where there are some)."""
    rows = read_rows(config)
    results = {}
    for entry in read_values(folder):
        corner = corner_of(entry["where"]) or CORNERS[0]
        results.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
        results[entry["row"]].setdefault("unit", entry["unit"])
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, by_corner in results.items():
        if name not in rows:
            raise DatasheetError(f"row {name} is in the run but not in the configuration")
        figure, limit, unit = rows[name]
        cells = []
        for corner in CORNERS:
            values = by_corner.get(corner)
            if not values:
                cells.append("")
            elif len(values) == 1 or name.startswith("offset_sigma"):
                cells.append(number(values[0]))
            else:
                cells.append(f"{number(min(values))} to {number(max(values))}")
        lines.append(f"| {name} | {limit} | {unit} | " + " | ".join(cells)
                     + f" | {ROW_SOURCES.get(name, SOURCES.get(figure.split('.')[0], ''))} |")
    return lines


def input_range(folder):
    lines = ["| Corner | Gain error | Full scale, differential |", "|---|---|---|"]
    for entry in read_values(folder):
        if entry["row"] == "gain_error":
            gain = float(entry["value"])
            lines.append(f"| {entry['where']} | {gain:+.2f} % | ±{FULL_SCALE_V / (1 + gain / 100):.3f} V |")
    return lines


def main(arguments):
    plots_only = "--plots-only" in arguments
    arguments = [argument for argument in arguments if argument != "--plots-only"]
    folder = arguments[0] if arguments else os.path.join(ROOT, "build", "signoff", "jurvane")
    output = arguments[1] if len(arguments) > 1 else os.path.join(ROOT, "doc")
    try:
        inl_plot(folder, os.path.join(output, "inl.png"))
        worst, sndr = spectrum_plot(folder, os.path.join(output, "spectrum.png"))
        samples, sigma = offset_plot(folder, os.path.join(output, "offset.png"))
        print(f"worst model run {worst}: {sndr:.2f} dB; offset sigma {sigma:.3f} mV over {samples} samples")
        if plots_only:
            return 0
        table = results_table(folder, os.path.join(ROOT, "signoff", "jurvane.toml"))
        table += ["", *input_range(folder)]
        with open(DATASHEET, encoding="utf-8") as handle:
            text = handle.read()
        if text.count(BEGIN) != 1 or text.count(END) != 1:
            raise DatasheetError(f"{DATASHEET} lacks its result markers")
        head, rest = text.split(BEGIN)
        _, tail = rest.split(END)
        with open(DATASHEET, "w", encoding="utf-8") as handle:
            handle.write(head + BEGIN + "\n\n" + "\n".join(table) + "\n\n" + END + tail)
    except (DatasheetError, convert_post.CodesError, OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
