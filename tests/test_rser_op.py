import importlib.util
import os
import subprocess
import sys
import unittest
from pathlib import Path

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"
SCRIPT = TESTS / "rser_op.py"
RUNS = TESTS.parent / "build" / "tests"

spec = importlib.util.spec_from_file_location("rser_op", SCRIPT)
rser_op = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rser_op)


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          capture_output=True, text=True)


class ToleranceTest(unittest.TestCase):
    def test_target_limit(self):
        limit = rser_op.TARGET_LIMIT
        self.assertTrue(rser_op.within(1019.9, 1000.0, limit))
        self.assertTrue(rser_op.within(980.1, 1000.0, limit))
        self.assertFalse(rser_op.within(1020.1, 1000.0, limit))
        self.assertFalse(rser_op.within(979.9, 1000.0, limit))

    def test_hand_limit(self):
        limit = rser_op.HAND_LIMIT
        self.assertTrue(rser_op.within(1049.9, 1000.0, limit))
        self.assertTrue(rser_op.within(950.1, 1000.0, limit))
        self.assertFalse(rser_op.within(1050.1, 1000.0, limit))
        self.assertFalse(rser_op.within(949.9, 1000.0, limit))

    def test_both_orders(self):
        self.assertFalse(rser_op.within(1030.0, 1000.0, rser_op.TARGET_LIMIT))
        self.assertFalse(rser_op.within(1000.0, 1030.0, rser_op.TARGET_LIMIT))
        self.assertAlmostEqual(rser_op.deviation(990.0, 1000.0), -0.01)
        self.assertAlmostEqual(rser_op.deviation(1010.0, 1000.0), 0.01)


class SiTest(unittest.TestCase):
    def test_values(self):
        cases = {
            "1k": 1e3, "2.2k": 2.2e3, "1000": 1e3, "1e3": 1e3, "2.2K": 2.2e3,
            "7.445u": 7.445e-6, "2U": 2e-6, "1meg": 1e6, "1m": 1e-3, ".5k": 500.0,
        }
        for text, value in cases.items():
            with self.subTest(text=text):
                self.assertAlmostEqual(rser_op.parse_si(text) / value, 1.0, places=12)

    def test_garbled(self):
        for text in ("abc", "", "k", "1kk", "1.2.3", "1 k", "nan", "inf", "1kohm", "7.4q5u"):
            with self.subTest(text=text):
                with self.assertRaises(ValueError):
                    rser_op.parse_si(text)


class NetlistTest(unittest.TestCase):
    def test_good(self):
        subckt = rser_op.read_netlist(CASES / "rser_good.spice")
        self.assertEqual(subckt["name"], "np_rser")
        self.assertEqual(subckt["ports"], ["a", "b", "vss"])
        self.assertEqual(len(subckt["devices"]), 1)
        device = subckt["devices"][0]
        self.assertAlmostEqual(device["w"], 2e-6, delta=1e-15)
        self.assertAlmostEqual(device["l"], 7.445e-6, delta=1e-15)

    def test_two_series(self):
        subckt = rser_op.read_netlist(CASES / "rser_two_series.spice")
        self.assertEqual([device["ends"] for device in subckt["devices"]],
                         [("a", "n1"), ("n1", "b")])

    def test_hand_value(self):
        single = rser_op.read_netlist(CASES / "rser_good.spice")["devices"]
        double = rser_op.read_netlist(CASES / "rser_two_series.spice")["devices"]
        expected = 260.0 * 7.445e-6 / 2.012e-6 + 2 * 35e-6 / 2e-6
        self.assertAlmostEqual(rser_op.hand_resistance(single, 260.0), expected, places=6)
        self.assertAlmostEqual(rser_op.hand_resistance(double, 260.0), 2 * expected, places=6)

    def test_failures(self):
        cases = {
            "rser_garbled_l.spice": "cannot parse l",
            "rser_empty.spice": "no rppd device",
            "rser_no_rppd.spice": "not an rppd resistor",
            "rser_parallel.spice": "series chain",
            "rser_missing.spice": "cannot read netlist",
        }
        for name, reason in cases.items():
            with self.subTest(name=name):
                with self.assertRaisesRegex(rser_op.CheckError, reason):
                    rser_op.read_netlist(CASES / name)

    def test_corner_sheet_resistance(self):
        corner_file = rser_op.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerRES.lib"
        self.assertEqual(rser_op.corner_sheet_resistance(corner_file, "res_typ"), 260.0)
        with self.assertRaisesRegex(rser_op.CheckError, "not found"):
            rser_op.corner_sheet_resistance(corner_file, "res_nokit")


class ScriptFailureTest(unittest.TestCase):
    def assert_fails(self, result, reason):
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        lines = result.stderr.strip().splitlines()
        self.assertEqual(len(lines), 1, result.stderr)
        self.assertIn(reason, lines[0])

    def test_bad_target(self):
        result = run_script(str(CASES / "rser_good.spice"), "abc",
                            "--run-dir", str(RUNS / "rser_op_bad_target"))
        self.assert_fails(result, "cannot parse TARGET_OHMS")

    def test_no_ngspice(self):
        result = run_script(str(CASES / "rser_good.spice"), "1k",
                            "--ngspice", str(RUNS / "no_such_ngspice"),
                            "--run-dir", str(RUNS / "rser_op_no_ngspice"))
        self.assert_fails(result, "ngspice not found")

    def test_ngspice_error(self):
        result = run_script(str(CASES / "rser_good.spice"), "1k", "--ngspice", "false",
                            "--run-dir", str(RUNS / "rser_op_ngspice_error"))
        self.assert_fails(result, "ngspice exited with code")

    def test_unknown_corner(self):
        result = run_script(str(CASES / "rser_good.spice"), "1k", "--corner", "nokit",
                            "--run-dir", str(RUNS / "rser_op_nokit"))
        self.assert_fails(result, "no corner named nokit")

    def test_garbled_corner_table(self):
        result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "rser_good.spice"), "1k",
                                 "--run-dir", str(RUNS / "rser_op_garbled_table")],
                                capture_output=True, text=True,
                                env=dict(os.environ, CORNER_TABLE=str(CASES / "corners_garbled.txt")))
        self.assert_fails(result, "corners_garbled.txt:3: expected 6 fields")

    def test_no_value(self):
        result = run_script(str(CASES / "rser_good.spice"), "1k", "--ngspice", "true",
                            "--run-dir", str(RUNS / "rser_op_no_value"))
        self.assert_fails(result, "no single rser_ohms value")


class EndToEndTest(unittest.TestCase):
    def test_good(self):
        result = run_script(str(CASES / "rser_good.spice"), "1k",
                            "--run-dir", str(RUNS / "rser_op_case_good"))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertRegex(result.stdout, r"^rser_op: pass: tt \(res_typ, 27 C\) sim 99\d\.\d\d ohm")

    def test_corner_takes_its_section_and_temperature(self):
        run_dir = RUNS / "rser_op_case_ss_hot"
        result = run_script(str(CASES / "rser_good.spice"), "1k", "--corner", "ss_hot", "--run-dir", str(run_dir))
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("rser_op: FAIL: ss_hot (res_wcs, 85 C) sim", result.stdout)
        deck = (run_dir / "rser_op.cir").read_text()
        self.assertIn("cornerRES.lib res_wcs\n", deck)
        self.assertIn("\n.temp 85\n", deck)

    def test_two_series(self):
        result = run_script(str(CASES / "rser_two_series.spice"), "2k",
                            "--run-dir", str(RUNS / "rser_op_case_two_series"))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_double_length(self):
        result = run_script(str(CASES / "rser_double_l.spice"), "1k",
                            "--run-dir", str(RUNS / "rser_op_case_double_l"))
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("sim-target exceeds 2%", result.stdout)
        self.assertNotIn("sim-hand exceeds", result.stdout)


if __name__ == "__main__":
    unittest.main()
