import math
import os
import shutil
import tempfile
import unittest

from post_script import ROOT, figures, run as run_script

SCRIPT = os.path.join(ROOT, "benches", "convert_post.py")
CASES = os.path.join(ROOT, "tests", "cases", "convert")

LSB = 2.0 / 1024
LEVELS = [-0.930664, -0.670898, -0.411133, -0.125977, 0.133789, 0.391602, 0.678711, 0.934570]
DITHERS = [-0.375, -0.125, 0.125, 0.375]


def run(*arguments, folder=None):
    return run_script(SCRIPT, *arguments, folder=folder)


class Measures(unittest.TestCase):

    def measure(self, *arguments, folder=None):
        result = run(*arguments, folder=folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")
        return figures(result)

    def test_known_gain_both_orders(self):
        # 525 codes/V through a mean of 92 at -0.8 V. -0.2 V sits 0.25 above the
        # line (407 expected) and 0.4 V sits 0.5 below it (722 expected).
        expected_gain = (525.0 / 512.0 - 1.0) * 100.0
        for name in ("known_gain_ascending.txt", "known_gain_descending.txt"):
            with self.subTest(name=name):
                values = self.measure(os.path.join(CASES, name))
                self.assertAlmostEqual(values["max_error_lsb"], 0.5, delta=1e-9)
                self.assertAlmostEqual(values["gain_error_pct"], expected_gain, delta=1e-9)
                self.assertAlmostEqual(expected_gain, 2.5390625, delta=1e-12)
                self.assertEqual(values["levels"], 4)

    def test_ideal_quantizer(self):
        lines = ["# ideal quantizer"]
        for level in LEVELS:
            for dither in DITHERS:
                code = math.floor((level + dither * LSB + 1.0) / LSB)
                lines.append(f"{level} {dither} {min(max(code, 0), 1023)}")
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "convert_codes.txt"), "w") as handle:
                handle.write("\n".join(lines) + "\n")
            shutil.copy(os.path.join(CASES, "run_log.txt"), os.path.join(folder, "run.log"))
            values = self.measure(folder=folder)
        self.assertLess(values["max_error_lsb"], 0.25)
        self.assertAlmostEqual(values["gain_error_pct"], 0.0, delta=0.01)
        self.assertEqual(values["levels"], 8)

    def test_single_bow_either_place(self):
        # Code centres give 512 codes/V exactly, and 447 reads 0.75 high.
        for name in ("bow_first.txt", "bow_last.txt"):
            with self.subTest(name=name):
                values = self.measure(os.path.join(CASES, name))
                self.assertAlmostEqual(values["max_error_lsb"], 0.75, delta=1e-9)
                self.assertAlmostEqual(values["gain_error_pct"], 0.0, delta=1e-9)
                self.assertEqual(values["levels"], 8)

    def test_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(CASES, "bow_last.txt"), os.path.join(folder, "convert_codes.txt"))
            shutil.copy(os.path.join(CASES, "run_log.txt"), os.path.join(folder, "run.log"))
            values = self.measure(folder=folder)
        self.assertAlmostEqual(values["max_error_lsb"], 0.75, delta=1e-9)
        self.assertAlmostEqual(values["run_time_s"], 312.25, delta=1e-9)

    def test_log_by_hand(self):
        values = self.measure("--log", os.path.join(CASES, "run_log.txt"), os.path.join(CASES, "bow_first.txt"))
        self.assertAlmostEqual(values["run_time_s"], 312.25, delta=1e-9)
        self.assertAlmostEqual(values["max_error_lsb"], 0.75, delta=1e-9)

    def test_no_log_by_hand(self):
        values = self.measure(os.path.join(CASES, "bow_first.txt"))
        self.assertNotIn("run_time_s", values)


class Refusals(unittest.TestCase):

    def refuse(self, *arguments, folder=None, message=""):
        result = run(*arguments, folder=folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(message, result.stderr)

    def test_cases(self):
        cases = {
            "garbled_fields.txt": "got 4 fields",
            "garbled_number.txt": "not a number",
            "garbled_code_fraction.txt": "not an integer",
            "garbled_code_range.txt": "outside 0 to 1023",
            "empty.txt": "no conversions",
            "two_levels.txt": "at least 3",
            "out_of_order.txt": "out of order",
            "negative_slope.txt": "not positive",
            "dither_missing.txt": "lacks dither",
            "dither_repeated.txt": "given twice",
            "dither_wrong.txt": "none of",
        }
        for name, message in cases.items():
            with self.subTest(name=name):
                self.refuse(os.path.join(CASES, name), message=message)

    def test_missing_file(self):
        self.refuse(os.path.join(CASES, "no_such_file.txt"), message="cannot read")

    def test_missing_in_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            self.refuse(folder=folder, message="cannot read")

    def test_run_folder_without_log(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(CASES, "bow_last.txt"), os.path.join(folder, "convert_codes.txt"))
            self.refuse(folder=folder, message="cannot read")

    def test_bad_logs(self):
        for name, message in (("run_log_no_time.txt", "0 analysis times"), ("run_log_two_times.txt", "2 analysis times")):
            with self.subTest(name=name):
                self.refuse("--log", os.path.join(CASES, name), os.path.join(CASES, "bow_first.txt"), message=message)

    def test_no_file_named(self):
        self.refuse(message="SIGNOFF_DIR")

    def test_zero_slope(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "flat.txt")
            with open(path, "w") as handle:
                for level, code in ((-0.5, 300), (0.0, 301), (0.5, 300)):
                    for dither in DITHERS:
                        handle.write(f"{level} {dither} {code}\n")
            self.refuse(path, message="not positive")


if __name__ == "__main__":
    unittest.main()
