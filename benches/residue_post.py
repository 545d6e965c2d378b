#!/usr/bin/env python3
"""Front-end linearity from the residue bench's settled top plates (residue_levels.txt)."""

import math
import sys

from records import read_records, records_path

LEVELS_FILE = "residue_levels.txt"
FULL_CODES = 1024
LSB = 2.0 / FULL_CODES

# Balanced codes sit off the ideal ones by the gain error (26 codes at full
# scale for 5 %). A code further off than this was set wrongly by the bench.
CODE_SPAN = 64


class ResidueError(Exception):
    pass


def ideal_code(level):
    return min(FULL_CODES - 1, max(0, math.floor(level / LSB + FULL_CODES / 2)))


def dac_voltage(code):
    # Bits 9 to 1 each move one capacitor by +-1/2 of its share of 2 V. Bit 0
    # moves nothing, so codes 2n and 2n + 1 share one DAC level.
    return (2 * (code >> 1) - (FULL_CODES // 2 - 1)) * LSB


def read_levels(path):
    rows = []
    for where, words in read_records(path, ("level_v", "code", "residue_v"), ResidueError):
        text = " ".join(words)
        try:
            level, code_value, residue = (float(word) for word in words)
        except ValueError:
            raise ResidueError(f"{where}: not a number in '{text}'") from None
        if not all(math.isfinite(value) for value in (level, code_value, residue)):
            raise ResidueError(f"{where}: not a finite number in '{text}'")
        if code_value != int(code_value):
            raise ResidueError(f"{where}: code {words[1]} is not an integer")
        code = int(code_value)
        if not 0 <= code < FULL_CODES or abs(code - ideal_code(level)) > CODE_SPAN:
            raise ResidueError(f"{where}: code {code} is more than {CODE_SPAN} codes from the ideal code "
                               f"{ideal_code(level)} of {level} V")
        rows.append((level, code, residue))

    if len(rows) < 3:
        raise ResidueError(f"{path} holds {len(rows)} levels, at least 3 are needed")
    levels = [row[0] for row in rows]
    if len(set(levels)) != len(levels):
        raise ResidueError(f"{path} gives a level twice")
    return rows


def linearity(rows):
    """Error against the ideal residue of each level's code, less the end-point line through the
    lowest and highest level, and the plates' largest distance from balance."""
    errors = sorted((level, residue - (level - dac_voltage(code))) for level, code, residue in rows)
    (first_level, first_error), (last_level, last_error) = errors[0], errors[-1]
    slope = (last_error - first_error) / (last_level - first_level)
    deviations = [error - first_error - slope * (level - first_level) for level, error in errors]
    return {
        "residue_error_lsb": max(abs(deviation) for deviation in deviations) / LSB,
        "residue_gain_pct": slope * 100.0,
        "residue_levels": len(errors),
        "balance_error_lsb": max(abs(residue) for _, _, residue in rows) / LSB,
        "deviations_lsb": [(level, deviation / LSB) for (level, _), deviation in zip(errors, deviations)],
    }


def main(arguments):
    path = records_path(arguments, "residue_post", LEVELS_FILE)
    if path is None:
        return 1
    try:
        figures = linearity(read_levels(path))
    except ResidueError as error:
        print(f"residue_post: {error}", file=sys.stderr)
        return 1
    print(f"residue_error_lsb = {figures['residue_error_lsb']:.12g}")
    print(f"residue_gain_pct = {figures['residue_gain_pct']:.12g}")
    print(f"residue_levels = {figures['residue_levels']}")
    print(f"balance_error_lsb = {figures['balance_error_lsb']:.12g}")
    print("deviation at each level: " + ", ".join(f"{level:+.3f} V {value:+.3f} LSB" for level, value in figures["deviations_lsb"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
