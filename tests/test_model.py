import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
import spectrum  # noqa: E402

IDEAL = os.path.join(ROOT, "tests", "cases", "model", "ideal.params")
LSB = 2.0 / 1024

# Each a quarter LSB from a transition, both ends, beyond them and the carries
LEVELS = [-1.2, -1.0 + 0.25 * LSB, -0.5 - 0.25 * LSB, -0.25 * LSB, 0.25 * LSB,
          0.5 + 0.25 * LSB, 0.3377, 1.0 - 0.75 * LSB, 1.3]


def ideal_code(volts):
    return min(1023, max(0, math.floor(volts / LSB + 512)))


def ideal_lines():
    with open(IDEAL, encoding="ascii") as handle:
        return handle.read().splitlines()


class ModelRun(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="model_test_")

    def parameters(self, lines):
        path = os.path.join(self.folder, "test.params")
        with open(path, "w", encoding="ascii") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def convert(self, lines, levels=LEVELS):
        levels_path = os.path.join(self.folder, "levels.txt")
        with open(levels_path, "w", encoding="ascii") as handle:
            handle.write("\n".join(repr(level) for level in levels) + "\n")
        codes = os.path.join(self.folder, "codes.txt")
        model.run_model(self.folder, self.parameters(lines), codes, [f"+levels={levels_path}", "+no_noise"])
        return [int(code) for code in spectrum.read_codes(codes, len(levels))]

    def replaced(self, name, value):
        return [f"{name} {value}" if line.split()[:1] == [name] else line for line in ideal_lines()]

    def test_ideal_levels(self):
        self.assertEqual(self.convert(ideal_lines()), [ideal_code(level) for level in LEVELS])

    def test_offset_moves_the_transitions(self):
        # offset is where the decision turns to 1, so a positive one lowers the codes
        codes = self.convert(self.replaced("offset", 3 * LSB))
        self.assertEqual(codes, [ideal_code(level - 3 * LSB) for level in LEVELS])
        codes = self.convert(self.replaced("offset", -5 * LSB))
        self.assertEqual(codes, [ideal_code(level + 5 * LSB) for level in LEVELS])

    def test_residue_term_adds_to_the_held_input(self):
        lines = [line for line in ideal_lines() if not line.startswith("residue")]
        lines += ["residue -1.0 0.0", f"residue 1.0 {8 * LSB!r}"]
        codes = self.convert(lines)
        expected = [ideal_code(level + 4 * LSB * (max(-1.0, min(1.0, level)) + 1.0)) for level in LEVELS]
        self.assertEqual(codes, expected)

    def test_coherent_sine(self):
        codes = os.path.join(self.folder, "sine.txt")
        model.run_model(self.folder, self.parameters(ideal_lines()), codes,
                        ["+points=1024", "+bin=511", "+dbfs=-0.5", "+no_noise"])
        values = spectrum.analyse(spectrum.read_codes(codes, 1024), 511)
        self.assertAlmostEqual(values["sndr_db"], 61.46, delta=0.3)

    def test_missing_repeated_or_garbled_parameters_fail(self):
        lines = ideal_lines()
        cases = [
            [line for line in lines if not line.startswith("noise")],
            [line for line in lines if not line.startswith("weight_n 3")],
            lines + ["offset 0"],
            lines + ["unknown_name 1"],
            self.replaced("cap_p", "1e-12 extra"),
            self.replaced("vcm", "x"),
            [line for line in lines if not line.startswith("tau_p")],
            lines + ["tau_n 0.4 2e-9"],
        ]
        for case in cases:
            with self.assertRaises(model.ModelError):
                self.convert(case, [0.0])

    def test_missing_parameter_file_fails(self):
        with self.assertRaises(model.ModelError):
            model.run_model(self.folder, os.path.join(self.folder, "none.params"),
                            os.path.join(self.folder, "codes.txt"), ["+no_noise"])


if __name__ == "__main__":
    unittest.main()
