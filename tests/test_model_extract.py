import os
import tempfile
import unittest

import numpy as np

from model import decks, extract
from model.raw import crossings, read_raw

VDD = 1.2
HALF = VDD / 2
EDGE = 20e-12


def logic(time, rises, falls, start_high=False):
    """A logic waveform with 20 ps edges at the given rising and falling times."""
    corners = [(time[0], VDD if start_high else 0.0)]
    for at, rising in sorted([(at, True) for at in rises] + [(at, False) for at in falls]):
        before, after = (0.0, VDD) if rising else (VDD, 0.0)
        corners += [(at - EDGE / 2, before), (at + EDGE / 2, after)]
    corners.append((time[-1], corners[-1][1]))
    times, levels = zip(*corners)
    return np.interp(time, times, levels)


class SyntheticDetector:
    """A detector that samples VOUT latency before each clock edge, as the model assumes."""
    period = 3e-9
    clock_phase = 2.0e-9
    sample = 1.7e-9
    clock_to_q = 0.25e-9
    gap = 60e-12
    push_trip = 0.8985
    pull_trip = 0.9085

    def __init__(self, code=9):
        corners = decks.triangle(code, self.period)
        stop = corners[-1][0]
        self.corners = corners
        self.time = np.arange(0.0, stop, 5e-12)
        times, levels = zip(*corners)
        vout = np.interp(self.time, times, levels)

        launch = np.arange(0.2e-9, stop - self.period, self.period)
        clock1 = launch + self.clock_phase
        clock2 = clock1 + self.gap
        sampled = np.interp(clock1 - self.sample, self.time, vout)
        skew = np.clip(-80e-12 - 6e-12 * (sampled - 0.9) / 1e-3, -300e-12, 300e-12)
        data = clock1 - skew

        push = sampled < self.push_trip
        no_pull = sampled < self.pull_trip
        self.vectors = {
            "time": self.time,
            "v(vout)": vout,
            "v(xdetector.launch)": logic(self.time, launch, launch + self.period / 2),
            "v(xdetector.c1)": logic(self.time, clock1, clock1 + self.period / 2),
            "v(xdetector.c2)": logic(self.time, clock2, clock2 + self.period / 2),
            "v(xdetector.d1)": logic(self.time, data, data + self.period / 2),
            "v(xdetector.d2)": logic(self.time, data + 5e-12, data + self.period / 2),
            "v(q1)": self.state(clock1 + self.clock_to_q, push),
            "v(q2)": self.state(clock2 + self.clock_to_q, no_pull),
        }

    def state(self, edges, levels):
        change = np.nonzero(levels[1:] != levels[:-1])[0] + 1
        rises = edges[change][levels[change]]
        falls = edges[change][~levels[change]]
        return logic(self.time, rises, falls, start_high=bool(levels[0]))


class Detector(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.detector = SyntheticDetector()
        cls.found = extract.detector(cls.detector.vectors, HALF, decks.SETTLE)

    def test_period(self):
        self.assertAlmostEqual(self.found["period"], 3e-9, delta=1e-13)

    def test_latency_runs_from_sample_to_q_edge(self):
        expected = self.detector.sample + self.detector.clock_to_q
        self.assertAlmostEqual(self.found["push_latency"], expected, delta=10e-12)
        self.assertAlmostEqual(self.found["pull_latency"], expected + self.detector.gap, delta=10e-12)

    def test_trips(self):
        self.assertAlmostEqual(self.found["push_trip"], self.detector.push_trip, delta=1e-3)
        self.assertAlmostEqual(self.found["pull_trip"], self.detector.pull_trip, delta=1e-3)
        self.assertEqual(self.found["push_wrong"], 0)

    def test_pull_phase(self):
        self.assertAlmostEqual(self.found["pull_phase"], self.detector.gap, delta=2e-12)

    def test_every_decision_settled_on_the_ramps(self):
        turning = [time for time, _ in self.detector.corners[2::2]]
        states = extract.settled_states(self.detector.vectors, HALF, turning)
        self.assertEqual(states[0], (False, False))
        self.assertEqual(states[1], (True, True))

    def test_flat_output_fails(self):
        vectors = dict(self.detector.vectors)
        vectors["v(q1)"] = np.full(len(vectors["time"]), VDD)
        with self.assertRaises(extract.ExtractionError):
            extract.detector(vectors, HALF, decks.SETTLE)

    def test_stopped_ring_fails(self):
        vectors = dict(self.detector.vectors)
        vectors["v(xdetector.launch)"] = np.zeros(len(vectors["time"]))
        with self.assertRaises(extract.ExtractionError):
            extract.detector(vectors, HALF, decks.SETTLE)


class Threshold(unittest.TestCase):

    def test_clean_split_in_both_orders(self):
        levels = np.array([1.0, 2.0, 3.0, 4.0])
        asserted = np.array([True, True, False, False])
        self.assertEqual(extract.threshold(levels, asserted), (2.5, 0))
        self.assertEqual(extract.threshold(levels[::-1].copy(), asserted[::-1].copy()), (2.5, 0))

    def test_overlap_takes_the_middle(self):
        levels = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
        asserted = np.array([True, False, True, False, False])
        level, wrong = extract.threshold(levels, asserted)
        self.assertEqual(wrong, 1)
        self.assertAlmostEqual(level, 2.5)

    def test_unchanging_decision_fails(self):
        with self.assertRaises(extract.ExtractionError):
            extract.threshold(np.array([1.0, 2.0]), np.array([True, True]))


class EdgeDelays(unittest.TestCase):

    def test_delay_to_middle_of_the_current_step(self):
        time = np.arange(0.0, 40e-9, 1e-12)
        q = logic(time, [10e-9], [])
        current = np.interp(time, [0, 10.3e-9, 10.5e-9, 40e-9], [0, 0, 4e-3, 4e-3])
        found = extract.edge_delays({"time": time, "v(q1)": q, "i(vout)": current}, HALF,
                                    (("push_on", "v(q1)", True, 5e-9, 30e-9),))
        self.assertAlmostEqual(found["push_on"], 0.4e-9, delta=2e-12)

    def test_unchanged_current_fails(self):
        time = np.arange(0.0, 40e-9, 1e-12)
        vectors = {"time": time, "v(q1)": logic(time, [10e-9], []), "i(vout)": np.zeros(len(time))}
        with self.assertRaises(extract.ExtractionError):
            extract.edge_delays(vectors, HALF, (("push_on", "v(q1)", True, 5e-9, 30e-9),))


class Figures(unittest.TestCase):

    def test_reads_ngspice_lines(self):
        text = "Note: x\nratio = 0.83333\ncapacitance = 1.00561E-09\nvout_mean = 1 from= 2\n"
        self.assertEqual(extract.figures(text), {"ratio": 0.83333, "capacitance": 1.00561e-9})

    def test_garbled_number_fails(self):
        with self.assertRaises(extract.ExtractionError):
            extract.figures("ratio = 0.8.3\n")


class Raw(unittest.TestCase):

    def write(self, names, rows, points=None, flags="real"):
        header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
                  f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
        header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
        handle = tempfile.NamedTemporaryFile(suffix=".raw", delete=False)
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(np.array(rows, dtype=np.float64).tobytes())
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_reads_vectors_by_lower_case_name(self):
        path = self.write(["time", "V(Out)"], [[0.0, 1.0], [1e-9, 2.0], [2e-9, 0.5]])
        vectors = read_raw(path)
        self.assertEqual(list(vectors["v(out)"]), [1.0, 2.0, 0.5])

    def test_short_file_fails(self):
        path = self.write(["time", "v(out)"], [[0.0, 1.0]], points=3)
        with self.assertRaises(ValueError):
            read_raw(path)

    def test_complex_file_fails(self):
        path = self.write(["frequency", "v(out)"], [[1.0, 1.0]], flags="complex")
        with self.assertRaises(ValueError):
            read_raw(path)

    def test_text_file_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".raw", delete=False) as handle:
            handle.write("Title: test\nValues:\n0 0\n")
        self.addCleanup(os.remove, handle.name)
        with self.assertRaises(ValueError):
            read_raw(handle.name)

    def test_crossings_in_both_directions(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        signal = np.array([0.0, 1.0, 0.0, 1.0])
        self.assertEqual(list(crossings(time, signal, 0.5, True)), [0.5, 2.5])
        self.assertEqual(list(crossings(time, signal, 0.5, False)), [1.5])


if __name__ == "__main__":
    unittest.main()
