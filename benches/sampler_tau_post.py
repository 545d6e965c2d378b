#!/usr/bin/env python3
"""Even part of the sampler's track time constant about 0.9 V, and the third harmonic it predicts (sampler_tau.txt)."""

import math
import sys

from records import read_records, records_path

LEVELS_FILE = "sampler_tau.txt"
CENTRE = 0.9
STEP = 0.1
LEVELS = [round(0.4 + STEP * index, 10) for index in range(11)]
OFFSETS = [STEP * index for index in range(6)]

# -0.5 dBFS sine: 0.472 V peak a side about the centre
AMPLITUDE = 0.472
FREQUENCY = 484e3
POINTS = 4096

# A time constant that does not move at all predicts no harmonic. Reported as
# this floor, because a figure must be a number.
FLOOR_DBC = -300.0


class TauError(Exception):
    pass


def read_taus(path):
    taus = {}
    for where, words in read_records(path, ("level_v", "tau_ns"), TauError):
        text = " ".join(words)
        try:
            level, tau = (float(word) for word in words)
        except ValueError:
            raise TauError(f"{where}: not a number in '{text}'") from None
        if not (math.isfinite(level) and math.isfinite(tau)):
            raise TauError(f"{where}: not a finite number in '{text}'")
        if tau <= 0:
            raise TauError(f"{where}: time constant {tau} ns is not positive")
        matches = [known for known in LEVELS if abs(level - known) < 1e-6]
        if not matches:
            raise TauError(f"{where}: level {level} V is not one of 0.4 to 1.4 V in steps of 0.1 V")
        if matches[0] in taus:
            raise TauError(f"{where}: level {level} V is given twice")
        taus[matches[0]] = tau

    missing = [level for level in LEVELS if level not in taus]
    if missing:
        raise TauError(f"{path} has no time constant at {', '.join(f'{level:g}' for level in missing)} V")
    return [taus[level] for level in LEVELS]


def tau_at(taus, level):
    """Linear interpolation between the eleven levels, in ns."""
    position = (level - LEVELS[0]) / STEP
    if position < -1e-9 or position > len(LEVELS) - 1 + 1e-9:
        raise TauError(f"{level} V lies outside 0.4 to 1.4 V")
    index = min(max(int(math.floor(position)), 0), len(LEVELS) - 2)
    fraction = position - index
    return taus[index] + fraction * (taus[index + 1] - taus[index])


def tau_even(taus, offset):
    return (tau_at(taus, CENTRE + offset) + tau_at(taus, CENTRE - offset)) / 2


def even_spread(taus):
    values = [tau_even(taus, offset) for offset in OFFSETS]
    return max(values) - min(values)


def third_harmonic(taus, amplitude=AMPLITUDE, frequency=FREQUENCY):
    """Third harmonic of a differential sine against its fundamental, in dBc.

    The sides track 0.9 +- A sin(t) with errors -tau(v) dv/dt, so the
    differential error over the differential signal is
    -omega tau_even(A sin t) cos t, whose third harmonic we project out.
    """
    omega = 2 * math.pi * frequency
    cosine = sine = 0.0
    for point in range(POINTS):
        phase = 2 * math.pi * point / POINTS
        error = -omega * tau_even(taus, amplitude * math.sin(phase)) * 1e-9 * math.cos(phase)
        cosine += error * math.cos(3 * phase)
        sine += error * math.sin(3 * phase)
    magnitude = 2 * math.hypot(cosine, sine) / POINTS
    if magnitude <= 10 ** (FLOOR_DBC / 20):
        return FLOOR_DBC
    return 20 * math.log10(magnitude)


def main(arguments):
    path = records_path(arguments, "sampler_tau_post", LEVELS_FILE)
    if path is None:
        return 1
    try:
        taus = read_taus(path)
        spread = even_spread(taus)
        harmonic = third_harmonic(taus)
    except TauError as error:
        print(f"sampler_tau_post: {error}", file=sys.stderr)
        return 1
    print(f"tau_even_spread_ns = {spread:.6g}")
    print(f"tau_hd3_dbc = {harmonic:.4f}")
    print("even part in ns at 0 to 0.5 V from 0.9 V: "
          + " ".join(f"{tau_even(taus, offset):.4f}" for offset in OFFSETS))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
