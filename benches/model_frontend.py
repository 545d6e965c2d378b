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

# Time constants: a staircase of 10 mV steps with the array on vcm, at
# differential levels that put each top plate at every 0.1 V from 0.4 to 1.4 V.
# The switches' resistance peaks between 1.0 and 1.1 V, so coarser spacing would
# cut the peak off.
TAU_LEVELS = tuple(round(-1.0 + 0.2 * index, 3) for index in range(11))
STEP = 10e-3
TAU_START = FRAME + 50e-9
TAU_SPAN = 100e-9
TAU_STEP_AT = 50e-9
TAU_AREA_SPAN = 45e-9

# Level frames: track, hold, then every capacitor set to the level's balanced
# code. The run stops after the hold, and its control section picks the code
# from the held plates and the measured weights. The levels are unequally spaced
# and reach past the peak of a -0.5 dBFS sine.
LEVELS = (-0.952, -0.633, -0.318, 0.027, 0.341, 0.662, 0.949)
LEVELS_START = TAU_START + len(TAU_LEVELS) * TAU_SPAN
LEVEL_FRAME = 230e-9
HOLD_AT = 100e-9
PICK_AT = HOLD_AT + 25e-9
SET_AT = HOLD_AT + PERIOD + LOGIC_DELAY
READ_AT = HOLD_AT + 120e-9

# A balanced code sits off the ideal one by the gain error, 26 codes at full
# scale for 5 %. One further off than this was picked wrongly.
CODE_SPAN = 64


class FrontEndError(Exception):
    pass


def ideal_code(volts):
    return min(1023, max(0, math.floor(volts / LSB + 512)))


def capacitor_ups(code):
    """up_n of each capacitor: bit k + 1 of the code takes the n side up."""
    return [(code >> (bit + 1)) & 1 for bit in range(BITS)]


def tau_start(index):
    return TAU_START + index * TAU_SPAN


def level_start(index):
    return LEVELS_START + index * LEVEL_FRAME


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
    """Every control waveform of the deck but the capacitors' ups, as (time, value) changes."""
    sample = [(5 * PERIOD, 0.0), (FRAME, vdd)]
    preamp = [(0.0, 0.0)]
    hold = {bit: [(RELEASE[bit], 0.0), (FRAME, vdd)] for bit in range(BITS)}
    difference = [(0.0, 0.0), (FRAME, 0.0)]

    for index, level in enumerate(TAU_LEVELS):
        start = tau_start(index)
        difference += [(start, difference[-1][1]), (start + 5e-9, level - STEP / 2),
                       (start + TAU_STEP_AT, level - STEP / 2), (start + TAU_STEP_AT + 10e-12, level + STEP / 2)]

    for index, level in enumerate(LEVELS):
        start = level_start(index)
        sample += [(start, vdd), (start + HOLD_AT, 0.0)]
        preamp += [(start, 0.0), (start + HOLD_AT + PERIOD / 2, vdd)]
        for bit in range(BITS):
            hold[bit] += [(start, vdd), (start + SET_AT, 0.0)]
        difference += [(start, difference[-1][1]), (start + 5e-9, level)]
    return sample, preamp, hold, difference


def sources(vdd):
    sample, preamp, hold, difference = schedule(vdd)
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
        "",
        "* Each capacitor's ups start at code 512 and are altered to each level's",
        "* code while the run stops, with every capacitor on vcm.",
    ]
    for bit in range(BITS - 1, -1, -1):
        up_n = vdd * capacitor_ups(WEIGHTS_CODE)[bit]
        lines += [
            f"vhold{bit} hold{bit}_source 0 {pwl(step_points(hold[bit], vdd))}",
            f"rhold{bit} hold{bit}_source hold_cm{bit} 50",
            f"vup_p{bit} up_p{bit}_source 0 dc {vdd - up_n!r}",
            f"rup_p{bit} up_p{bit}_source up_p{bit} 50",
            f"vup_n{bit} up_n{bit}_source 0 dc {up_n!r}",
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
        "xsample_p vdd vss vinp top_p sample vrefn vinn sampler",
        "xsample_n vdd vss vinn top_n sample vrefn vinp sampler",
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
    for index in range(len(TAU_LEVELS)):
        for side in "pn":
            names += [f"tau_{side}{index}", f"tau_level_{side}{index}"]
    for index in range(len(LEVELS)):
        names += [f"sampled{index}", f"code{index}", f"residue{index}"]
    return names


def weight_steps(references):
    """Bottom-plate step of each capacitor on each side in the weights frame, in volts."""
    vrefp, vcm, vrefn = references["vrefp"], references["vcm"], references["vrefn"]
    steps = {1: vrefp - vcm, 0: vrefn - vcm}
    ups = capacitor_ups(WEIGHTS_CODE)
    return {side: [steps[ups[bit] if side == "n" else 1 - ups[bit]] for bit in range(BITS)] for side in "pn"}


def code_picking(references, vdd):
    """Control lines that stop in each level frame after the hold and set the
    code that a successive approximation on the measured weights reaches from
    the held plates. Bit 0 is the sign of what is left."""
    vrefp, vcm, vrefn = references["vrefp"], references["vcm"], references["vrefn"]
    steps = weight_steps(references)
    lines = ["", "* difference steps of each capacitor with its bit at 1 and at 0",
             "let down_step = vector(9)", "let up_step = vector(9)"]
    for bit in range(BITS):
        lines += [
            f"let weight_p = (after_p{bit} - before_p{bit}) / {steps['p'][bit]!r}",
            f"let weight_n = (after_n{bit} - before_n{bit}) / {steps['n'][bit]!r}",
            f"let down_step[{bit}] = weight_p*{vrefn - vcm!r} - weight_n*{vrefp - vcm!r}",
            f"let up_step[{bit}] = weight_p*{vrefp - vcm!r} - weight_n*{vrefn - vcm!r}",
        ]
    for index in range(len(LEVELS)):
        lines += ["", f"* level {index}",
                  "let held = v(top_p)[length(time) - 1] - v(top_n)[length(time) - 1]",
                  "let left = held", "let level_code = 0"]
        for bit in range(BITS - 1, -1, -1):
            lines += [
                "if left > 0",
                f"  let level_code = level_code + {2 ** (bit + 1)}",
                f"  let left = left + down_step[{bit}]",
                f"  alter vup_p{bit} dc = 0",
                f"  alter vup_n{bit} dc = {vdd!r}",
                "else",
                f"  let left = left + up_step[{bit}]",
                f"  alter vup_p{bit} dc = {vdd!r}",
                f"  alter vup_n{bit} dc = 0",
                "end",
            ]
        lines += ["if left > 0", "  let level_code = level_code + 1", "end",
                  f'echo "code{index} = $&level_code"', f'echo "held{index} = $&held"', "delete all"]
        if index + 1 < len(LEVELS):
            lines.append(f"stop when time > {level_start(index + 1) + PICK_AT:.6e}")
        lines.append("resume")
    return lines


def measures(references, vdd):
    lines = ["save top_p top_n diff", f"stop when time > {level_start(0) + PICK_AT:.6e}",
             f"tran 0.5n {end_time():.6e} 0 1n"]

    def find(name, vector, time):
        lines.append(f"meas tran {name} find {vector} at={time:.6e}")

    for side in "pn":
        find(f"charge_before_{side}", f"v(top_{side})", CHARGE_START - 0.5e-9)
        find(f"charge_after_{side}", f"v(top_{side})", CHARGE_START + CHARGE_TIME + 5e-9)
        for bit in range(BITS):
            find(f"before_{side}{bit}", f"v(top_{side})", RELEASE[bit] - 1e-9)
            find(f"latch_{side}{bit}", f"v(top_{side})", RELEASE[bit] - LOGIC_DELAY + PERIOD / 2)
            find(f"after_{side}{bit}", f"v(top_{side})", RELEASE[bit] + PERIOD - 1e-9)
    lines += code_picking(references, vdd)

    # The time constant is the area between the step and the response, as in
    # the sampler bench, because that is the delay a slow input sees when the
    # response has more than one pole.
    lines += ["", "let top_diff = v(top_p) - v(top_n)"]
    for index in range(len(TAU_LEVELS)):
        step = tau_start(index) + TAU_STEP_AT + 5e-12
        for side in "pn":
            name = f"{side}{index}"
            find(f"tau_level_{name}", f"v(top_{side})", tau_start(index) + TAU_SPAN - 1e-9)
            lines += [
                f"meas tran start_{name} find v(top_{side}) at={step - 0.2e-9:.6e}",
                f"let gap_{name} = (tau_level_{name} - v(top_{side})) / (tau_level_{name} - start_{name})",
                f"meas tran area_{name} integ gap_{name} from={step:.6e} to={step + TAU_AREA_SPAN:.6e}",
                f"let tau_{name} = area_{name}",
                f'echo "tau_{name} = $&tau_{name}"',
            ]
    for index in range(len(LEVELS)):
        start = level_start(index)
        find(f"sampled{index}", "v(diff)", start + HOLD_AT - 0.5e-9)
        find(f"residue{index}", "top_diff", start + READ_AT)
    return lines


def deck(header, netlist, references, vdd):
    lines = deck_header(header, netlist, "converter model: front end")
    lines += ["", flatten(TOP_LEVEL, ROOT), ""]
    lines += sources(vdd) + [""] + circuit()
    lines += ["", ".option method=gear klu", "", ".control", *measures(references, vdd), "rusage time", ".endc",
              "", ".end", ""]
    return "\n".join(lines)


# Parameters

def parameters(values, references):
    """Model parameters from the deck's measures. references holds vrefp, vcm and vrefn."""
    vrefp, vcm, vrefn = references["vrefp"], references["vcm"], references["vrefn"]
    steps = {1: vrefp - vcm, 0: vrefn - vcm}
    weights_steps = weight_steps(references)
    result = {"weight": {"p": [0.0] * BITS, "n": [0.0] * BITS},
              "settle": {"p": [0.0] * BITS, "n": [0.0] * BITS}}

    for side in "pn":
        for bit in range(BITS):
            before, latch, after = (values[f"{kind}_{side}{bit}"] for kind in ("before", "latch", "after"))
            step = after - before
            weight = step / weights_steps[side][bit]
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
                        for index in range(len(TAU_LEVELS)))
        for level, tau in points:
            if not 0.0 < tau < 100e-9:
                raise FrontEndError(f"track time constant of {tau * 1e9:.3f} ns on top_{side} at {level:.3f} V")
        result[f"tau_{side}"] = points

    # Residue term: the settled top plates less what the held input and the
    # measured weights give for the level's code
    residue = []
    for index in range(len(LEVELS)):
        sampled = values[f"sampled{index}"]
        code = values[f"code{index}"]
        if code != int(code) or not 0 <= code < 1024 or abs(code - ideal_code(sampled)) > CODE_SPAN:
            raise FrontEndError(f"code {code:g} picked for {sampled:.4f} V, whose ideal code is {ideal_code(sampled)}")
        array = 0.0
        for bit, up_n in enumerate(capacitor_ups(int(code))):
            array += result["weight"]["p"][bit] * steps[1 - up_n] - result["weight"]["n"][bit] * steps[up_n]
        residue.append((sampled, values[f"residue{index}"] - sampled - array))
    result["residue"] = sorted(residue)
    result["balance_error_lsb"] = max(abs(values[f"residue{index}"]) for index in range(len(LEVELS))) / LSB
    return result


def characterise(folder, header, netlist, references, vdd):
    lines = run_deck(folder, "frontend", deck(header, netlist, references, vdd))
    try:
        values = figures(lines, measure_names(), "frontend")
    except SpiceError as error:
        raise FrontEndError(str(error)) from None
    return parameters(values, references)
