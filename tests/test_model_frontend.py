import math
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_frontend as front  # noqa: E402

REFERENCES = {"vrefp": 1.4, "vcm": 0.9, "vrefn": 0.4}
STEP = {1: 0.5, 0: -0.5}


def measures(weights_p, weights_n, cap=10e-12, settle=1e-3, tau_p=lambda v: 2e-9 + v * 1e-9,
             tau_n=lambda v: 3e-9, term=lambda v: 0.0, gain=1.035):
    """The deck's measures for a front end with the given behaviour. Each level's
    code is its ideal code at gain times the level, as a balanced one would be."""
    values = {}
    moved = front.CHARGE_CURRENT * front.CHARGE_TIME / cap
    ups = front.capacitor_ups(front.WEIGHTS_CODE)
    for side, weights in (("p", weights_p), ("n", weights_n)):
        values[f"charge_before_{side}"] = 0.9
        values[f"charge_after_{side}"] = 0.9 + moved
        top = 0.9 + moved
        for bit in range(front.BITS - 1, -1, -1):
            up = ups[bit] if side == "n" else 1 - ups[bit]
            step = weights[bit] * STEP[up]
            values[f"before_{side}{bit}"] = top
            values[f"latch_{side}{bit}"] = top + step * (1 - settle)
            top += step
            values[f"after_{side}{bit}"] = top
    for index, level in enumerate(front.LEVELS):
        values[f"sampled{index}"] = level
        code = front.ideal_code(level * gain)
        values[f"code{index}"] = float(code)
        array = sum(weights_p[bit] * STEP[1 - up] - weights_n[bit] * STEP[up]
                    for bit, up in enumerate(front.capacitor_ups(code)))
        values[f"residue{index}"] = level + term(level) + array
    for index, level in enumerate(front.TAU_LEVELS):
        held = level + front.STEP / 2
        values[f"tau_level_p{index}"] = 0.9 + held / 2
        values[f"tau_level_n{index}"] = 0.9 - held / 2
        values[f"tau_p{index}"] = tau_p(0.9 + held / 2)
        values[f"tau_n{index}"] = tau_n(0.9 - held / 2)
    return values


BINARY = [2 ** bit / 512 * 0.97 for bit in range(front.BITS)]
SKEWED = [weight * (1.0 + 0.002 * bit) for bit, weight in enumerate(BINARY)]


class Parameters(unittest.TestCase):
    def test_known_front_end(self):
        result = front.parameters(measures(BINARY, SKEWED, term=lambda v: 3e-3 * v), REFERENCES)
        for bit in range(front.BITS):
            self.assertAlmostEqual(result["weight"]["p"][bit], BINARY[bit], places=12)
            self.assertAlmostEqual(result["weight"]["n"][bit], SKEWED[bit], places=12)
            self.assertAlmostEqual(result["settle"]["p"][bit], 1e-3, places=9)
        self.assertAlmostEqual(result["cap_p"], 10e-12, delta=1e-18)
        for level, value in result["residue"]:
            self.assertAlmostEqual(value, 3e-3 * level, places=12)
        levels = [level for level, _ in result["tau_p"]]
        self.assertEqual(levels, sorted(levels))
        self.assertEqual(len(levels), 11)
        self.assertAlmostEqual(levels[0], 0.4025, places=12)
        self.assertAlmostEqual(levels[-1], 1.4025, places=12)
        for level, tau in result["tau_p"]:
            self.assertAlmostEqual(tau, 2e-9 + level * 1e-9, places=18)

    def test_residue_sign_and_sides_are_kept_apart(self):
        result = front.parameters(measures(SKEWED, BINARY, term=lambda v: -2e-3), REFERENCES)
        self.assertAlmostEqual(result["weight"]["p"][8], SKEWED[8], places=12)
        self.assertTrue(all(abs(value + 2e-3) < 1e-12 for _, value in result["residue"]))

    def test_residue_term_takes_the_picked_code(self):
        # A code 16 codes off changes the array by 16 LSB, which must not reach the term
        for gain in (1.0, 1.035):
            with self.subTest(gain=gain):
                result = front.parameters(measures(BINARY, BINARY, term=lambda v: 1e-3, gain=gain), REFERENCES)
                self.assertTrue(all(abs(value - 1e-3) < 1e-12 for _, value in result["residue"]))

    def test_balance_error_is_the_worst_plate_difference(self):
        for worst in (3, 5):
            with self.subTest(level=worst):
                values = measures(BINARY, BINARY)
                for index in range(len(front.LEVELS)):
                    values[f"residue{index}"] = 0.5 * front.LSB * (-1) ** index
                values[f"residue{worst}"] = -1.25 * front.LSB
                result = front.parameters(values, REFERENCES)
                self.assertAlmostEqual(result["balance_error_lsb"], 1.25, places=9)

    def test_a_wrong_code_fails(self):
        for code in (1.5, -2.0, 1024.0, front.ideal_code(front.LEVELS[4]) + 65.0):
            with self.subTest(code=code):
                values = measures(BINARY, BINARY)
                values["code4"] = code
                with self.assertRaises(front.FrontEndError):
                    front.parameters(values, REFERENCES)

    def test_a_capacitor_that_moves_nothing_is_kept(self):
        weights = list(BINARY)
        weights[5] = 0.0
        result = front.parameters(measures(weights, weights), REFERENCES)
        self.assertEqual(result["weight"]["p"][5], 0.0)

    def test_nonsense_fails(self):
        for change in (("after_p8", 5.0), ("charge_after_n", 0.8), ("tau_n3", -1e-9), ("tau_p0", 1e-6)):
            values = measures(BINARY, BINARY)
            values[change[0]] = change[1]
            with self.assertRaises(front.FrontEndError, msg=change[0]):
                front.parameters(values, REFERENCES)

    def test_missing_or_repeated_measure_fails(self):
        lines = [f"{name} = {value!r}" for name, value in measures(BINARY, BINARY).items()]
        self.assertEqual(len(front.figures(lines, front.measure_names())), len(front.measure_names()))
        for broken in ([line for line in lines if not line.startswith("residue3 ")],
                       [line for line in lines if not line.startswith("code5 ")], lines + lines[:1]):
            with self.assertRaises(front.SpiceError):
                front.figures(broken, front.measure_names())


if __name__ == "__main__":
    unittest.main()
