#!/usr/bin/env python3
"""DC error of the convert bench from the codes it wrote (convert_codes.txt)."""

import math
import os
import re
import sys
from fractions import Fraction

from records import read_records

CODES_FILE = "convert_codes.txt"
LOG_FILE = "run.log"
RUN_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)
FULL_CODES = 1024
IDEAL_SLOPE = 512.0  # codes per volt, 1024 codes over 2.0 V
DITHERS = (Fraction(-3, 8), Fraction(-1, 8), Fraction(1, 8), Fraction(3, 8))


class CodesError(Exception):
    pass


def parse_dither(text, where):
    value = float(text)
    for dither in DITHERS:
        if abs(value - float(dither)) < 1e-9:
            return dither
    raise CodesError(f"{where}: dither {text} LSB is none of -3/8, -1/8, +1/8, +3/8")


def read_codes(path):
    levels = {}
    for where, words in read_records(path, ("level_v", "dither_lsb", "code"), CodesError):
        text = " ".join(words)
        level_text, dither_text, code_text = words
        try:
            level = float(level_text)
            float(dither_text)
        except ValueError:
            raise CodesError(f"{where}: not a number in '{text}'") from None
        if not math.isfinite(level) or not math.isfinite(float(dither_text)):
            raise CodesError(f"{where}: not a finite number in '{text}'")
        if not code_text.lstrip("+-").isdigit():
            raise CodesError(f"{where}: code '{code_text}' is not an integer")
        code = int(code_text)
        if not 0 <= code < FULL_CODES:
            raise CodesError(f"{where}: code {code} is outside 0 to {FULL_CODES - 1}")
        dither = parse_dither(dither_text, where)
        seen = levels.setdefault(level, {})
        if dither in seen:
            raise CodesError(f"{where}: dither {dither_text} LSB given twice at {level_text} V")
        seen[dither] = code

    if not levels:
        raise CodesError(f"{path} holds no conversions")
    for level, codes in levels.items():
        if len(codes) != len(DITHERS):
            missing = ", ".join(str(d) for d in DITHERS if d not in codes)
            raise CodesError(f"level {level} V lacks dither {missing} LSB")
    return levels


def dc_error(levels):
    if len(levels) < 3:
        raise CodesError(f"{len(levels)} levels read, at least 3 are needed")
    voltages = sorted(levels)
    means = [sum(levels[v].values()) / len(DITHERS) for v in voltages]

    slope = (means[-1] - means[0]) / (voltages[-1] - voltages[0])
    if slope <= 0:
        raise CodesError(f"end-point slope {slope:.6g} codes/V is not positive")
    for k in range(1, len(means)):
        if means[k] <= means[k - 1]:
            raise CodesError(
                f"mean codes out of order: {means[k - 1]} at {voltages[k - 1]} V, "
                f"then {means[k]} at {voltages[k]} V"
            )

    errors = [abs(m - (means[0] + slope * (v - voltages[0]))) for v, m in zip(voltages, means)]
    return {
        "max_error_lsb": max(errors),
        "gain_error_pct": (slope / IDEAL_SLOPE - 1.0) * 100.0,
        "levels": len(levels),
    }


def run_time(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            found = RUN_TIME.findall(handle.read())
    except OSError as error:
        raise CodesError(f"cannot read {path}: {error}") from None
    if len(found) != 1:
        raise CodesError(f"{path} holds {len(found)} analysis times, not one")
    try:
        seconds = float(found[0])
    except ValueError:
        raise CodesError(f"{path}: analysis time '{found[0]}' is not a number") from None
    if not math.isfinite(seconds) or seconds <= 0:
        raise CodesError(f"{path}: analysis time {found[0]} s is not a positive number")
    return seconds


def paths(arguments):
    """The codes file and the deck's log. Under sign-off both lie in SIGNOFF_DIR; by hand the log is optional."""
    log = None
    if arguments[:1] == ["--log"]:
        if len(arguments) < 2:
            raise CodesError("usage: convert_post.py [--log run.log] [convert_codes.txt]")
        log, arguments = arguments[1], arguments[2:]
    if len(arguments) > 1:
        raise CodesError("usage: convert_post.py [--log run.log] [convert_codes.txt]")
    if arguments:
        return arguments[0], log
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise CodesError("no file given and SIGNOFF_DIR is not set")
    return os.path.join(folder, CODES_FILE), log or os.path.join(folder, LOG_FILE)


def main(arguments):
    try:
        codes, log = paths(arguments)
        figures = dc_error(read_codes(codes))
        seconds = run_time(log) if log else None
    except CodesError as error:
        print(f"convert_post: {error}", file=sys.stderr)
        return 1
    print(f"max_error_lsb = {figures['max_error_lsb']:.12g}")
    print(f"gain_error_pct = {figures['gain_error_pct']:.12g}")
    print(f"levels = {figures['levels']}")
    if seconds is not None:
        print(f"run_time_s = {seconds:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
