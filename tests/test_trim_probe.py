import itertools
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "probes", "trim"))

import two_gain


class TwoGainTest(unittest.TestCase):
    def test_hand_case(self):
        # a 2 MHz pole on fs: |H|^2 is 1/2 at +1 MHz and 1/5 at -2 MHz
        self.assertAlmostEqual(two_gain.two_gain_bandwidth((1.0, -2.0), (0.5, 0.2)), 2.0, places=12)

    def test_review_case_reads_low(self):
        powers = [two_gain.power(x, 7.2, 0.18) for x in two_gain.TWO_OFFSETS]
        self.assertAlmostEqual(two_gain.two_gain_bandwidth(two_gain.TWO_OFFSETS, powers), 6.24, delta=0.01)

    def test_no_solution_fails(self):
        for offsets, powers in (((2.0, -2.0), (0.5, 0.5)), ((1.0, -2.0), (0.2, 0.5)),
                                ((1.0, -2.0), (0.0, 0.5)), ((1.0, -2.0), (float("nan"), 0.5))):
            with self.subTest(offsets=offsets, powers=powers):
                with self.assertRaises(ValueError):
                    two_gain.two_gain_bandwidth(offsets, powers)


class QuadraticTest(unittest.TestCase):
    def test_skewed_response_in_every_order(self):
        for centre in (0.18, -0.18):
            points = [(x, two_gain.power(x, 7.2, centre)) for x in (-3.6, 0.0, 1.8)]
            for order in itertools.permutations(points):
                offsets, powers = zip(*order)
                peak, found, bandwidth = two_gain.quadratic_fit(offsets, powers)
                with self.subTest(centre=centre, offsets=offsets):
                    self.assertAlmostEqual(peak, 1.0, places=9)
                    self.assertAlmostEqual(found, centre, places=9)
                    self.assertAlmostEqual(bandwidth, 7.2, places=9)

    def test_bad_input_fails(self):
        cases = (((-1.0, 0.0, 0.0), (0.5, 1.0, 1.0)),
                 ((-1.0, 0.0, 1.0), (0.5, 1.0)),
                 ((-1.0, 0.0, 1.0), (0.5, -1.0, 0.5)),
                 ((-1.0, 0.0, 1.0), (1.0, 0.5, 1.0)),
                 ((-1.0, 0.0, 1.0), (0.5, float("inf"), 0.5)))
        for offsets, powers in cases:
            with self.subTest(offsets=offsets, powers=powers):
                with self.assertRaises(ValueError):
                    two_gain.quadratic_fit(offsets, powers)


class NearestCodeTest(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(two_gain.nearest_code({3: 7.01, 4: 6.24}, 7.2), 3)
        self.assertEqual(two_gain.nearest_code({4: 6.24, 3: 7.01}, 7.2), 3)
        self.assertEqual(two_gain.nearest_code({3: 8.1, 4: 7.2}, 7.2), 4)
        self.assertEqual(two_gain.nearest_code({4: 7.2, 3: 8.1}, 7.2), 4)

    def test_tie_keeps_lower_code(self):
        self.assertEqual(two_gain.nearest_code({5: 7.0, 4: 7.4}, 7.2), 4)

    def test_empty_fails(self):
        with self.assertRaises(ValueError):
            two_gain.nearest_code({}, 7.2)


if __name__ == "__main__":
    unittest.main()
