import copy
import json
import os
import subprocess
import sys
import tempfile
import unittest

from model import figures, parameters

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
GOOD = os.path.join(CASES, "model_parameters.json")
GARBLED = os.path.join(CASES, "model_parameters_garbled.json")


class ParameterFile(unittest.TestCase):

    def setUp(self):
        with open(GOOD) as handle:
            self.document = json.load(handle)
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, document):
        path = os.path.join(self.folder.name, "parameters.json")
        with open(path, "w") as handle:
            json.dump(document, handle)
        return path

    def assertRefused(self, document):
        with self.assertRaises(parameters.ParameterError):
            parameters.read(self.write(document))

    def test_good_file_builds_a_loop_per_code(self):
        document = parameters.read(GOOD)
        self.assertEqual(sorted(document["codes"]), ["6", "9"])
        loop = parameters.loop(document["codes"]["9"])
        self.assertAlmostEqual(loop.push_trip, 0.8985, places=9)
        hold, push, pull = loop.stage.currents(0.6)
        self.assertAlmostEqual(push, 5.12e-3 + 3e-6, places=12)
        self.assertAlmostEqual(pull, -0.66e-3 + 3e-6, places=12)

    def test_good_file_gives_model_figures(self):
        entry = parameters.read(GOOD)["codes"]["6"]
        result = figures.regulation(parameters.loop(entry), entry["code_v"], entry["start_s"])
        self.assertGreater(result["ripple"], 5e-3)
        self.assertLess(result["ripple"], 60e-3)

    def test_missing_file_fails(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.read(os.path.join(CASES, "no_such_parameters.json"))

    def test_garbled_file_fails(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.read(GARBLED)

    def test_missing_key_fails(self):
        document = copy.deepcopy(self.document)
        del document["codes"]["6"]["push_latency_s"]
        self.assertRefused(document)

    def test_missing_stage_column_fails(self):
        document = copy.deepcopy(self.document)
        del document["codes"]["9"]["stage"]["pull_a"]
        self.assertRefused(document)

    def test_text_in_place_of_a_number_fails(self):
        document = copy.deepcopy(self.document)
        document["codes"]["6"]["period_s"] = "3.4n"
        self.assertRefused(document)

    def test_nan_fails(self):
        document = copy.deepcopy(self.document)
        document["codes"]["6"]["stage"]["push_a"][1] = float("nan")
        self.assertRefused(document)

    def test_negative_capacitance_fails(self):
        document = copy.deepcopy(self.document)
        document["codes"]["6"]["capacitance_f"] = -1e-9
        self.assertRefused(document)

    def test_falling_sweep_fails(self):
        document = copy.deepcopy(self.document)
        document["codes"]["6"]["stage"]["vout_v"].reverse()
        self.assertRefused(document)

    def test_trips_swapped_fail(self):
        document = copy.deepcopy(self.document)
        entry = document["codes"]["6"]
        entry["push_trip_v"], entry["pull_trip_v"] = entry["pull_trip_v"], entry["push_trip_v"]
        self.assertRefused(document)

    def test_no_codes_fails(self):
        document = copy.deepcopy(self.document)
        document["codes"] = {}
        self.assertRefused(document)

    def test_write_refuses_a_bad_entry(self):
        document = copy.deepcopy(self.document)
        del document["codes"]["9"]["ratio"]
        with self.assertRaises(parameters.ParameterError):
            parameters.write(os.path.join(self.folder.name, "out.json"), document)


class Commands(unittest.TestCase):

    def test_bench_outside_signoff_fails(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
        result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_profiles_with_a_missing_run_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, "-m", "model.profiles", "--run", folder,
                                     "--record", os.path.join(folder, "record.rst")],
                                    cwd=ROOT, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
