"""Spectrum of a coherent sine's codes: SNDR, SFDR, ENOB and the code margins."""

import math

import numpy

FULL_CODES = 1024

# Every bin next to the tone must stay this far under it, or the tone is not on
# its bin. A coherent 10-bit record leaves about -95 dBc of noise in a bin.
LEAKAGE_DBC = -50.0


class SpectrumError(Exception):
    pass


def read_codes(path, points):
    """Exactly points codes of 0 to 1023, one a line. Anything else raises."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().split()
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError(f"cannot read {path}: {error}") from None
    if len(lines) != points:
        raise SpectrumError(f"{path} holds {len(lines)} codes, not {points}")
    codes = []
    for number, word in enumerate(lines, start=1):
        if not word.isdigit() or not 0 <= int(word) < FULL_CODES:
            raise SpectrumError(f"{path}: code {number} is '{word}', not a code of 0 to {FULL_CODES - 1}")
        codes.append(int(word))
    return numpy.array(codes, dtype=float)


def power_spectrum(codes):
    """One-sided power of each bin from DC to Nyquist, for a record with no window."""
    points = len(codes)
    spectrum = numpy.fft.rfft(codes - numpy.mean(codes)) / points
    power = numpy.abs(spectrum) ** 2
    power[1:] *= 2.0
    if points % 2 == 0:
        power[-1] /= 2.0
    return power


def analyse(codes, signal_bin):
    """Figures of a coherent record whose tone lies on signal_bin."""
    points = len(codes)
    if points < 16 or points % 2:
        raise SpectrumError(f"a record of {points} codes is too short or odd")
    if signal_bin % 2 == 0 or math.gcd(signal_bin, points) != 1 or not 0 < signal_bin < points // 2:
        raise SpectrumError(f"bin {signal_bin} is not coherent with {points} points")

    power = power_spectrum(codes)
    signal = power[signal_bin]
    if signal <= 0.0 or int(numpy.argmax(power[1:])) + 1 != signal_bin:
        raise SpectrumError(f"the largest tone is not on bin {signal_bin}")
    for neighbour in (signal_bin - 1, signal_bin + 1):
        if neighbour < len(power) and 10 * math.log10(power[neighbour] / signal + 1e-30) > LEAKAGE_DBC:
            raise SpectrumError(
                f"bin {neighbour} lies {10 * math.log10(power[neighbour] / signal):.1f} dBc under the tone; "
                "the tone is not coherent"
            )

    rest = numpy.delete(power[1:], signal_bin - 1)
    noise_and_distortion = float(numpy.sum(rest))
    largest_spur = float(numpy.max(rest))
    if noise_and_distortion <= 0.0:
        raise SpectrumError("the record has no noise or distortion at all")
    sndr = 10 * math.log10(signal / noise_and_distortion)
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / largest_spur),
        "enob": (sndr - 1.76) / 6.02,
        "signal_dbfs": 10 * math.log10(signal / (FULL_CODES / 2) ** 2 * 2),
        "low_code_margin": int(numpy.min(codes)),
        "high_code_margin": FULL_CODES - 1 - int(numpy.max(codes)),
    }


def write_spectrum(path, codes):
    """Power of each bin in dB relative to a full-scale sine, for plots."""
    power = power_spectrum(codes)
    full_scale = (FULL_CODES / 2) ** 2 / 2
    with open(path, "w", encoding="ascii") as handle:
        handle.write("# bin dbfs\n")
        for index, value in enumerate(power):
            handle.write(f"{index} {10 * math.log10(value / full_scale + 1e-30):.3f}\n")
