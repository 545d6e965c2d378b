"""Front end of the converter model: bit weights, settling, top-plate capacitance,
track time constants and the residue term, from one transient of both samplers,
array sides and the comparator's input."""

import math
import os

from spice_run import BENCH_SUPPLIES, SpiceError, deck_header, figures, flatten, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP_LEVEL = os.path.join(ROOT, "spice", "jurvane.spice")

BITS = 9
LSB = 2.0 / 1024
PERIOD = 62.5e-9
EDGE = 100e-12
LOGIC_DELAY = 0.3e-9

# Weights frame: every capacitor released in turn as in a conversion of code
# 512, which keeps both top plates within 0.25 V of vcm. The preamplifier stays
# off, because its pair takes charge from the top plates by an amount that
# depends on how far they are apart, and the decisions are taken near balance,
# where the residue term below carries what the pair takes.
WEIGHTS_CODE = 512
FRAME = 16 * PERIOD
RELEASE = [(6.5 + (BITS - 1 - bit)) * PERIOD + LOGIC_DELAY for bit in range(BITS)]

# Top-plate capacitance: charge pushed into each held top plate before the
# preamplifier starts
CHARGE_START = 5 * PERIOD + 3e-9
CHARGE_CURRENT = 10e-6
CHARGE_TIME = 10e-9

# Level frames: track, a small step for the time constant, hold, then every
# capacitor set to the level's ideal code. The levels are unequally spaced and
# reach past the peak of a -0.5 dBFS sine.
LEVELS = (-0.952, -0.633, -0.318, 0.027, 0.341, 0.662, 0.949)
STEP = 10e-3
LEVEL_FRAME = 310e-9
STEP_AT = 100e-9
HOLD_AT = 180e-9
SET_AT = HOLD_AT + PERIOD + LOGIC_DELAY
READ_AT = 300e-9


class FrontEndError(Exception):
    pass


def ideal_code(volts):
    return min(1023, max(0, math.floor(volts / LSB + 512)))


def capacitor_ups(code):
    """up_n of each capacitor: bit k + 1 of the code takes the n side up."""
    return [(code >> (bit + 1)) & 1 for bit in range(BITS)]


def level_start(index):
    return FRAME + index * LEVEL_FRAME


def end_time():
    return level_start(len(LEVELS))


# Sources

def pwl(points):
    text = " ".join(f"{time:.6e} {value:.7g}" for time, value in points)
    return f"pwl({text})"


def step_points(changes, initial):
    """Piecewise-linear points of a signal that steps to each (time, value) with a 100 ps edge."""
    points = [(0.0, initial)]
    value = initial
    for time, new in changes:
        if new != value:
            points += [(time, value), (time + EDGE, new)]
            value = new
    return points


def schedule(vdd):
    """Every control waveform of the deck, as (time, value) changes."""
    sample = [(5 * PERIOD, 0.0)]
    preamp = [(0.0, 0.0)]
    hold = {bit: [(RELEASE[bit], 0.0)] for bit in range(BITS)}
    ups = {bit: [(0.0, value)] for bit, value in enumerate(capacitor_ups(WEIGHTS_CODE))}
    difference = [(0.0, 0.0)]

    for index, level in enumerate(LEVELS):
        start = level_start(index)
        code = ideal_code(level + STEP / 2)
        sample += [(start, vdd), (start + HOLD_AT, 0.0)]
        preamp += [(start, 0.0), (start + HOLD_AT + PERIOD / 2, vdd)]
        for bit, value in enumerate(capacitor_ups(code)):
            hold[bit] += [(start, vdd), (start + SET_AT, 0.0)]
            ups[bit].append((start + 1e-9, value))
        difference += [(start, difference[-1][1]), (start + 5e-9, level - STEP / 2),
                       (start + STEP_AT, level - STEP / 2), (start + STEP_AT + 10e-12, level + STEP / 2)]
    return sample, preamp, hold, ups, difference


def sources(vdd):
    sample, preamp, hold, ups, difference = schedule(vdd)
    lines = [
        "* supply, references and bias",
        *BENCH_SUPPLIES,
        "",
        "* input through 200 ohm a side",
        f"vdiff diff 0 {pwl(difference)}",
        "einp inp_source 0 vol='vcm + v(diff)/2'",
        "einn inn_source 0 vol='vcm - v(diff)/2'",
        "rinp inp_source vinp 200",
        "rinn inn_source vinn 200",
        "",
        "* controls through 50 ohm, the latch kept in reset",
        f"vsample sample_source 0 {pwl(step_points(sample, vdd))}",
        "rsample sample_source sample 50",
        f"venable enable_source 0 {pwl(step_points(preamp, 0.0))}",
        "renable enable_source preamp_en 50",
        "vlatch latch_source 0 0",
        "rlatch latch_source latch_clk 50",
    ]
    for bit in range(BITS - 1, -1, -1):
        up_n = [(time, vdd * value) for time, value in ups[bit]]
        up_p = [(time, vdd * (1 - value)) for time, value in ups[bit]]
        lines += [
            f"vhold{bit} hold{bit}_source 0 {pwl(step_points(hold[bit], vdd))}",
            f"rhold{bit} hold{bit}_source hold_cm{bit} 50",
            f"vup_p{bit} up_p{bit}_source 0 {pwl(step_points(up_p[1:], up_p[0][1]))}",
            f"rup_p{bit} up_p{bit}_source up_p{bit} 50",
            f"vup_n{bit} up_n{bit}_source 0 {pwl(step_points(up_n[1:], up_n[0][1]))}",
            f"rup_n{bit} up_n{bit}_source up_n{bit} 50",
        ]
    charge = [(0.0, 0.0), (CHARGE_START, 0.0), (CHARGE_START + EDGE, CHARGE_CURRENT),
              (CHARGE_START + CHARGE_TIME, CHARGE_CURRENT), (CHARGE_START + CHARGE_TIME + EDGE, 0.0)]
    lines += [
        "",
        "* known charge into each held top plate",
        f"icharge_p vss top_p {pwl(charge)}",
        f"icharge_n vss top_n {pwl(charge)}",
    ]
    return lines


def circuit():
    holds = " ".join(f"hold_cm{bit}" for bit in range(BITS - 1, -1, -1))
    lines = ["* samplers, array sides of the top level and the comparator's input"]
    lines += [
        "xsample_p vdd vss vinp top_p sample sampler",
        "xsample_n vdd vss vinn top_n sample sampler",
    ]
    for side in "pn":
        ups = " ".join(f"up_{side}{bit}" for bit in range(BITS - 1, -1, -1))
        lines += [f"xside_{side} vdd vss top_{side}", f"+ {holds}", f"+ {ups} vrefp vcm vrefn jurvane_side"]
    lines += [
        "xcompare vdd vss top_p top_n ibias preamp_en latch_clk decision comparator",
        "cdecision decision vss 2f",
    ]
    return lines


# Measures

def measure_names():
    names = ["charge_before_p", "charge_before_n", "charge_after_p", "charge_after_n"]
    for side in "pn":
        for bit in range(BITS):
            names += [f"before_{side}{bit}", f"latch_{side}{bit}", f"after_{side}{bit}"]
    for index in range(len(LEVELS)):
        names += [f"sampled{index}", f"residue{index}"]
        for side in "pn":
            names += [f"tau_{side}{index}", f"tau_level_{side}{index}"]
    return names


def measures():
    lines = ["save top_p top_n diff", f"tran 0.5n {end_time():.6e} 0 1n", "let top_diff = v(top_p) - v(top_n)"]

    def find(name, vector, time):
        lines.append(f"meas tran {name} find {vector} at={time:.6e}")

    for side in "pn":
        find(f"charge_before_{side}", f"v(top_{side})", CHARGE_START - 0.5e-9)
        find(f"charge_after_{side}", f"v(top_{side})", CHARGE_START + CHARGE_TIME + 5e-9)
        for bit in range(BITS):
            find(f"before_{side}{bit}", f"v(top_{side})", RELEASE[bit] - 1e-9)
            find(f"latch_{side}{bit}", f"v(top_{side})", RELEASE[bit] - LOGIC_DELAY + PERIOD / 2)
            find(f"after_{side}{bit}", f"v(top_{side})", RELEASE[bit] + PERIOD - 1e-9)

    # The time constant is where the step reaches 1 - 1/e of its final value
    for index in range(len(LEVELS)):
        start = level_start(index)
        find(f"sampled{index}", "v(diff)", start + HOLD_AT - 0.5e-9)
        find(f"residue{index}", "top_diff", start + READ_AT)
        for side in "pn":
            name = f"{side}{index}"
            find(f"tau_level_{name}", f"v(top_{side})", start + HOLD_AT - 1e-9)
            lines += [
                f"meas tran start_{name} find v(top_{side}) at={start + STEP_AT - 0.2e-9:.6e}",
                f"let target_{name} = start_{name} + (1 - exp(-1))*(tau_level_{name} - start_{name})",
                f"meas tran cross_{name} when v(top_{side})=$&target_{name} "
                f"td={start + STEP_AT:.6e} cross=1",
                f"let tau_{name} = cross_{name} - {start + STEP_AT + 5e-12:.6e}",
                f'echo "tau_{name} = $&tau_{name}"',
            ]
    return lines


def deck(header, netlist, vdd):
    lines = deck_header(header, netlist, "converter model: front end")
    lines += ["", flatten(TOP_LEVEL, ROOT), ""]
    lines += sources(vdd) + [""] + circuit()
    lines += ["", ".option method=gear klu", "", ".control", *measures(), "rusage time", ".endc", "", ".end", ""]
    return "\n".join(lines)


# Parameters

def parameters(values, references):
    """Model parameters from the deck's measures. references holds vrefp, vcm and vrefn."""
    vrefp, vcm, vrefn = references["vrefp"], references["vcm"], references["vrefn"]
    steps = {1: vrefp - vcm, 0: vrefn - vcm}
    ups = capacitor_ups(WEIGHTS_CODE)
    result = {"weight": {"p": [0.0] * BITS, "n": [0.0] * BITS},
              "settle": {"p": [0.0] * BITS, "n": [0.0] * BITS}}

    for side in "pn":
        for bit in range(BITS):
            up = ups[bit] if side == "n" else 1 - ups[bit]
            before, latch, after = (values[f"{kind}_{side}{bit}"] for kind in ("before", "latch", "after"))
            step = after - before
            weight = step / steps[up]
            # A capacitor that moves nothing is a finding for the model to show, not a failed run
            if not -0.01 < weight < 1.0:
                raise FrontEndError(f"capacitor {bit} moves top_{side} by {step * 1e3:.3f} mV, weight {weight:.5f}")
            result["weight"][side][bit] = weight
            result["settle"][side][bit] = (after - latch) / step if abs(weight) > 1e-4 else 0.0

        moved = values[f"charge_after_{side}"] - values[f"charge_before_{side}"]
        if moved <= 0.0:
            raise FrontEndError(f"the charge pulse moved top_{side} by {moved * 1e3:.3f} mV")
        result[f"cap_{side}"] = CHARGE_CURRENT * CHARGE_TIME / moved

    # Time constant of each side at the level its top plate held
    for side in "pn":
        points = sorted((values[f"tau_level_{side}{index}"], values[f"tau_{side}{index}"])
                        for index in range(len(LEVELS)))
        for level, tau in points:
            if not 0.0 < tau < 100e-9:
                raise FrontEndError(f"track time constant of {tau * 1e9:.3f} ns on top_{side} at {level:.3f} V")
        result[f"tau_{side}"] = points

    # Residue term: the settled top plates less what the held input and the
    # measured weights give for the level's ideal code
    residue = []
    for index in range(len(LEVELS)):
        sampled = values[f"sampled{index}"]
        code = ideal_code(LEVELS[index] + STEP / 2)
        array = 0.0
        for bit, up_n in enumerate(capacitor_ups(code)):
            array += result["weight"]["p"][bit] * steps[1 - up_n] - result["weight"]["n"][bit] * steps[up_n]
        residue.append((sampled, values[f"residue{index}"] - sampled - array))
    result["residue"] = sorted(residue)
    return result


def characterise(folder, header, netlist, references, vdd):
    lines = run_deck(folder, "frontend", deck(header, netlist, vdd))
    try:
        values = figures(lines, measure_names(), "frontend")
    except SpiceError as error:
        raise FrontEndError(str(error)) from None
    return parameters(values, references)
