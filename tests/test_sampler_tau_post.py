import math
import os
import tempfile
import unittest

from post_script import ROOT, figures, run as run_script

SCRIPT = os.path.join(ROOT, "benches", "sampler_tau_post.py")
LEVELS = [0.4 + 0.1 * index for index in range(11)]
OMEGA = 2 * math.pi * 484e3
AMPLITUDE = 0.472


def write(folder, lines):
    path = os.path.join(folder, "sampler_tau.txt")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("# level_v tau_ns\n")
        for line in lines:
            handle.write(line + "\n")
    return path


def measure(taus):
    with tempfile.TemporaryDirectory() as folder:
        write(folder, [f"{level:.6e} {tau:.9e}" for level, tau in zip(LEVELS, taus)])
        result = run_script(SCRIPT, folder=folder)
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    return figures(result)


def refused(lines):
    with tempfile.TemporaryDirectory() as folder:
        write(folder, lines)
        return run_script(SCRIPT, folder=folder)


def quadratic(curvature, slope=0.0):
    return [1.0 + curvature * (level - 0.9) ** 2 + slope * (level - 0.9) for level in LEVELS]


class Measures(unittest.TestCase):

    def test_quadratic_even_part(self):
        values = measure(quadratic(2.0))
        self.assertAlmostEqual(values["tau_even_spread_ns"], 0.5, places=6)
        expected = 20 * math.log10(OMEGA * 2.0 * AMPLITUDE ** 2 * 1e-9 / 4)
        self.assertAlmostEqual(values["tau_hd3_dbc"], expected, delta=0.2)

    def test_twice_the_curvature_is_six_db_more(self):
        once = measure(quadratic(1.0))["tau_hd3_dbc"]
        twice = measure(quadratic(2.0))["tau_hd3_dbc"]
        self.assertAlmostEqual(twice - once, 20 * math.log10(2), delta=0.05)

    def test_odd_part_is_ignored(self):
        even = measure(quadratic(2.0))
        tilted = measure(quadratic(2.0, slope=1.6))
        self.assertAlmostEqual(tilted["tau_even_spread_ns"], even["tau_even_spread_ns"], places=6)
        self.assertAlmostEqual(tilted["tau_hd3_dbc"], even["tau_hd3_dbc"], places=3)

    def test_peak_on_either_side(self):
        bump = [1.0] * 11
        bump[6] = 2.0
        bump[9] = 0.2
        mirrored = list(reversed(bump))
        for taus in (bump, mirrored):
            values = measure(taus)
            self.assertAlmostEqual(values["tau_even_spread_ns"], 0.9, places=6)

    def test_flat_time_constant(self):
        values = measure([1.3] * 11)
        self.assertAlmostEqual(values["tau_even_spread_ns"], 0.0, places=9)
        self.assertEqual(values["tau_hd3_dbc"], -300.0)


class Refusals(unittest.TestCase):

    def good_lines(self):
        return [f"{level:.3f} 1.0" for level in LEVELS]

    def test_missing_level(self):
        self.assertNotEqual(refused(self.good_lines()[:-1]).returncode, 0)

    def test_level_off_the_grid(self):
        lines = self.good_lines()
        lines[3] = "0.75 1.0"
        self.assertNotEqual(refused(lines).returncode, 0)

    def test_repeated_level(self):
        lines = self.good_lines() + ["0.9 1.0"]
        self.assertNotEqual(refused(lines).returncode, 0)

    def test_garbled_number(self):
        lines = self.good_lines()
        lines[5] = "0.9 1.0x"
        self.assertNotEqual(refused(lines).returncode, 0)

    def test_not_positive(self):
        lines = self.good_lines()
        lines[2] = "0.6 -0.1"
        self.assertNotEqual(refused(lines).returncode, 0)

    def test_failed_measure(self):
        lines = self.good_lines()[:4] + ["failed time-constant measure"]
        result = refused(lines)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result), {})

    def test_empty_file(self):
        self.assertNotEqual(refused([]).returncode, 0)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_script(SCRIPT, folder=folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result), {})

    def test_no_folder(self):
        self.assertNotEqual(run_script(SCRIPT).returncode, 0)


if __name__ == "__main__":
    unittest.main()
