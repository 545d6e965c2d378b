import os
import shutil
import subprocess
import tempfile
import unittest

from post_script import ROOT, figures

SCRIPT = os.path.join(ROOT, "benches", "logic_reset.sh")
CASES = os.path.join(ROOT, "tests", "cases", "logic_reset")


class ResetBench(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="logic_reset_")
        self.rtl = os.path.join(self.folder, "rtl")
        shutil.copytree(os.path.join(ROOT, "rtl"), self.rtl)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def patch(self, name):
        with open(os.path.join(CASES, name)) as patch_file:
            subprocess.run(["patch", "-s", "-p1", "-d", self.folder], stdin=patch_file, check=True)

    def run_bench(self, rtl=None):
        environment = dict(os.environ, SIGNOFF_DIR=os.path.join(self.folder, "run"))
        return subprocess.run([SCRIPT, rtl or self.rtl], capture_output=True, text=True,
                              cwd=ROOT, env=environment)

    def test_clean_rtl(self):
        result = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        values = figures(result)
        self.assertEqual(values["unknown_outputs"], 0)
        self.assertGreater(values["reset_samples"], 200)
        self.assertGreater(values["release_samples"], 2400)

    def test_register_without_reset(self):
        # data[9:0] stays unknown until the first conversion ends
        self.patch("data_without_reset.patch")
        result = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        values = figures(result)
        self.assertEqual(values["unknown_outputs"], 10)
        self.assertEqual(values["unknown_outputs_in_reset"], 10)
        self.assertEqual(values["unknown_outputs_after_release"], 10)

    def test_initialised_register_fails(self):
        self.patch("hold_initialised.patch")
        result = self.run_bench()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("known before the first clock edge", result.stdout)
        self.assertNotIn("unknown_outputs = ", result.stdout)

    def test_missing_rtl_fails(self):
        result = self.run_bench(os.path.join(self.folder, "no_rtl"))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("unknown_outputs = ", result.stdout)

    def test_compile_error_fails(self):
        with open(os.path.join(self.rtl, "sar_logic.sv"), "a") as rtl_file:
            rtl_file.write("module broken (\n")
        result = self.run_bench()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("unknown_outputs = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
