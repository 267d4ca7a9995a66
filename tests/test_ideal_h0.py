import cmath
import contextlib
import io
import math
import os
import sys
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "probes", "wiring"))

import ideal_h0

# gamma 0.556 settles in a few dozen periods, which keeps the command line tests short
FAST = ["--fs", "500e6", "--paths", "4", "--resistance", "100", "--capacitance", "9e-12"]


def run(argv):
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
        status = ideal_h0.main(argv)
    return status, output.getvalue()


class ClosedFormTest(unittest.TestCase):
    def test_small_gamma_gives_eight_over_pi_squared(self):
        expected = 20 * math.log10(8 / math.pi**2)
        self.assertAlmostEqual(ideal_h0.decibels(ideal_h0.closed_form(1e-6, 4)), expected, delta=1e-4)

    def test_integration_agrees(self):
        for gamma, paths in ((0.5 / 9, 4), (0.5, 3), (2.0, 8)):
            exact = ideal_h0.closed_form(gamma, paths)
            found = ideal_h0.integrated(gamma, paths)
            self.assertLess(abs(found - exact) / abs(exact), 1e-8, (gamma, paths))

    def test_larger_gamma_lags(self):
        small = ideal_h0.closed_form(0.05, 4)
        large = ideal_h0.closed_form(0.1, 4)
        self.assertLess(cmath.phase(large), cmath.phase(small))
        self.assertLess(cmath.phase(small), 0)

    def test_bad_gamma_or_paths_raise(self):
        for gamma, paths in ((0, 4), (-0.1, 4), (math.inf, 4), (math.nan, 4), (0.05, 1)):
            with self.assertRaises(ValueError):
                ideal_h0.closed_form(gamma, paths)

    def test_gamma_too_small_to_integrate_raises(self):
        with self.assertRaisesRegex(ValueError, "periods to settle"):
            ideal_h0.integrated(1e-3, 4)


class CommandLineTest(unittest.TestCase):
    def test_probe_point(self):
        status, output = run(["--fs", "500e6", "--paths", "4", "--resistance", "1e3", "--capacitance", "9e-12"])
        self.assertEqual(status, 0)
        self.assertIn("gamma 0.055556", output)
        self.assertIn("h0_closed_db -1.8241", output)
        self.assertIn("h0_integrated_db -1.8241", output)

    def test_tolerance_edges(self):
        exact = ideal_h0.decibels(ideal_h0.closed_form(1 / (500e6 * 4 * 100 * 9e-12), 4))
        for offset, expected in ((0.0199, 0), (-0.0199, 0), (0.0201, 1), (-0.0201, 1)):
            status, _ = run(FAST + ["--simulated-db", repr(exact + offset)])
            self.assertEqual(status, expected, offset)

    def test_phase_tolerance_edges(self):
        exact = math.degrees(cmath.phase(ideal_h0.closed_form(1 / (500e6 * 4 * 100 * 9e-12), 4)))
        for offset, expected in ((0.0099, 0), (-0.0099, 0), (0.0101, 1), (-0.0101, 1)):
            status, _ = run(FAST + ["--simulated-deg", repr(exact + offset)])
            self.assertEqual(status, expected, offset)

    def test_probe_point_phase_catches_double_resistance_and_wrong_read_phase(self):
        probe = ["--fs", "500e6", "--paths", "4", "--resistance", "1e3", "--capacitance", "9e-12"]
        double = math.degrees(cmath.phase(ideal_h0.closed_form(1 / (500e6 * 4 * 2e3 * 9e-12), 4)))
        self.assertEqual(run(probe + ["--simulated-deg", repr(double)])[0], 1)
        # the ideal probe run with every read switch on the next phase printed -89.6 deg
        self.assertEqual(run(probe + ["--simulated-deg", "-89.6"])[0], 1)
        self.assertEqual(run(probe + ["--simulated-deg", "-0.037"])[0], 0)

    def test_factor_of_two_in_gain_fails(self):
        exact = ideal_h0.decibels(ideal_h0.closed_form(1 / (500e6 * 4 * 100 * 9e-12), 4))
        status, _ = run(FAST + ["--simulated-db", repr(exact + 20 * math.log10(2))])
        self.assertEqual(status, 1)

    def test_garbled_arguments_fail(self):
        with contextlib.redirect_stderr(io.StringIO()):
            for argv in (
                ["--fs", "500e6", "--paths", "4", "--resistance", "1kk", "--capacitance", "9e-12"],
                ["--fs", "500e6", "--paths", "four", "--resistance", "1e3", "--capacitance", "9e-12"],
                ["--fs", "500e6", "--paths", "4", "--resistance", "1e3"],
            ):
                with self.assertRaises(SystemExit) as raised:
                    ideal_h0.main(argv)
                self.assertNotEqual(raised.exception.code, 0, argv)

    def test_bad_values_fail(self):
        for argv in (
            ["--fs", "500e6", "--paths", "4", "--resistance", "1e3", "--capacitance=-9e-12"],
            ["--fs", "nan", "--paths", "4", "--resistance", "1e3", "--capacitance", "9e-12"],
            ["--fs", "500e6", "--paths", "1", "--resistance", "1e3", "--capacitance", "9e-12"],
            ["--fs", "500e6", "--paths", "4", "--resistance", "1e6", "--capacitance", "9e-12"],
            FAST + ["--simulated-db", "nan"],
        ):
            status, _ = run(argv)
            self.assertEqual(status, 1, argv)

    def test_routes_disagreeing_fails(self):
        def wrong(gamma, paths):
            return 1.001 * ideal_h0.integrated(gamma, paths)

        with mock.patch.object(ideal_h0, "closed_form", wrong):
            status, _ = run(FAST)
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
