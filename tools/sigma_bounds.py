#!/usr/bin/env python3
"""Sigma of a mismatch run with its two-sided chi-square confidence bounds.

Reads one figure from the run.log of every sample folder that signoff sim
leaves under a bench's folder, and stops with an error unless every expected
sample printed exactly one finite value.
"""

import argparse
import math
import pathlib
import re
import sys


class BoundsError(Exception):
    pass


# Regularized lower incomplete gamma P(a, x), series below a + 1 and
# Lentz's continued fraction above
def gamma_p(a, x):
    if x <= 0:
        return 0.0
    log_prefix = a * math.log(x) - x - math.lgamma(a)
    if x < a + 1:
        term = total = 1.0 / a
        denominator = a
        for _ in range(10000):
            denominator += 1
            term *= x / denominator
            total += term
            if abs(term) < abs(total) * 1e-15:
                return total * math.exp(log_prefix)
        raise BoundsError(f"gamma series did not converge at a={a}, x={x}")
    tiny = 1e-300
    b = x + 1 - a
    c = 1 / tiny
    d = 1 / b
    h = d
    for i in range(1, 10000):
        an = -i * (i - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        delta = d * c
        h *= delta
        if abs(delta - 1) < 1e-15:
            return 1 - math.exp(log_prefix) * h
    raise BoundsError(f"gamma fraction did not converge at a={a}, x={x}")


def chi2_quantile(probability, freedom):
    if not 0 < probability < 1 or freedom < 1:
        raise BoundsError(f"no quantile {probability} of chi-square with {freedom} degrees of freedom")
    low, high = 0.0, freedom + 100 * math.sqrt(freedom) + 100
    for _ in range(200):
        middle = (low + high) / 2
        if gamma_p(freedom / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_bounds(values, confidence=0.95):
    count = len(values)
    if count < 2:
        raise BoundsError(f"{count} values give no sigma")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    freedom = count - 1
    tail = (1 - confidence) / 2
    low = sigma * math.sqrt(freedom / chi2_quantile(1 - tail, freedom))
    high = sigma * math.sqrt(freedom / chi2_quantile(tail, freedom))
    return mean, sigma, low, high


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_samples(folder, figure, expected):
    folder = pathlib.Path(folder)
    logs = sorted(folder.glob("*/run.log"))
    if len(logs) != expected:
        raise BoundsError(f"{folder}: {len(logs)} sample logs, expected {expected}")
    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$")
    values = []
    for log in logs:
        found = [match.group(1) for match in map(pattern.match, log.read_text(errors="replace").splitlines()) if match]
        if len(found) != 1:
            raise BoundsError(f"{log}: {len(found)} lines of {figure}, expected one")
        if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise BoundsError(f"{log}: {figure} = {found[0]} is not a finite number")
        values.append(float(found[0]))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the bench's folder, holding one folder a sample")
    parser.add_argument("--figure", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--confidence", type=float, default=0.95)
    args = parser.parse_args(argv)
    try:
        values = read_samples(args.folder, args.figure, args.samples)
        mean, sigma, low, high = sigma_bounds(values, args.confidence)
    except BoundsError as error:
        print(f"sigma_bounds: {error}", file=sys.stderr)
        return 1
    percent = round(args.confidence * 100)
    print(f"{args.figure}: {len(values)} samples, mean {mean:.4f}, sigma {sigma:.4f}, "
          f"{percent} % bounds {low:.4f} to {high:.4f} ({len(values) - 1} degrees of freedom)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
