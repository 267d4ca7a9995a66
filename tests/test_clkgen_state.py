import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "clkgen", "timing"))

import margin
import state

HEADER = "time v(x1.x0) v(x1.x1) v(x1.x2) v(x1.x3) v(x1.xp)\n"


def written(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class InitialState(unittest.TestCase):
    def test_ic_lines_hold_both_slaves(self):
        lines = state.ic_lines("10100")
        self.assertEqual(len(lines), 20)
        self.assertIn(".ic v(x1.x0)=1.2", lines)
        self.assertIn(".ic v(x1.qb0)=0", lines)
        self.assertIn(".ic v(x1.xr0_sn)=0", lines)
        self.assertIn(".ic v(x1.xr0_s)=1.2", lines)
        self.assertIn(".ic v(x1.x1)=0", lines)
        self.assertIn(".ic v(x1.xr1_sn)=1.2", lines)
        self.assertIn(".ic v(x1.xpn)=1.2", lines)

    def test_a_garbled_state_is_refused(self):
        for text in ["1010", "101000", "10a00", ""]:
            with self.assertRaises(state.StateError):
                state.parse_state(text)

    def test_a_start_at_the_rails_passes(self):
        state.check_start(written(HEADER + "0 1.2 0 1.2 0 0\n1e-12 1.2 0 1.2 0 0\n"), "10100")

    def test_a_start_just_past_the_tolerance_fails(self):
        # a waveform holds at least two samples; only the first is checked
        path = written(HEADER + "0 1.2 0 0.301 0 0\n1e-12 1.2 0 0 0 0\n")
        with self.assertRaisesRegex(state.StateError, "x2 starts at 0.301 V"):
            state.check_start(path, "10000")
        path = written(HEADER + "0 0.899 0 0 0 0\n1e-12 1.2 0 0 0 0\n")
        with self.assertRaisesRegex(state.StateError, "x0 starts at 0.899 V"):
            state.check_start(path, "10000")
        state.check_start(written(HEADER + "0 0.9 0 0.3 0 0\n1e-12 0.9 0 0.3 0 0\n"), "10000")

    def test_missing_or_garbled_waveforms_fail(self):
        cases = {
            "missing file": os.path.join(tempfile.gettempdir(), "no_such_state.dat"),
            "no column": written("time v(x1.x0)\n0 1.2\n"),
            "garbled": written(HEADER + "0 1.2 zero 0 0 0\n"),
            "short line": written(HEADER + "0 1.2 0\n"),
            "no header": written(""),
            "not finite": written(HEADER + "0 nan 0 0 0 0\n"),
        }
        for name, path in cases.items():
            with self.subTest(name), self.assertRaises(state.StateError):
                state.check_start(path, "10000")


class TimingMargin(unittest.TestCase):
    def test_the_margin_is_the_last_period_before_the_first_failure(self):
        results = {500.0: True, 450.0: True, 400.0: True, 375.0: False, 350.0: False}
        self.assertEqual(margin.margin(results, 500.0), (400.0, 375.0))

    def test_the_order_of_the_lines_does_not_matter(self):
        forward = margin.read_results(written("500 pass\n450 pass\n400 fail\n"))
        backward = margin.read_results(written("400 fail\n450 pass\n500 pass\n"))
        self.assertEqual(margin.margin(forward, 500.0), (450.0, 400.0))
        self.assertEqual(margin.margin(backward, 500.0), (450.0, 400.0))

    def test_a_pass_below_a_failure_does_not_count(self):
        results = {500.0: True, 450.0: False, 400.0: True}
        self.assertEqual(margin.margin(results, 500.0), (500.0, 450.0))

    def test_a_sweep_without_failure_names_none(self):
        self.assertEqual(margin.margin({500.0: True, 450.0: True}, 500.0), (450.0, None))

    def test_a_failure_at_the_nominal_period_is_an_error(self):
        with self.assertRaisesRegex(margin.MarginError, "does not count at the nominal"):
            margin.margin({500.0: False, 450.0: True}, 500.0)
        with self.assertRaisesRegex(margin.MarginError, "no run at the nominal"):
            margin.margin({450.0: True}, 500.0)

    def test_garbled_results_fail(self):
        for text in ["500 maybe\n", "fast pass\n", "500 pass\n500 fail\n", "", "-5 pass\n", "500\n"]:
            with self.subTest(text=text), self.assertRaises(margin.MarginError):
                margin.read_results(written(text))
        with self.assertRaises(margin.MarginError):
            margin.read_results(os.path.join(tempfile.gettempdir(), "no_such_sweep.txt"))


if __name__ == "__main__":
    unittest.main()
