import importlib.util
import math
import os
import tempfile
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
specification = importlib.util.spec_from_file_location("spectrum", os.path.join(ROOT, "benches", "spectrum.py"))
spectrum = importlib.util.module_from_spec(specification)
specification.loader.exec_module(spectrum)

POINTS = 4096
BIN = 2047
BACKOFF_DB = -0.5


def quantized(bin_=BIN, third_dbc=None, phase=0.3):
    index = numpy.arange(POINTS)
    amplitude = 512 * 10 ** (BACKOFF_DB / 20)
    angle = 2 * math.pi * bin_ * index / POINTS + phase
    wave = amplitude * numpy.sin(angle)
    if third_dbc is not None:
        wave += amplitude * 10 ** (third_dbc / 20) * numpy.sin(3 * angle)
    return numpy.clip(numpy.floor(wave + 512), 0, 1023)


class Analyse(unittest.TestCase):
    def test_ideal_quantizer(self):
        values = spectrum.analyse(quantized(), BIN)
        self.assertAlmostEqual(values["sndr_db"], 6.02 * 10 + 1.76 + BACKOFF_DB, delta=0.3)
        self.assertAlmostEqual(values["enob"], (values["sndr_db"] - 1.76) / 6.02, places=9)
        self.assertAlmostEqual(values["signal_dbfs"], BACKOFF_DB, delta=0.05)

    def test_third_harmonic_sets_sfdr(self):
        for third_dbc in (-50.0, -40.0):
            values = spectrum.analyse(quantized(third_dbc=third_dbc), BIN)
            self.assertAlmostEqual(values["sfdr_db"], -third_dbc, delta=0.5)
            self.assertLess(values["sndr_db"], -third_dbc + 0.1)

    def test_code_margins_in_both_orders(self):
        codes = quantized()
        codes[5] = 3
        codes[9] = 1019
        values = spectrum.analyse(codes, BIN)
        self.assertEqual(values["low_code_margin"], 3)
        self.assertEqual(values["high_code_margin"], 4)
        codes = quantized()
        codes[5] = 1022
        codes[9] = 7
        values = spectrum.analyse(codes, BIN)
        self.assertEqual(values["low_code_margin"], 7)
        self.assertEqual(values["high_code_margin"], 1)

    def test_tone_off_its_bin_fails(self):
        for bin_ in (BIN + 0.3, BIN - 0.05):
            with self.assertRaisesRegex(spectrum.SpectrumError, "coherent|largest"):
                spectrum.analyse(quantized(bin_=bin_), BIN)

    def test_wrong_bin_fails(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.analyse(quantized(bin_=2045), BIN)
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.analyse(quantized(bin_=2048), 2048)


class ReadCodes(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_codes(self):
        path = self.write("0\n1023\n512\n7\n")
        self.assertEqual(list(spectrum.read_codes(path, 4)), [0, 1023, 512, 7])

    def test_missing_file_fails(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.read_codes("/nonexistent/codes.txt", 4)

    def test_garbled_or_short_fails(self):
        for text in ("0\n1\n2\n", "0\n1\nx\n3\n", "0\n1\n1024\n3\n", "0\n-1\n2\n3\n", "0 1 2 3 4\n"):
            with self.assertRaises(spectrum.SpectrumError, msg=text):
                spectrum.read_codes(self.write(text), 4)


if __name__ == "__main__":
    unittest.main()
