#!/usr/bin/env python3
"""Conversions next to the major carries on transistors, in one ngspice session."""

import os
import re
import shlex
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_run import FAILURE, NUMBER, SpiceError, deck_header, environment, flatten, output_code  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join("benches", "carries.sp")
SESSION_DECK = "carries_session.sp"
SESSION_LOG = "carries_session.log"

LSB = 2.0 / 1024
FULL_CODES = 1024
LINE_CODES = (128, 896)
CARRIES = (256, 512, 768)

# Search, in LSB of the end-point line
BRACKET_LSB = 3.0
MISSING_LSB = 0.1
EDGE_LSB = 0.375
MAX_CONVERSIONS = 2 + 7 * len(CARRIES)

# Conversion k samples at 625 ns + k us and shows its code from 1312.5 ns + k us,
# while conversion k + 1 is already tracking. The session stops 20 ns after valid
# rises, reads the code and sets the next input, which then has about 290 ns to
# settle through the deck's 10 ns filter and the samplers.
FIRST_READ_S = 1332.5e-9
PERIOD_S = 1e-6
READ_WINDOW_S = 10e-9
INPUT_TOLERANCE_V = 5e-6

BITS = tuple(range(9, -1, -1))
SAVED = " ".join([f"data{bit}" for bit in BITS] + ["valid", "diff"])

READ_LINE = re.compile(r"^carries_read\s+(.*)$")


class CarriesError(Exception):
    pass


def centre(code):
    return (code + 0.5 - FULL_CODES / 2) * LSB


def check_code(code, volts):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < FULL_CODES:
        raise CarriesError(f"code {code!r} at {volts:.9f} V is no code of 0 to {FULL_CODES - 1}")
    return code


# End-point line

class Line:
    """Code against input through two conversions, each taken at the middle of its code."""

    def __init__(self, low, high):
        (self.low_volts, self.low_code), (high_volts, high_code) = low, high
        if high_volts <= self.low_volts or high_code <= self.low_code:
            raise CarriesError(
                f"end points {self.low_code} at {self.low_volts:.6f} V and "
                f"{high_code} at {high_volts:.6f} V give no rising line"
            )
        self.slope = (high_code - self.low_code) / (high_volts - self.low_volts)
        self.width = 1.0 / self.slope

    def transition(self, code):
        """Input at which the line crosses into code."""
        return self.low_volts + (code - self.low_code - 0.5) * self.width

    def gain_error_pct(self):
        return (self.slope * LSB - 1.0) * 100.0


# Search at one carry

class Carry:
    def __init__(self, code, line):
        self.code = code
        self.predicted = line.transition(code)
        self.width = line.width
        self.seen = 0
        self.lower = self.upper = None

    @property
    def missing(self):
        return self.seen == 0

    def errors_lsb(self):
        """Signed distance of the lower and upper edges of the code from the line."""
        lower = (sum(self.lower) / 2 - self.predicted) / self.width
        upper = (sum(self.upper) / 2 - self.predicted) / self.width - 1.0
        return lower, upper


def search_carry(convert, line, code):
    """Bisect for code next to its predicted transition. Returns a Carry."""
    carry = Carry(code, line)
    width = line.width
    below = carry.predicted - BRACKET_LSB * width
    above = carry.predicted + BRACKET_LSB * width

    # find the code, or close the bracket on a missing one
    first = last = None
    while first is None and above - below >= MISSING_LSB * width:
        middle = (below + above) / 2
        result = check_code(convert(middle), middle)
        if result < code:
            below = middle
        elif result > code:
            above = middle
        else:
            first = last = middle
            carry.seen = 1
    if first is None:
        carry.lower = carry.upper = (below, above)
        return carry

    # narrow the wider edge first
    limit = EDGE_LSB * width * (1 + 1e-9)
    while first - below > limit or above - last > limit:
        if first - below >= above - last:
            middle = (below + first) / 2
            result = check_code(convert(middle), middle)
            if result > code:
                raise CarriesError(f"code {result} at {middle:.9f} V lies below code {code} at {first:.9f} V")
            if result < code:
                below = middle
            else:
                first = middle
                carry.seen += 1
        else:
            middle = (last + above) / 2
            result = check_code(convert(middle), middle)
            if result < code:
                raise CarriesError(f"code {result} at {middle:.9f} V lies above code {code} at {last:.9f} V")
            if result > code:
                above = middle
            else:
                last = middle
                carry.seen += 1
    carry.lower = (below, first)
    carry.upper = (last, above)
    return carry


def measure(convert):
    """End-point line, then each carry. Returns the line and the carries."""
    ends = []
    for code in LINE_CODES:
        volts = centre(code)
        ends.append((volts, check_code(convert(volts), volts)))
    line = Line(*ends)
    return line, [search_carry(convert, line, code) for code in CARRIES]


def figures(carries):
    errors = [abs(error) for carry in carries for error in carry.errors_lsb()]
    return {
        "carry_missing_codes": sum(carry.missing for carry in carries),
        "carry_error_lsb": max(errors),
    }


def report(line, carries):
    lines = [f"end-point line: {line.slope:.3f} codes/V, gain error {line.gain_error_pct():+.2f} %"]
    for carry in carries:
        lower, upper = carry.errors_lsb()
        if carry.missing:
            lines.append(f"carry {carry.code}: code missing, the jump past it lies {lower:+.3f} LSB from the line's edge into it")
        else:
            lines.append(
                f"carry {carry.code}: seen in {carry.seen} conversions, edges {lower:+.3f} and {upper:+.3f} LSB from the line"
            )
    return lines


# ngspice session

def session_deck(header, netlist, corner, root=ROOT):
    try:
        body = flatten(os.path.join(root, DECK), root).split("\n")[1:]
    except SpiceError as error:
        raise CarriesError(str(error)) from None
    body = [line for line in body if line.strip().lower() != ".end"]
    return "\n".join([*deck_header(header, netlist, f"carries session at {corner}"), *body, ".end", ""])


def read_conversion(lines, vdd, target, read_time):
    """The code of one stop's output. Any sign of a failed or misplaced run raises."""
    for line in lines:
        if FAILURE.search(line):
            raise CarriesError(f"ngspice printed: {line.strip()[:200]}")
    found = [READ_LINE.match(line.strip()) for line in lines]
    found = [match[1] for match in found if match]
    if len(found) != 1:
        raise CarriesError(f"{len(found)} lines of levels where one was expected")
    words = found[0].split()
    if len(words) != 3 + len(BITS) or not all(re.fullmatch(NUMBER, word) for word in words):
        raise CarriesError(f"garbled levels: '{found[0]}'")
    stopped, volts, valid, *levels = map(float, words)
    if not read_time <= stopped <= read_time + READ_WINDOW_S:
        raise CarriesError(f"the run stopped at {stopped:.6g} s, not just after {read_time:.6g} s")
    if abs(volts - target) > INPUT_TOLERANCE_V:
        raise CarriesError(f"the input read {volts:.7f} V, not {target:.7f} V")
    return output_code(valid, levels, BITS, vdd, CarriesError)


class Session:
    """One ngspice process in pipe mode. The transient stops after each code and resumes with the next input."""

    def __init__(self, command, folder, deck, vdd):
        self.vdd = vdd
        self.count = 0
        self.markers = 0
        try:
            self.process = subprocess.Popen(
                [*command, "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT, text=True, bufsize=1, errors="replace",
            )
        except OSError as error:
            raise CarriesError(f"cannot start {command[0]}: {error}") from None
        self.log = open(os.path.join(folder, SESSION_LOG), "w", encoding="utf-8")
        self.deck = deck

    def start(self):
        for line in self.send(["set num_threads=1", f"source {self.deck}", f"save {SAVED}"]):
            if FAILURE.search(line):
                raise CarriesError(f"ngspice printed: {line.strip()[:200]}")

    def send(self, commands):
        self.markers += 1
        marker = f"carries_done_{self.markers}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except OSError:
            raise CarriesError("ngspice stopped taking commands") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise CarriesError("ngspice ended before it answered")
            self.log.write(line)
            if line.strip() == marker:
                return lines
            lines.append(line)

    def convert(self, volts):
        if self.count >= MAX_CONVERSIONS:
            raise CarriesError(f"the search asked for more than {MAX_CONVERSIONS} conversions")
        read_time = FIRST_READ_S + self.count * PERIOD_S
        commands = [f"alter vinput dc = {volts!r}"]
        if self.count == 0:
            end = FIRST_READ_S + MAX_CONVERSIONS * PERIOD_S
            commands += [f"stop when time > {read_time:.6e}", f"tran 0.5n {end:.6e} 0 5n"]
        else:
            commands += ["delete all", f"stop when time > {read_time:.6e}", "resume"]
        commands += [
            "let carries_last = length(time) - 1",
            "let carries_time = time[carries_last]",
            "let carries_input = v(diff)[carries_last]",
            "let carries_valid = v(valid)[carries_last]",
            *(f"let carries_bit{bit} = v(data{bit})[carries_last]" for bit in BITS),
            'echo "carries_read $&carries_time $&carries_input $&carries_valid '
            + " ".join(f"$&carries_bit{bit}" for bit in BITS) + '"',
        ]
        code = read_conversion(self.send(commands), self.vdd, volts, read_time)
        self.count += 1
        print(f"conversion {self.count}: {volts:+.9f} V gives code {code}", flush=True)
        return code

    def close(self, failed=False):
        if failed:
            self.process.kill()
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            self.process.wait()
        self.log.close()


def main(arguments):
    command = shlex.split(os.environ.get("NGSPICE", "ngspice"))
    if arguments:
        print("usage: carries.py (under signoff; NGSPICE names the simulator)", file=sys.stderr)
        return 1
    session = None
    try:
        folder = environment("SIGNOFF_DIR", CarriesError)
        header = environment("SIGNOFF_HEADER", CarriesError)
        netlist = environment("SIGNOFF_NETLIST", CarriesError)
        corner = environment("SIGNOFF_CORNER", CarriesError)
        try:
            vdd = float(environment("SIGNOFF_VDD", CarriesError))
        except ValueError:
            raise CarriesError(f"SIGNOFF_VDD '{os.environ['SIGNOFF_VDD']}' is not a number") from None
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise CarriesError(f"{path} does not exist")
        deck = os.path.join(folder, SESSION_DECK)
        with open(deck, "w", encoding="utf-8") as handle:
            handle.write(session_deck(header, netlist, corner))

        started = time.monotonic()
        session = Session(command, folder, deck, vdd)
        session.start()
        line, carries = measure(session.convert)
        session.close()
        seconds = time.monotonic() - started
    except CarriesError as error:
        if session is not None:
            session.close(failed=True)
        print(f"carries: {error}", file=sys.stderr)
        return 1

    for text in report(line, carries):
        print(text)
    values = figures(carries)
    for carry in carries:
        lower, upper = carry.errors_lsb()
        print(f"carry{carry.code}_lower_lsb = {lower:.6g}")
        print(f"carry{carry.code}_upper_lsb = {upper:.6g}")
    print(f"carry_conversions = {session.count}")
    print(f"carry_missing_codes = {values['carry_missing_codes']}")
    print(f"carry_error_lsb = {values['carry_error_lsb']:.6g}")
    print(f"run_time_s = {seconds:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
