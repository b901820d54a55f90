import math
import unittest

import numpy as np

from model import limits
from model.loop import Load, Loop, Stage, simulate

PERIOD = 3e-9
CAPACITANCE = 1e-9
TRIP = 0.6
PUSH = 5e-3
# a load whose ratio to the push is irrational, so the crossings visit every phase
LOAD = PUSH * (math.sqrt(5) - 1) / 4


def flat_loop(push=PUSH, pull=0.0, latency=0.0, on=0.0, off=0.0, pull_trip=0.8):
    voltage = np.array([0.0, 0.5, 1.0, 1.5])
    stage = Stage(voltage, np.zeros(4), np.full(4, push), np.full(4, -pull))
    return Loop(period=PERIOD, push_latency=latency, pull_latency=latency, pull_phase=0.0,
                push_trip=TRIP, pull_trip=pull_trip, push_on=on, push_off=off,
                pull_on=on, pull_off=off, capacitance=CAPACITANCE, stage=stage)


class LimitCycle(unittest.TestCase):
    periods = 3000
    settled = 300

    def run_loop(self, loop):
        trace = simulate(loop, Load([(0.0, LOAD)]), self.periods * PERIOD, TRIP)
        return trace, self.settled * PERIOD, self.periods * PERIOD

    def test_ripple_without_latency(self):
        trace, start, stop = self.run_loop(flat_loop())
        bound = limits.ripple_bound(PUSH, PERIOD, CAPACITANCE)
        self.assertAlmostEqual(bound, 15e-3, places=12)
        self.assertAlmostEqual(trace.ripple(start, stop) / bound, 1.0, delta=0.01)

    def test_centre_without_latency(self):
        trace, start, stop = self.run_loop(flat_loop())
        centre = limits.centre(PUSH, LOAD, PERIOD, CAPACITANCE)
        self.assertAlmostEqual(trace.mean(start, stop) - TRIP, centre, delta=0.05e-3)

    def test_swing_with_latency_and_delay(self):
        latency, delay = 1.3e-9, 0.4e-9
        trace, start, stop = self.run_loop(flat_loop(latency=latency, on=delay, off=delay))
        response = limits.response_time(PERIOD, latency, delay)
        low, high = limits.swing(PUSH, LOAD, response, CAPACITANCE)
        self.assertAlmostEqual(trace.ripple(start, stop) / (PUSH * response / CAPACITANCE), 1.0, delta=0.01)
        self.assertAlmostEqual((trace.lowest(start, stop) - TRIP) / low, 1.0, delta=0.01)
        self.assertAlmostEqual((trace.highest(start, stop) - TRIP) / high, 1.0, delta=0.01)
        self.assertGreaterEqual(trace.lowest(start, stop) - TRIP, low - 1e-9)
        self.assertLessEqual(trace.highest(start, stop) - TRIP, high + 1e-9)

    def test_on_and_off_delays_act_on_their_own_edges(self):
        latency = 1.3e-9
        trace, start, stop = self.run_loop(flat_loop(latency=latency, on=0.6e-9, off=0.1e-9))
        low, _ = limits.swing(PUSH, LOAD, limits.response_time(PERIOD, latency, 0.6e-9), CAPACITANCE)
        _, high = limits.swing(PUSH, LOAD, limits.response_time(PERIOD, latency, 0.1e-9), CAPACITANCE)
        self.assertAlmostEqual((trace.lowest(start, stop) - TRIP) / low, 1.0, delta=0.01)

        # the highest crossings miss a few phases here, so the top comes within 5 %
        self.assertLessEqual(trace.highest(start, stop) - TRIP, high + 1e-9)
        self.assertGreater((trace.highest(start, stop) - TRIP) / high, 0.95)

    def test_more_load_lowers_the_mean(self):
        light = simulate(flat_loop(), Load([(0.0, 1e-3)]), 600 * PERIOD, TRIP)
        heavy = simulate(flat_loop(), Load([(0.0, 3e-3)]), 600 * PERIOD, TRIP)
        self.assertLess(heavy.mean(100 * PERIOD, 600 * PERIOD), light.mean(100 * PERIOD, 600 * PERIOD))


class Droop(unittest.TestCase):

    def test_droop_without_push_is_current_times_time_over_capacitance(self):
        step_at, edge, step = 10e-9, 1e-12, 1.8e-3
        loop = flat_loop(push=0.0)
        trace = simulate(loop, Load([(0.0, 0.0), (step_at, 0.0), (step_at + edge, step)]), 60e-9, TRIP)
        level = np.interp(50e-9, trace.time, trace.vout)
        expected = limits.droop(step, 50e-9 - step_at - edge / 2, CAPACITANCE)
        self.assertAlmostEqual(TRIP - level, expected, delta=1e-7)
        self.assertAlmostEqual(expected, 72e-3, delta=1e-4)

    def test_pull_discharges_above_its_trip(self):
        loop = flat_loop(push=0.0, pull=1e-3, pull_trip=0.62)
        trace = simulate(loop, Load([(0.0, 0.0)]), 60 * PERIOD, 0.7)
        self.assertLess(trace.vout[-1], 0.63)
        self.assertGreater(trace.vout[-1], 0.6)


class Guards(unittest.TestCase):

    def test_pull_trip_below_push_trip_fails(self):
        loop = flat_loop(pull_trip=0.59)
        with self.assertRaises(ValueError):
            simulate(loop, Load([(0.0, LOAD)]), 10 * PERIOD, TRIP)

    def test_load_times_must_rise(self):
        with self.assertRaises(ValueError):
            Load([(0.0, 0.0), (2e-9, 1e-3), (1e-9, 2e-3)])


if __name__ == "__main__":
    unittest.main()
