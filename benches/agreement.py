#!/usr/bin/env python3
"""Codes of the eight DC levels on the transistors and on the noiseless model at one corner."""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
from spice_run import BENCH_SUPPLIES, deck_header, flatten, output_code, run_deck  # noqa: E402

# Centres of codes 35, 168, 301, 447, 580, 712, 859 and 990
LEVELS = (-0.930664, -0.670898, -0.411133, -0.125977, 0.133789, 0.391602, 0.678711, 0.934570)
BITS = tuple(range(9, -1, -1))


class AgreementError(Exception):
    pass


def transistor_deck(header, netlist):
    """The whole converter converting each level once. Conversion k samples at
    625 ns + k us and shows its code from 1312.5 ns + k us; its input is set
    100 ns after the previous conversion sampled, through a 10 ns ramp."""
    points = [f"0 {LEVELS[0]}"]
    for index in range(1, len(LEVELS)):
        change = 725 + (index - 1) * 1000
        points.append(f"{change}n {LEVELS[index - 1]} {change + 10}n {LEVELS[index]}")
    end = 1312.5 + len(LEVELS) * 1000
    reads = []
    for index in range(len(LEVELS)):
        read = 1332.5 + index * 1000
        reads += [f"meas tran valid{index} find v(valid) at={read}n"]
        reads += [f"meas tran data{index}_{bit} find v(data{bit}) at={read}n" for bit in BITS]
        reads.append(f'echo "conversion{index} $&valid{index} '
                     + " ".join(f"$&data{index}_{bit}" for bit in BITS) + '"')
    lines = deck_header(header, netlist, "converter on transistors: the eight levels once")
    lines += [
        "", flatten(os.path.join(model.ROOT, "spice", "jurvane.spice"), model.ROOT), "",
        ".param period=62.5n",
        *BENCH_SUPPLIES,
        "vclock clock_source 0 pulse(0 {vdd} {period-50p} 100p 100p {period/2-100p} {period})",
        "rclock clock_source clk 50",
        "vreset reset_source 0 pwl(0 0 228.7n 0 228.8n {vdd})",
        "rreset reset_source rst_n 50",
        "vdiff diff 0 pwl(" + " ".join(points) + ")",
        "einp inp_source 0 vol='vcm + v(diff)/2'",
        "einn inn_source 0 vol='vcm - v(diff)/2'",
        "rinp inp_source vinp 200",
        "rinn inn_source vinn 200",
        "xdut vdd vss vinp vinn vrefp vcm vrefn ibias clk rst_n",
        "+ " + " ".join(f"data{bit}" for bit in BITS) + " valid jurvane",
        *(f"cdata{bit} data{bit} vss 2f" for bit in BITS),
        "cvalid valid vss 2f",
        "",
        ".option method=gear klu",
        "",
        ".control",
        "save " + " ".join(f"data{bit}" for bit in BITS) + " valid",
        f"tran 0.5n {end}n 0 5n",
        *reads,
        "rusage time",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


def transistor_codes(lines, vdd):
    """Codes of the conversion lines. A missing line or a level between the rails raises."""
    codes = {}
    for line in lines:
        words = line.split()
        if not words or not words[0].startswith("conversion"):
            continue
        index = int(words[0][len("conversion"):])
        try:
            valid, *levels = map(float, words[1:])
        except ValueError:
            raise AgreementError(f"garbled line: {line.strip()}") from None
        if len(levels) != len(BITS) or index in codes or not 0 <= index < len(LEVELS):
            raise AgreementError(f"garbled line: {line.strip()}")
        try:
            codes[index] = output_code(valid, levels, BITS, vdd, AgreementError)
        except AgreementError as error:
            raise AgreementError(f"conversion {index}: {error}") from None
    if len(codes) != len(LEVELS):
        raise AgreementError(f"{len(codes)} of {len(LEVELS)} conversions read")
    return [codes[index] for index in range(len(LEVELS))]


def main(arguments):
    if arguments:
        print("usage: agreement.py (under signoff)", file=sys.stderr)
        return 1
    started = time.monotonic()
    try:
        setting = model.corner()
        parameters, _, _ = model.block_parameters(setting)
        folder = setting["folder"]

        levels_path = os.path.join(folder, "levels.txt")
        with open(levels_path, "w", encoding="ascii") as handle:
            handle.write("\n".join(repr(level) for level in LEVELS) + "\n")
        model_path = os.path.join(folder, "model_codes.txt")
        model.run_model(folder, parameters, model_path, [f"+levels={levels_path}", "+no_noise"])
        model_codes = [int(code) for code in model.spectrum.read_codes(model_path, len(LEVELS))]

        lines = run_deck(folder, "transistors", transistor_deck(setting["header"], setting["netlist"]),
                         timeout_s=3600)
        codes = transistor_codes(lines, setting["vdd"])
    except (*model.FAILURES, AgreementError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    print("level_v transistor_code model_code")
    for level, code, model_code in zip(LEVELS, codes, model_codes):
        print(f"{level:+.6f} {code} {model_code}")
    print(f"max_code_diff_lsb = {max(abs(a - b) for a, b in zip(codes, model_codes))}")
    print(f"run_time_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
