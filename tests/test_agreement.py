import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import agreement  # noqa: E402

VDD = 1.8


def line(index, code, valid=VDD, middle=None):
    levels = [VDD * ((code >> bit) & 1) for bit in agreement.BITS]
    if middle is not None:
        levels[middle] = VDD / 2
    return f"conversion{index} {valid} " + " ".join(f"{level:g}" for level in levels)


CODES = [18, 156, 293, 445, 583, 719, 871, 1007]


class TransistorCodes(unittest.TestCase):
    def test_codes_in_either_order(self):
        lines = [line(index, code) for index, code in enumerate(CODES)]
        self.assertEqual(agreement.transistor_codes(lines, VDD), CODES)
        self.assertEqual(agreement.transistor_codes(list(reversed(lines)), VDD), CODES)

    def test_level_between_the_rails_fails(self):
        lines = [line(index, code, middle=3 if index == 5 else None) for index, code in enumerate(CODES)]
        with self.assertRaisesRegex(agreement.AgreementError, "conversion 5"):
            agreement.transistor_codes(lines, VDD)

    def test_low_valid_missing_repeated_or_garbled_fails(self):
        good = [line(index, code) for index, code in enumerate(CODES)]
        cases = [
            good[:-1],
            good + [good[2]],
            [line(0, 18, valid=0.2)] + good[1:],
            good[:-1] + ["conversion7 1.8 1.8 x"],
            good[:-1] + [good[-1].rsplit(" ", 1)[0]],
        ]
        for lines in cases:
            with self.assertRaises(agreement.AgreementError):
                agreement.transistor_codes(lines, VDD)


if __name__ == "__main__":
    unittest.main()
