import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import sigma_bounds  # noqa: E402

SCRIPT = os.path.join(ROOT, "tools", "sigma_bounds.py")
CASES = os.path.join(ROOT, "tests", "cases", "sigma_bounds")


def run(case, samples=5):
    return subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case), "--figure", "offset_mv",
                           "--samples", str(samples)], capture_output=True, text=True)


class Quantiles(unittest.TestCase):

    def test_tables(self):
        # chi-square quantiles from printed tables
        for probability, freedom, expected in [(0.025, 4, 0.4844), (0.975, 4, 11.143), (0.05, 29, 17.708),
                                               (0.025, 199, 161.826), (0.975, 199, 239.960)]:
            self.assertAlmostEqual(sigma_bounds.chi2_quantile(probability, freedom), expected, delta=expected * 2e-4)

    def test_nonsense(self):
        for probability, freedom in [(0, 4), (1, 4), (0.5, 0)]:
            with self.assertRaises(sigma_bounds.BoundsError):
                sigma_bounds.chi2_quantile(probability, freedom)


class Bounds(unittest.TestCase):

    def test_known_answer(self):
        mean, sigma, low, high = sigma_bounds.sigma_bounds([1, 2, 3, 4, 5])
        self.assertAlmostEqual(mean, 3.0)
        self.assertAlmostEqual(sigma, 1.58114, places=5)
        self.assertAlmostEqual(low, 0.9473, places=3)
        self.assertAlmostEqual(high, 4.5433, places=3)

    def test_run_folder(self):
        result = run("five")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("5 samples, mean 3.0000, sigma 1.5811, 95 % bounds 0.947", result.stdout)

    def test_bad_runs_fail(self):
        for case in ["garbled", "missing", "repeated", "not_finite"]:
            result = run(case)
            self.assertEqual(result.returncode, 1, case)
            self.assertIn("sigma_bounds:", result.stderr)

    def test_wrong_count_fails(self):
        self.assertEqual(run("five", samples=200).returncode, 1)


if __name__ == "__main__":
    unittest.main()
