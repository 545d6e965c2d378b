import importlib.util
import math
import os
import shutil
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
specification = importlib.util.spec_from_file_location("datasheet", os.path.join(ROOT, "doc", "datasheet.py"))
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)

LEVELS = (-0.930664, -0.670898, -0.411133, -0.125977, 0.133789, 0.391602, 0.678711, 0.934570)


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)


def run_folder(folder):
    """A signoff run folder with the few files the curves read."""
    for corner in datasheet.CORNERS:
        lines = ["# level_v dither_lsb code"]
        for level in LEVELS:
            for dither in (-0.375, -0.125, 0.125, 0.375):
                code = math.floor((level + dither * 2 / 1024) * 512 * 1.03 + 512)
                lines.append(f"{level} {dither} {code}")
        write(os.path.join(folder, "spec", "convert", corner, "convert_codes.txt"), "\n".join(lines) + "\n")
    for sample, sndr in ((1, 60.2), (2, 59.1)):
        run = os.path.join(folder, "spec", "model", f"tt_sample_{sample}")
        write(os.path.join(run, "command.log"), f"sndr_db = {sndr}\n")
        write(os.path.join(run, "spectrum.txt"),
              "# bin dbfs\n" + "".join(f"{index} {-100.0 if index != 2047 else -0.5}\n" for index in range(2049)))
    for sample, offset in enumerate((1.2, -0.4, 2.1, -1.7), start=1):
        write(os.path.join(folder, "spec", "comparator_offset", f"tt_sample_{sample}", "run.log"),
              f"offset_mv = {offset}\n")


class Curves(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="datasheet_test_")
        self.addCleanup(shutil.rmtree, self.folder)
        self.output = os.path.join(self.folder, "out")
        os.makedirs(self.output)

    def test_curves_are_drawn(self):
        run_folder(self.folder)
        self.assertEqual(datasheet.main([self.folder, self.output, "--plots-only"]), 0)
        for name in ("inl.png", "spectrum.png", "offset.png"):
            self.assertGreater(os.path.getsize(os.path.join(self.output, name)), 1000)

    def test_worst_model_run_is_picked(self):
        run_folder(self.folder)
        runs = datasheet.model_runs(self.folder)
        self.assertEqual([round(sndr, 1) for sndr, _ in runs], [59.1, 60.2])
        self.assertTrue(runs[0][1].endswith("tt_sample_2"))

    def test_missing_run_fails(self):
        self.assertEqual(datasheet.main([os.path.join(self.folder, "none"), self.output, "--plots-only"]), 1)

    def test_missing_offset_figure_fails(self):
        run_folder(self.folder)
        write(os.path.join(self.folder, "spec", "comparator_offset", "tt_sample_2", "run.log"), "no figure\n")
        self.assertEqual(datasheet.main([self.folder, self.output, "--plots-only"]), 1)


class Table(unittest.TestCase):
    def test_row_source_overrides_bench_source(self):
        folder = tempfile.mkdtemp(prefix="datasheet_test_")
        self.addCleanup(shutil.rmtree, folder)
        write(os.path.join(folder, "spec", "values.csv"),
              "row,where,value,unit,netlist\n"
              "hold_drift,tt,0.003,LSB,\n"
              "sampler_hd3,ss_cold,-66.96,dBc,\n")
        lines = datasheet.results_table(folder, os.path.join(ROOT, "signoff", "jurvane.toml"))
        self.assertTrue(lines[2].startswith("| hold_drift |"))
        self.assertTrue(lines[2].endswith("| extracted sampler, drivers and array |"))
        self.assertTrue(lines[3].startswith("| sampler_hd3 |"))
        self.assertIn("| -66.96 |", lines[3])
        self.assertTrue(lines[3].endswith("| time constant alone, from the extracted sampler, drivers and array |"))


if __name__ == "__main__":
    unittest.main()
