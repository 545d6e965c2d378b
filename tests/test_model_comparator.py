import importlib.util
import math
import os
import re
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "model_comparator.py")
FAKE = os.path.join(ROOT, "tests", "fake_ngspice_model.py")
CASES = os.path.join(ROOT, "tests", "cases", "model_comparator")
HEADER = os.path.join(CASES, "header.spice")
NETLIST = os.path.join(CASES, "cells.spice")

specification = importlib.util.spec_from_file_location("model_comparator", SCRIPT)
model = importlib.util.module_from_spec(specification)
specification.loader.exec_module(model)

BOLTZMANN = 1.380649e-23


def run_case(case):
    """characterise() against the fake ngspice, which prints the case's stored logs."""
    saved = {name: os.environ.get(name) for name in ("NGSPICE", "MODEL_COMPARATOR_CASE")}
    os.environ["NGSPICE"] = f"{sys.executable} {FAKE}"
    os.environ["MODEL_COMPARATOR_CASE"] = os.path.join(CASES, case)
    try:
        with tempfile.TemporaryDirectory() as folder:
            return model.characterise(folder, HEADER, NETLIST)
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def decision_values(**changes):
    values = {
        "supply_v": 1.8, "offset_low_v": -1e-3, "offset_high_v": -1e-3 + 0.04 / 4096,
        "overdrive_rise_s": 0.7e-9, "overdrive_fall_s": 0.9e-9,
        "small_rise_s": 0.95e-9, "small_fall_s": 1.05e-9,
        "floor_rise_s": 0.6e-9, "floor_fall_s": 0.7e-9,
    }
    for index, sign in enumerate(model.DRIVE_SIGNS):
        values[f"level_{index}"] = 1.8 if sign > 0 else 0.0
    values.update(changes)
    return values


class Regeneration(unittest.TestCase):

    def test_known_time_constant(self):
        # 50 ps over ln(1 mV / 20 uV) = 3.912 gives 195.6 ps between the two decisions
        self.assertAlmostEqual(model.regeneration(0.8e-9, 0.8e-9 + 195.601e-12, 1e-3, 20e-6), 50e-12, delta=0.01e-12)
        self.assertAlmostEqual(model.regeneration(1e-9, 1.1e-9, 1e-3, 1e-4), 43.43e-12, delta=0.01e-12)
        self.assertEqual((model.OVERDRIVE_V, model.SMALL_OVERDRIVE_V), (1e-3, 1e-4))
        self.assertAlmostEqual(model.regeneration(1e-9, 1.1e-9), 43.43e-12, delta=0.01e-12)

    def test_faster_small_decision_fails(self):
        with self.assertRaises(model.ModelError):
            model.regeneration(0.9e-9, 0.8e-9)
        with self.assertRaises(model.ModelError):
            model.regeneration(0.9e-9, 0.9e-9)

    def test_overdrives_out_of_order_fail(self):
        with self.assertRaises(model.ModelError):
            model.regeneration(0.8e-9, 0.9e-9, 20e-6, 1e-3)

    def test_means_of_both_signs(self):
        result = model.decision_figures(decision_values())
        self.assertAlmostEqual(result["decision_time"], 0.8e-9, delta=1e-15)
        self.assertAlmostEqual(result["decision_floor"], 0.65e-9, delta=1e-15)
        self.assertAlmostEqual(result["regeneration"], 86.86e-12, delta=0.01e-12)
        self.assertAlmostEqual(result["offset"], -1e-3 + 0.02 / 4096, delta=1e-12)
        swapped = model.decision_figures(decision_values(
            overdrive_rise_s=0.9e-9, overdrive_fall_s=0.7e-9, small_rise_s=1.05e-9, small_fall_s=0.95e-9,
            floor_rise_s=0.7e-9, floor_fall_s=0.6e-9,
        ))
        self.assertEqual(swapped, result)


class Checks(unittest.TestCase):

    def test_every_wrong_sign_fails(self):
        for index, sign in enumerate(model.DRIVE_SIGNS):
            with self.subTest(decision=index):
                with self.assertRaisesRegex(model.ModelError, f"decision {index} "):
                    model.decision_figures(decision_values(**{f"level_{index}": 0.0 if sign > 0 else 1.8}))

    def test_level_between_rails_fails(self):
        with self.assertRaises(model.ModelError):
            model.decision_figures(decision_values(level_1=0.9))

    def test_offset_at_window_edge_fails(self):
        width = 0.04 / 4096
        for low, high in ((-0.02, -0.02 + width), (0.02 - width, 0.02), (0.0, 2 * width)):
            with self.subTest(low=low, high=high):
                with self.assertRaises(model.ModelError):
                    model.decision_figures(decision_values(offset_low_v=low, offset_high_v=high))

    def test_decision_outside_high_half_fails(self):
        for value in (-0.1e-9, 0.0, 32e-9):
            with self.subTest(value=value):
                with self.assertRaises(model.ModelError):
                    model.decision_figures(decision_values(floor_rise_s=value))


class Noise(unittest.TestCase):

    def values(self, **changes):
        # gamma of 1 at gm 1 mS and 300 K, integration gain 3, input gain 30
        gate_density = 4e-9
        node_density = 2 * math.sqrt(8 * BOLTZMANN * 300 / 1e-3 + gate_density**2)
        values = {
            "kelvin": 300.0, "preamp_gain": 10.0, "preamp_output_noise_v": 1e-3,
            "node_capacitance_f": 10e-15, "node_capacitance_high_f": 10.1e-15, "node_admittance_s": 0.5e-3,
            "pair_transfer": 2.0, "node_density": node_density, "gate_density": gate_density,
            "plus_peak_v": 0.03, "plus_gate_v": 0.01, "minus_peak_v": -0.03, "minus_gate_v": -0.01,
        }
        values.update(changes)
        return values

    def test_known_answer(self):
        # preamplifier 100 uV, latch sqrt(2kT/C * 7)/30 = 80.27 uV
        result = model.noise_figures(self.values())
        self.assertAlmostEqual(result["preamp_noise"], 100e-6, delta=1e-9)
        self.assertAlmostEqual(result["latch_noise"], 80.27e-6, delta=0.01e-6)
        self.assertAlmostEqual(result["noise"], 128.23e-6, delta=0.01e-6)

    def test_swapped_transients_fail(self):
        with self.assertRaises(model.ModelError):
            model.noise_figures(self.values(plus_peak_v=-0.03, minus_peak_v=0.03, plus_gate_v=-0.01, minus_gate_v=0.01))

    def test_unphysical_figures_fail(self):
        for changes in (
            {"node_capacitance_high_f": 13e-15}, {"node_capacitance_f": -10e-15}, {"gate_density": 1e-7},
            {"kelvin": 27.0}, {"preamp_gain": 0.5}, {"pair_transfer": 0.0},
        ):
            with self.subTest(changes=changes):
                with self.assertRaises(model.ModelError):
                    model.noise_figures(self.values(**changes))


class Decks(unittest.TestCase):

    def test_header_and_cells_come_first(self):
        for template in (model.DECISIONS_DECK, model.NOISE_DECK):
            with self.subTest(deck=os.path.basename(template)):
                text = model.deck(template, "/run/header.spice", "/run/cells.spice", {"input_step": 1e-3})
                lines = text.split("\n")
                self.assertTrue(lines[0].startswith("* comparator "))
                self.assertEqual(lines[1:4], ['.include "/run/header.spice"', '.include "/run/cells.spice"', ".param input_step=0.001"])
                self.assertEqual(text.rstrip().split("\n")[-1], ".end")

    def test_no_corner_parameter_or_klu_of_their_own(self):
        for template in (model.DECISIONS_DECK, model.NOISE_DECK):
            with open(template, encoding="utf-8") as handle:
                text = handle.read().lower()
            with self.subTest(deck=os.path.basename(template)):
                self.assertIsNone(re.search(r"^\s*\.param\b.*\b(vdd|vrefp|vcm|vrefn|ibias)\s*=", text, re.M))
                self.assertIsNone(re.search(r"^\s*\.options?\b.*\bklu\b", text, re.M))
                self.assertNotIn(".include", text)


class Runs(unittest.TestCase):

    def test_known_answer(self):
        result = run_case("good")
        self.assertEqual(set(result), {"offset", "noise", "decision_time", "regeneration", "decision_floor"})
        self.assertAlmostEqual(result["offset"], 0.5126953e-3, delta=1e-9)
        self.assertAlmostEqual(result["decision_time"], 0.8e-9, delta=1e-15)
        self.assertAlmostEqual(result["regeneration"], 50e-12, delta=0.01e-12)
        self.assertAlmostEqual(result["decision_floor"], 0.65e-9, delta=1e-15)
        self.assertAlmostEqual(result["noise"], 128.23e-6, delta=0.01e-6)

    def test_bad_runs_fail(self):
        for case, message in (
            ("wrong_sign", "decision 6 "),
            ("missing", "no small_rise_s"),
            ("garbled", "no small_rise_s"),
            ("failed_measure", "out of interval"),
            ("window_edge", "offset bracket"),
            ("crash", "exited with 1"),
            ("noise_missing", "no gate_density"),
        ):
            with self.subTest(case=case):
                with self.assertRaisesRegex(model.SpiceError, message):
                    run_case(case)

    def test_missing_header_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(model.ModelError, "does not exist"):
                model.characterise(folder, os.path.join(folder, "header.spice"), NETLIST)


if __name__ == "__main__":
    unittest.main()
