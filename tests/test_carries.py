import bisect
import importlib.util
import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "carries.py")
FAKE = os.path.join(ROOT, "tests", "fake_ngspice.py")
CASES = os.path.join(ROOT, "tests", "cases", "carries")

specification = importlib.util.spec_from_file_location("carries", SCRIPT)
carries = importlib.util.module_from_spec(specification)
specification.loader.exec_module(carries)

LSB = 2.0 / 1024
RESOLUTION = 0.1875


def converter(gain=1.0, offset_lsb=0.0, shift=None, missing=()):
    """Ideal quantizer with the code edges moved as asked, and a count of its conversions."""
    step = LSB / gain
    edges = {j: (j - 512 + offset_lsb) * step for j in range(1, 1024)}
    for code, lsb in (shift or {}).items():
        edges[code] += lsb * step
        edges[code + 1] += lsb * step
    for code in missing:
        edges[code] = edges[code + 1]
    ordered = [edges[j] for j in range(1, 1024)]
    count = [0]

    def convert(volts):
        count[0] += 1
        return bisect.bisect_right(ordered, volts)

    return convert, count


def errors(found):
    return {carry.code: carry.errors_lsb() for carry in found}


class Search(unittest.TestCase):

    def test_ideal_converter(self):
        # Each predicted edge lands on a bisection point, where the code
        # already reads high, so the lower edge ends in (-0.375, 0] LSB and
        # the upper one in (-0.25, +0.125] LSB.
        convert, count = converter()
        line, found = carries.measure(convert)
        self.assertAlmostEqual(line.slope, 512.0, delta=1e-9)
        for code, (lower, upper) in errors(found).items():
            with self.subTest(code=code):
                self.assertAlmostEqual(lower, -0.1875, delta=1e-9)
                self.assertAlmostEqual(upper, -0.0625, delta=1e-9)
        self.assertEqual([carry.seen for carry in found], [2, 2, 2])
        values = carries.figures(found)
        self.assertEqual(values["carry_missing_codes"], 0)
        self.assertAlmostEqual(values["carry_error_lsb"], 0.1875, delta=1e-9)
        self.assertEqual(count[0], carries.MAX_CONVERSIONS)

    def test_shift_both_signs(self):
        # Codes 512 and 513 start 0.6 LSB late or early, so both edges of 512
        # move by the shift and the other carries stay where they were.
        for shift, expected in ((0.6, (0.5625, 0.6875)), (-0.6, (-0.5625, -0.4375))):
            with self.subTest(shift=shift):
                convert, _ = converter(shift={512: shift})
                _, found = carries.measure(convert)
                lower, upper = errors(found)[512]
                self.assertAlmostEqual(lower, expected[0], delta=1e-9)
                self.assertAlmostEqual(upper, expected[1], delta=1e-9)
                self.assertLessEqual(abs(lower - shift), RESOLUTION + 1e-9)
                self.assertLessEqual(abs(upper - shift), RESOLUTION + 1e-9)
                values = carries.figures(found)
                self.assertEqual(values["carry_missing_codes"], 0)
                self.assertAlmostEqual(values["carry_error_lsb"], max(map(abs, expected)), delta=1e-9)

    def test_missing_code(self):
        # Code 512 has no width and 511 is two codes wide, so the jump from
        # 511 to 513 sits 1 LSB above the predicted edge into 512.
        convert, _ = converter(missing=[512])
        _, found = carries.measure(convert)
        self.assertEqual([carry.missing for carry in found], [False, True, False])
        lower, upper = errors(found)[512]
        self.assertAlmostEqual(lower, 0.984375, delta=1e-9)
        self.assertAlmostEqual(upper, -0.015625, delta=1e-9)
        width = found[1].upper[1] - found[1].upper[0]
        self.assertLess(width / found[1].width, carries.MISSING_LSB)
        values = carries.figures(found)
        self.assertEqual(values["carry_missing_codes"], 1)
        self.assertAlmostEqual(values["carry_error_lsb"], 0.984375, delta=1e-9)

    def test_gain_and_offset(self):
        # End points quantized by a 4 % gain error and 0.3 LSB of offset: the
        # line predicts each edge off by a known amount, worked out here from
        # the transfer itself.
        gain, offset = 1.04, 0.3
        convert, _ = converter(gain, offset)
        line, found = carries.measure(convert)
        low, high = carries.centre(128), carries.centre(896)
        low_code = math.floor(low * gain / LSB + 512 - offset)
        high_code = math.floor(high * gain / LSB + 512 - offset)
        self.assertEqual((low_code, high_code), (112, 911))
        slope = (high_code - low_code) / (high - low)
        for carry in found:
            with self.subTest(code=carry.code):
                predicted = low + (carry.code - low_code - 0.5) / slope
                edge = (carry.code - 512 + offset) * LSB / gain
                expected_lower = (edge - predicted) * slope
                expected_upper = (edge + LSB / gain - predicted) * slope - 1.0
                lower, upper = carry.errors_lsb()
                self.assertLessEqual(abs(lower - expected_lower), RESOLUTION + 1e-9)
                self.assertLessEqual(abs(upper - expected_upper), RESOLUTION + 1e-9)
        self.assertAlmostEqual(line.gain_error_pct(), (799 / 1.5 * LSB - 1) * 100, delta=1e-9)
        self.assertEqual(carries.figures(found)["carry_missing_codes"], 0)

    def test_worst_in_either_place(self):
        for shift, worst in (({256: 1.2, 768: -0.6}, 256), ({256: 0.6, 768: -1.2}, 768)):
            with self.subTest(worst=worst):
                convert, _ = converter(shift=shift)
                _, found = carries.measure(convert)
                values = carries.figures(found)
                largest = max(abs(error) for error in errors(found)[worst])
                self.assertAlmostEqual(values["carry_error_lsb"], largest, delta=1e-12)
                self.assertLessEqual(abs(values["carry_error_lsb"] - 1.2), RESOLUTION + 1e-9)

    def test_out_of_order_code(self):
        convert, _ = converter()

        def folded(volts):
            code = convert(volts)
            return 515 if code == 510 else code

        with self.assertRaises(carries.CarriesError):
            carries.measure(folded)

    def test_codes_out_of_range(self):
        for bad in (1024, -1, 3.5, None, True):
            with self.subTest(bad=bad):
                with self.assertRaises(carries.CarriesError):
                    carries.measure(lambda volts: bad)

    def test_falling_line(self):
        with self.assertRaises(carries.CarriesError):
            carries.measure(lambda volts: 900 if volts < 0 else 100)

    def test_bisection_stays_in_its_bracket(self):
        # A converter whose carry lies 5 LSB from the line shows the code
        # as missing and the edge at least 2.9 LSB away, so the rows fail.
        convert, _ = converter()

        def late(volts):
            above = volts / LSB
            if 0 <= above < 5:
                return 511
            return 512 if 5 <= above < 6 else convert(volts)

        _, found = carries.measure(late)
        values = carries.figures(found)
        self.assertEqual(values["carry_missing_codes"], 1)
        self.assertGreater(values["carry_error_lsb"], 2.9)


class Session(unittest.TestCase):

    def run_bench(self, case, **changes):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            netlist = os.path.join(folder, "cells.spice")
            for path in (header, netlist):
                with open(path, "w", encoding="ascii") as handle:
                    handle.write("* stand-in\n")
            environment = dict(os.environ)
            environment.update({
                "SIGNOFF_DIR": folder, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8",
                "NGSPICE": f"{sys.executable} {FAKE}", "CARRIES_CASE": os.path.join(CASES, case),
            })
            for name, value in changes.items():
                if value is None:
                    environment.pop(name, None)
                else:
                    environment[name] = value
            result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, cwd=ROOT, env=environment)
            deck = os.path.join(folder, carries.SESSION_DECK)
            text = ""
            if os.path.exists(deck):
                with open(deck, encoding="utf-8") as handle:
                    text = handle.read()
        values = {}
        for line in result.stdout.splitlines():
            name, equals, number = line.partition(" = ")
            if equals:
                values[name] = float(number)
        return result, values, text

    def passes(self, case):
        result, values, _ = self.run_bench(case)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")
        return values

    def test_ideal(self):
        values = self.passes("ideal.txt")
        self.assertEqual(values["carry_missing_codes"], 0)
        self.assertAlmostEqual(values["carry_error_lsb"], 0.1875, delta=1e-6)
        self.assertEqual(values["carry_conversions"], carries.MAX_CONVERSIONS)
        self.assertGreater(values["run_time_s"], 0)

    def test_read_again_in_right_form(self):
        self.assertEqual(self.passes("first_read_again.txt")["carry_missing_codes"], 0)

    def test_shift_both_signs(self):
        for case, lower, upper in (("shift_up_512.txt", 0.5625, 0.6875), ("shift_down_512.txt", -0.5625, -0.4375)):
            with self.subTest(case=case):
                values = self.passes(case)
                self.assertAlmostEqual(values["carry512_lower_lsb"], lower, delta=1e-5)
                self.assertAlmostEqual(values["carry512_upper_lsb"], upper, delta=1e-5)
                self.assertAlmostEqual(values["carry_error_lsb"], max(abs(lower), abs(upper)), delta=1e-5)

    def test_missing_code(self):
        values = self.passes("missing_512.txt")
        self.assertEqual(values["carry_missing_codes"], 1)
        self.assertAlmostEqual(values["carry_error_lsb"], 0.984375, delta=1e-5)

    def test_worst_in_either_place(self):
        for case in ("worst_first.txt", "worst_last.txt"):
            with self.subTest(case=case):
                values = self.passes(case)
                self.assertLessEqual(abs(values["carry_error_lsb"] - 1.2), RESOLUTION + 1e-6)

    def test_gain_and_offset(self):
        values = self.passes("gain_offset.txt")
        self.assertEqual(values["carry_missing_codes"], 0)
        self.assertLess(values["carry_error_lsb"], 0.5)

    def test_bad_output_fails(self):
        for case in ("garbled_number.txt", "garbled_fields.txt", "no_levels.txt", "two_levels.txt",
                     "error_line.txt", "timestep.txt", "valid_low.txt", "bit_between.txt",
                     "wrong_input.txt", "late_stop.txt", "falling_line.txt", "ends_early.txt"):
            with self.subTest(case=case):
                result, values, _ = self.run_bench(case)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("carries:", result.stderr)
                self.assertEqual(values, {})

    def test_missing_setting_fails(self):
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            with self.subTest(name=name):
                result, values, _ = self.run_bench("ideal.txt", **{name: None})
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(values, {})
        result, values, _ = self.run_bench("ideal.txt", SIGNOFF_VDD="high")
        self.assertNotEqual(result.returncode, 0)
        result, values, _ = self.run_bench("ideal.txt", SIGNOFF_NETLIST="/nonexistent/cells.spice")
        self.assertNotEqual(result.returncode, 0)

    def test_missing_simulator_fails(self):
        result, values, _ = self.run_bench("ideal.txt", NGSPICE=os.path.join(CASES, "no_such_ngspice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("carries: cannot start", result.stderr)
        self.assertEqual(values, {})

    def test_session_deck(self):
        _, _, text = self.run_bench("ideal.txt")
        lines = text.split("\n")
        self.assertTrue(lines[0].startswith("* carries session at tt"))
        self.assertTrue(lines[1].startswith(".include") and lines[1].endswith('header.spice"'))
        self.assertTrue(lines[2].startswith(".include") and lines[2].endswith('cells.spice"'))
        self.assertNotIn("$ROOT", text)
        for name in ("jurvane", "sar_logic"):
            self.assertEqual(sum(line.startswith(f".subckt {name} ") for line in lines), 1, name)
        # the drivers are a listed cell, so they come from signoff's netlist alone
        self.assertFalse(any(line.startswith(".subckt dac_drivers ") for line in lines))
        self.assertIn(f'simulation="{ROOT}/build/cosim/sar_logic_cosim.so"', text)
        self.assertIn("vinput input 0 dc 0", lines)
        self.assertEqual(lines[-2:], [".end", ""])


if __name__ == "__main__":
    unittest.main()
