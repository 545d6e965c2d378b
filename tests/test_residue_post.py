import math
import os
import tempfile
import unittest

from post_script import ROOT, figures, run as run_script

SCRIPT = os.path.join(ROOT, "benches", "residue_post.py")
CASES = os.path.join(ROOT, "tests", "cases", "residue")

LSB = 2.0 / 1024
LEVELS = [-0.947, -0.781, -0.602, -0.433, -0.251, -0.069, 0.118, 0.287, 0.466, 0.659, 0.941]


def ideal_code(level):
    return min(1023, max(0, math.floor(level / LSB + 512)))


def dac_voltage(code):
    return (2 * (code >> 1) - 511) * LSB


def ideal_residue(level, code=None):
    return level - dac_voltage(ideal_code(level) if code is None else code)


def run(*arguments, folder=None):
    return run_script(SCRIPT, *arguments, folder=folder)


class Measures(unittest.TestCase):

    def measure_rows(self, rows):
        """rows of (level, residue) at the ideal code, or (level, code, residue)."""
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "residue_levels.txt")
            with open(path, "w", encoding="ascii") as handle:
                handle.write("# level_v code residue_v\n")
                for row in rows:
                    level, code, residue = row if len(row) == 3 else (row[0], ideal_code(row[0]), row[1])
                    handle.write(f"{level!r} {code} {residue!r}\n")
            result = run(folder=folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")
        return figures(result)

    def test_ideal_quantizer_reads_zero(self):
        # The ideal residue alone swings by +-1/2 LSB with the parity of the code.
        swings = [ideal_residue(level) / LSB for level in LEVELS]
        self.assertGreater(max(swings) - min(swings), 0.8)
        values = self.measure_rows([(level, ideal_residue(level)) for level in LEVELS])
        self.assertAlmostEqual(values["residue_error_lsb"], 0.0, delta=1e-6)
        self.assertAlmostEqual(values["residue_gain_pct"], 0.0, delta=1e-6)
        self.assertEqual(values["residue_levels"], len(LEVELS))

    def test_known_cubic_both_orders(self):
        # Error 4 mV/V3 times v cubed. The end-point line through +-0.9 V has a
        # slope of 3.24 mV/V, so -0.5 V sits 1.12 mV above it (0.57344 LSB) and
        # 0.6 V sits 1.08 mV below it.
        levels = [-0.9, -0.5, 0.2, 0.6, 0.9]
        rows = [(level, ideal_residue(level) + 0.004 * level ** 3) for level in levels]
        for order in (rows, rows[::-1]):
            with self.subTest(first=order[0][0]):
                values = self.measure_rows(order)
                self.assertAlmostEqual(values["residue_error_lsb"], 0.00112 / LSB, delta=1e-6)
                self.assertAlmostEqual(values["residue_gain_pct"], 0.324, delta=1e-6)

    def test_worst_deviation_of_either_sign(self):
        # 0.3 LSB down at -0.2 V and 0.5 LSB up at 0.4 V, then the other way round
        for low, high in ((-0.3, 0.5), (0.5, -0.3)):
            with self.subTest(low=low, high=high):
                rows = [(-0.9, ideal_residue(-0.9)), (-0.2, ideal_residue(-0.2) + low * LSB),
                        (0.4, ideal_residue(0.4) + high * LSB), (0.9, ideal_residue(0.9))]
                values = self.measure_rows(rows)
                self.assertAlmostEqual(values["residue_error_lsb"], 0.5, delta=1e-6)

    def test_balanced_codes_known_answer(self):
        # A gain error of 3.5 % takes the balanced codes 17 codes off the ideal
        # ones at 0.95 V. Less the ideal residue of each code used, the plates
        # below read -16.3, -7.1, 5.8 and 17.2 LSB, whose end-point line passes
        # 0.4974 LSB above the one at -0.4 V with a slope of 3.4437 %.
        levels = [-0.95, -0.4, 0.3, 0.95]
        codes = [8, 300, 670, 1015]
        self.assertEqual([ideal_code(level) for level in levels], [25, 307, 665, 998])
        plates = [0.3 * LSB, -0.9 * LSB, 0.4 * LSB, 0.6 * LSB]
        rows = list(zip(levels, codes, plates))
        for order in (rows, rows[::-1]):
            with self.subTest(first=order[0][0]):
                values = self.measure_rows(order)
                self.assertAlmostEqual(values["residue_error_lsb"], 0.4973684, delta=1e-6)
                self.assertAlmostEqual(values["residue_gain_pct"], 3.4436678, delta=1e-6)
                self.assertAlmostEqual(values["balance_error_lsb"], 0.9, delta=1e-6)

    def test_balance_error_of_either_sign(self):
        for low, high in ((-1.2, 0.7), (0.7, -1.2)):
            with self.subTest(low=low, high=high):
                rows = [(-0.9, ideal_residue(-0.9) + low * LSB), (0.0, ideal_residue(0.0)),
                        (0.9, ideal_residue(0.9) + high * LSB)]
                values = self.measure_rows(rows)
                expected = max(abs(residue) for _, residue in rows) / LSB
                self.assertAlmostEqual(values["balance_error_lsb"], expected, delta=1e-6)

    def test_straight_line_reads_zero(self):
        rows = [(level, ideal_residue(level) + 0.001 + 0.03 * level) for level in LEVELS]
        values = self.measure_rows(rows)
        self.assertAlmostEqual(values["residue_error_lsb"], 0.0, delta=1e-6)
        self.assertAlmostEqual(values["residue_gain_pct"], 3.0, delta=1e-6)


class Refusals(unittest.TestCase):

    def test_bad_files_fail(self):
        for name in ("garbled_number.txt", "missing_field.txt", "wrong_code.txt", "code_out_of_range.txt",
                     "failed_frame.txt",
                     "repeated_level.txt", "two_levels.txt", "empty.txt", "not_finite.txt"):
            with self.subTest(name=name):
                result = run(os.path.join(CASES, name))
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")
                self.assertIn("residue_post:", result.stderr)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run(folder=folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_no_folder_fails(self):
        result = run()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_DIR", result.stderr)


if __name__ == "__main__":
    unittest.main()
