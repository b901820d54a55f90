import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "offset_corners.py")
sys.path.insert(0, os.path.join(ROOT, "doc"))

import offset_corners  # noqa: E402

LOG = [
    "offset tt mismatch: q1_low=1.19..1.20(sigma 0.0002), offset_mv=-1..6(sigma 3.61)",
    "offset ss_cold mismatch: 1 of 3 runs failed: ngspice: Error: no trip point found in pass 5; see x",
    "offset ss_cold mismatch: offset_mv=-4..0.5(sigma 2.38)",
    "offset ff_hot mismatch: offset_mv=7..7(sigma 0)",
    "row offset_sigma_extracted, met: 3.61 mV (at most 5) at tt, sigma of 3 samples",
]


class Record(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.run = os.path.join(self.folder.name, "run")
        self.log = os.path.join(self.folder.name, "sim.log")
        self.record = os.path.join(self.folder.name, "record.rst")
        with open(self.log, "w") as handle:
            handle.write("\n".join(LOG) + "\n")

    def tearDown(self):
        self.folder.cleanup()

    def sample(self, corner, number, *lines):
        folder = os.path.join(self.run, "spec", "offset", f"{corner}_sample_{number}")
        os.makedirs(folder)
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write("\n".join(("No. of Data Rows : 2545",) + lines) + "\n")

    def write(self):
        return subprocess.run([sys.executable, SCRIPT, "--run", self.run, "--record", self.record,
                               "--log", self.log, "--command", "signoff sim x", "--status", "0"],
                              capture_output=True, text=True)

    def rows(self):
        with open(self.record) as handle:
            return {line.split()[0]: line.split() for line in handle if line.split()[:1] in
                    (["tt"], ["ss_cold"], ["ff_hot"])}

    def full_run(self):
        # the greatest comes first at tt and last at ss_cold
        for number, value in ((1, "6.0"), (2, "-1.0"), (3, "1.0")):
            self.sample("tt", number, f"offset_mv = {value}")
        for number, value in ((1, "-4.0"), (2, "0.5")):
            self.sample("ss_cold", number, f"offset_mv = {value}")
        self.sample("ss_cold", 3, "Error: Q1 never fell on the ramp, so the trip point lies above it",
                    "Error: no trip point found in pass 2")
        self.sample("ff_hot", 1, "offset_mv = 7.0")
        self.sample("ff_hot", 2, "offset_mv = 7.O")

    def test_mean_extremes_and_printed_sigma(self):
        self.full_run()
        result = self.write()
        rows = self.rows()
        self.assertEqual(rows["tt"][1:], ["3", "of", "3", "3.61", "+2.00", "-1.00", "+6.00"])
        self.assertEqual(rows["ss_cold"][1:], ["2", "of", "3", "2.38", "-1.75", "-4.00", "+0.50"])
        self.assertNotEqual(result.returncode, 0)

    def test_failed_and_garbled_samples_are_listed(self):
        self.full_run()
        self.write()
        with open(self.record) as handle:
            text = handle.read()
        self.assertIn("- ss_cold, sample 3: Error: no trip point found in pass 2", text)
        self.assertIn("- ff_hot, sample 2: garbled figure '7.O'", text)
        self.assertEqual(self.rows()["ff_hot"][1:4], ["1", "of", "2"])

    def test_clean_run_passes(self):
        for corner in offset_corners.CORNERS:
            self.sample(corner, 1, "offset_mv = 2.5")
            self.sample(corner, 2, "offset_mv = -0.5")
        with open(self.log, "w") as handle:
            handle.write("\n".join(f"offset {corner} mismatch: offset_mv=-0.5..2.5(sigma 2.12)"
                                   for corner in offset_corners.CORNERS) + "\n")
        result = self.write()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.rows()["ff_hot"][1:], ["2", "of", "2", "2.12", "+1.00", "-0.50", "+2.50"])

    def test_missing_run_fails(self):
        result = self.write()
        self.assertNotEqual(result.returncode, 0)
        for corner in offset_corners.CORNERS:
            self.assertIn(f"{corner}: no sample ran", result.stderr)

    def test_sigma_missing_from_log_fails(self):
        for corner in offset_corners.CORNERS:
            self.sample(corner, 1, "offset_mv = 1.0")
        with open(self.log, "w") as handle:
            handle.write("offset tt mismatch: offset_mv=1..1(sigma one)\n")
        result = self.write()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("tt: signoff printed no sigma", result.stderr)
        self.assertIn("ff_hot: signoff printed no sigma", result.stderr)

    def test_second_figure_in_one_sample_fails(self):
        self.sample("tt", 1, "offset_mv = 1.0", "offset_mv = 2.0")
        samples = offset_corners.read_samples(self.run, "tt")
        self.assertEqual(samples, [(1, None, "2 figures printed")])


if __name__ == "__main__":
    unittest.main()
