import unittest

import numpy as np

from model import limits

NANO = 1e-9
CAPACITANCE = 1e-9
VDD = 1.2


def integrate(rate, start, stop, points=200001):
    """Time to move from start to stop at dV/dt = rate(V), by the trapezoid rule on dt = dV / rate."""
    levels = np.linspace(start, stop, points)
    return float(np.trapezoid(1.0 / rate(levels), levels))


class LimitCycle(unittest.TestCase):

    def test_swing(self):
        low, high = limits.swing(5e-3, 2e-3, 5 * NANO, CAPACITANCE)
        self.assertAlmostEqual(low, -10e-3, places=12)
        self.assertAlmostEqual(high, 15e-3, places=12)

    def test_swing_with_push_and_load_swapped(self):
        low, high = limits.swing(2e-3, 5e-3, 5 * NANO, CAPACITANCE)
        self.assertAlmostEqual(low, -25e-3, places=12)
        self.assertAlmostEqual(high, -15e-3, places=12)

    def test_ripple_bound_is_push_charge_over_capacitance(self):
        self.assertAlmostEqual(limits.ripple_bound(5e-3, 5 * NANO, CAPACITANCE), 25e-3, places=12)

    def test_centre(self):
        self.assertAlmostEqual(limits.centre(5e-3, 2e-3, 5 * NANO, CAPACITANCE), 2.5e-3, places=12)
        self.assertAlmostEqual(limits.centre(3e-3, 2e-3, 5 * NANO, CAPACITANCE), -2.5e-3, places=12)

    def test_droop_is_current_times_time_over_capacitance(self):
        self.assertAlmostEqual(limits.droop(1.8e-3, 10 * NANO, CAPACITANCE), 18e-3, places=12)

    def test_response_time_waits_a_whole_period(self):
        self.assertAlmostEqual(limits.response_time(3 * NANO, 2 * NANO, 0.4 * NANO), 5.4 * NANO, places=18)


class ResponseTimeConstraint(unittest.TestCase):
    k = 20e-3
    threshold = 0.4

    def test_overshoot_against_integration(self):
        def rate(vout):
            return self.k / 2 * (VDD - vout) * (VDD + vout - 2 * self.threshold) / CAPACITANCE
        expected = integrate(rate, 0.88, 0.95)
        found = limits.overshoot_time(CAPACITANCE, self.k, self.threshold, VDD, 0.88, 0.95)
        self.assertAlmostEqual(found / expected, 1.0, places=6)

    def test_overshoot_small_step_is_step_times_capacitance_over_current(self):
        current = self.k / 2 * (VDD - 0.9) * (VDD + 0.9 - 2 * self.threshold)
        found = limits.overshoot_time(CAPACITANCE, self.k, self.threshold, VDD, 0.9, 0.9001)
        self.assertAlmostEqual(found / (CAPACITANCE * 1e-4 / current), 1.0, places=3)

    def test_overshoot_with_bounds_swapped_fails(self):
        with self.assertRaises(ValueError):
            limits.overshoot_time(CAPACITANCE, self.k, self.threshold, VDD, 0.95, 0.88)

    def test_overshoot_past_the_supply_fails(self):
        with self.assertRaises(ValueError):
            limits.overshoot_time(CAPACITANCE, self.k, self.threshold, VDD, 0.9, 1.25)

    def test_linear_undershoot_against_integration(self):
        load = 2e-3

        def rate(vout):
            return -(self.k / 2 * vout * (2 * VDD - 2 * self.threshold - vout) + load) / CAPACITANCE
        expected = integrate(rate, 0.62, 0.55)
        found = limits.undershoot_time_linear(CAPACITANCE, self.k, self.threshold, VDD, load, 0.62, 0.55)
        self.assertGreater(found, 0)
        self.assertAlmostEqual(found / expected, 1.0, places=6)

    def test_linear_undershoot_with_bounds_swapped_fails(self):
        with self.assertRaises(ValueError):
            limits.undershoot_time_linear(CAPACITANCE, self.k, self.threshold, VDD, 2e-3, 0.55, 0.62)

    def test_saturated_undershoot_against_integration(self):
        a, modulation, load = 5e-3, 0.3, 2e-3

        def rate(vout):
            return -(a / 2 * (1 + modulation * vout) + load) / CAPACITANCE
        expected = integrate(rate, 0.92, 0.85)
        found = limits.undershoot_time_saturated(CAPACITANCE, a, modulation, load, 0.92, 0.85)
        self.assertAlmostEqual(found / expected, 1.0, places=6)

    def test_saturated_undershoot_without_modulation_is_droop(self):
        a, load = 1.4e-3, 2e-3
        flat = limits.undershoot_time_saturated(CAPACITANCE, a, 0.0, load, 0.92, 0.85)
        self.assertAlmostEqual(flat, CAPACITANCE * 0.07 / 2.7e-3, places=15)
        self.assertAlmostEqual(limits.droop(2.7e-3, flat, CAPACITANCE), 0.07, places=12)
        nearly = limits.undershoot_time_saturated(CAPACITANCE, a, 1e-7, load, 0.92, 0.85)
        self.assertAlmostEqual(nearly / flat, 1.0, places=6)

    def test_saturated_undershoot_with_bounds_swapped_fails(self):
        with self.assertRaises(ValueError):
            limits.undershoot_time_saturated(CAPACITANCE, 5e-3, 0.3, 2e-3, 0.85, 0.92)

    def test_more_load_shortens_the_undershoot_time(self):
        light = limits.undershoot_time_saturated(CAPACITANCE, 5e-3, 0.3, 1e-3, 0.92, 0.85)
        heavy = limits.undershoot_time_saturated(CAPACITANCE, 5e-3, 0.3, 3e-3, 0.92, 0.85)
        self.assertLess(heavy, light)


class Tightest(unittest.TestCase):

    def test_picks_the_smaller_in_both_orders(self):
        self.assertEqual(limits.tightest({"overshoot": 3.0, "undershoot": 5.0}), ("overshoot", 3.0))
        self.assertEqual(limits.tightest({"undershoot": 5.0, "overshoot": 3.0}), ("overshoot", 3.0))
        self.assertEqual(limits.tightest({"overshoot": 5.0, "undershoot": 3.0}), ("undershoot", 3.0))
        self.assertEqual(limits.tightest({"undershoot": 3.0, "overshoot": 5.0}), ("undershoot", 3.0))

    def test_negative_margin_wins(self):
        self.assertEqual(limits.tightest({"overshoot": -1.0, "undershoot": 0.5}), ("overshoot", -1.0))

    def test_nothing_to_pick_fails(self):
        with self.assertRaises(ValueError):
            limits.tightest({})


class Fits(unittest.TestCase):
    vout = np.linspace(0.5, 0.7, 21)

    def test_push_fit_recovers_its_parameters(self):
        current = 0.03 / 2 * (VDD - self.vout) * (VDD + self.vout - 2 * 0.45)
        k, threshold, misfit = limits.fit_push(self.vout, current, VDD)
        self.assertAlmostEqual(k, 0.03, places=9)
        self.assertAlmostEqual(threshold, 0.45, places=9)
        self.assertLess(misfit, 1e-12)

    def test_linear_pull_fit_recovers_its_parameters(self):
        current = 0.004 / 2 * self.vout * (2 * VDD - 2 * 0.38 - self.vout)
        k, threshold, _ = limits.fit_pull_linear(self.vout, current, VDD)
        self.assertAlmostEqual(k, 0.004, places=9)
        self.assertAlmostEqual(threshold, 0.38, places=9)

    def test_saturated_pull_fit_recovers_its_parameters(self):
        current = 1.3e-3 / 2 * (1 + 0.2 * self.vout)
        a, modulation, _ = limits.fit_pull_saturated(self.vout, current)
        self.assertAlmostEqual(a, 1.3e-3, places=12)
        self.assertAlmostEqual(modulation, 0.2, places=9)

    def test_fit_on_one_point_fails(self):
        with self.assertRaises(ValueError):
            limits.fit_push(np.array([0.6, 0.6]), np.array([1e-3, 1e-3]), VDD)


if __name__ == "__main__":
    unittest.main()
