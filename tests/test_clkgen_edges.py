import contextlib
import hashlib
import io
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
CLKGEN = os.path.join(HERE, "..", "benches", "clkgen")
TIMING = os.path.join(CLKGEN, "timing")
sys.path.insert(0, CASES)
sys.path.insert(0, CLKGEN)
sys.path.insert(0, TIMING)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import clkgen_edges_make as make
import edges
import hand_current
import identity
import instance
import monte_carlo


# the synthetic waveforms are written by clkgen_edges_make.py into a folder of their own for each run
GENERATED = tempfile.mkdtemp(prefix="clkgen_edges_")


def case_path(name):
    path = os.path.join(GENERATED, f"clkgen_edges_{name}.dat")
    if name in make.CASES and not os.path.exists(path):
        with open(path, "w") as handle:
            handle.writelines(make.lines(name))
    return path


def record(name, periods=3, thresholds=(0.6,), **options):
    lines, _ = edges.analyse(case_path(name), periods, list(thresholds), **options)
    return dict(lines)


def run_main(arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = edges.main(arguments)
    return status, output.getvalue(), errors.getvalue()


class EdgeTimesTest(unittest.TestCase):
    def check_case(self, name, least, greatest):
        case = make.CASES[name]
        found = record(name, thresholds=(0.6, 0.35))
        for threshold, tag in ((0.6, ""), (0.35, "_0v35")):
            rises, falls = make.expected(case, threshold)
            for phase in range(4):
                self.assertAlmostEqual(float(found[f"ph{phase}_rise_ps{tag}"]), rises[phase], places=3)
                self.assertAlmostEqual(float(found[f"ph{phase}_fall_ps{tag}"]), falls[phase], places=3)
                nexts = rises[1:] + [rises[0] + make.PERIOD]
                self.assertAlmostEqual(float(found[f"gap{phase}_ps{tag}"]), nexts[phase] - falls[phase], places=3)
                self.assertAlmostEqual(float(found[f"window{phase}_ps{tag}"]), falls[phase] - rises[phase], places=3)
            self.assertEqual(found[f"gap_least_handover{tag}"], least)
            self.assertEqual(found[f"gap_greatest_handover{tag}"], greatest)
            self.assertEqual(found[f"edge_spread_ps{tag}"], "0.000")
        return found

    def test_unequal_handovers_rising(self):
        found = self.check_case("rising", "ph0-ph1", "ph3-ph0")
        self.assertEqual(found["gap_least_ps"], "40.000")
        self.assertEqual(found["gap_greatest_ps"], "85.000")
        self.assertEqual(found["alternation_ps"], "5.000")

    def test_unequal_handovers_falling(self):
        found = self.check_case("falling", "ph3-ph0", "ph0-ph1")
        self.assertEqual(found["gap_least_ps"], "40.000")
        self.assertEqual(found["gap_greatest_ps"], "85.000")
        self.assertEqual(found["alternation_ps"], "-3.000")

    def test_gap_just_open(self):
        found = self.check_case("just_open", "ph1-ph2", "ph3-ph0")
        self.assertEqual(found["gap1_ps"], "0.250")
        self.assertEqual(found["gap_least_ps"], "0.250")

    def test_gap_just_shut(self):
        found = self.check_case("just_shut", "ph1-ph2", "ph3-ph0")
        self.assertEqual(found["gap1_ps"], "-0.250")
        self.assertEqual(found["gap_least_ps"], "-0.250")

    def test_reference_and_windows(self):
        found = record("rising")
        self.assertEqual(found["clock_period_ps"], "500.000")
        self.assertEqual(found["first_clock_edge_ns"], f"{make.reference(1) * 1e-3:.4f}")
        rises, falls = make.expected(make.CASES["rising"])
        expected = " ".join(f"{rise / make.PERIOD:.6f}:{fall / make.PERIOD:.6f}" for rise, fall in zip(rises, falls))
        self.assertEqual(found["windows"], expected)

    def test_least_delay_moves_the_reference_back_one_clock(self):
        found = record("rising", delay=450e-12)
        self.assertAlmostEqual(float(found["ph0_rise_ps"]), make.RISE0 + make.CLOCK, places=3)
        self.assertAlmostEqual(float(found["gap0_ps"]), 40.0, places=3)

    def test_supply_average(self):
        found = record("rising", supply="i(vdd)")
        self.assertEqual(found["idd_ma"], "0.5000")

    def test_last_whole_period(self):
        self.assertEqual(record("rising", periods=3)["periods"], "3")
        with self.assertRaisesRegex(edges.EdgeError, "holds 3 whole periods, 4 asked for"):
            record("rising", periods=4)

    def test_csv_has_one_row_per_edge(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "edges.csv")
            status, output, _ = run_main([case_path("falling"), "--periods", "3", "--second-threshold", "0.35",
                                          "--csv", path])
            self.assertEqual(status, 0)
            self.assertIn("gap_least_handover = ph3-ph0\n", output)
            with open(path) as handle:
                rows = handle.read().splitlines()
        self.assertEqual(rows[0], "period,threshold_v,phase,edge,time_ps,clock_edge_ns")
        self.assertEqual(len(rows), 1 + 3 * 2 * 8)
        self.assertIn("0,0.6,ph1,rise,921.000,2.2650", rows)


class EdgeFailureTest(unittest.TestCase):
    def assertFails(self, arguments, message):
        status, output, errors = run_main(arguments)
        self.assertEqual(status, 1)
        self.assertEqual(output, "")
        self.assertEqual(len(errors.splitlines()), 1)
        self.assertIn(message, errors)

    def test_never_crosses(self):
        self.assertFails([case_path("flat"), "--periods", "3"], "ph2 at 0.6 V in the period at 4.265 ns: no crossing")

    def test_glitch(self):
        self.assertFails([case_path("glitch"), "--periods", "3"], "ph1 at 0.6 V in the period at 4.265 ns: 4 crossings")

    def test_out_of_order(self):
        self.assertFails([case_path("order"), "--periods", "3"], "phases out of order at 0.6 V")

    def test_missing_file(self):
        path = case_path("missing")
        self.assertFalse(os.path.exists(path))
        self.assertFails([path, "--periods", "3"], "cannot read waveform")

    def test_unreadable_file(self):
        self.assertFails([CASES, "--periods", "3"], "cannot read waveform")

    def test_garbled_line(self):
        self.assertFails([case_path("garbled"), "--periods", "3"], ":151: not a number")

    def test_non_finite_line(self):
        self.assertFails([case_path("nonfinite"), "--periods", "3"], ":151: not finite")

    def test_missing_column(self):
        self.assertFails([case_path("no_column"), "--periods", "3"], ":1: no column named ph2")

    def test_missing_supply_column(self):
        self.assertFails([case_path("rising"), "--periods", "3", "--supply", "i(vss)"], "no column named i(vss)")

    def test_short_window(self):
        self.assertFails([case_path("rising"), "--periods", "4"], "holds 3 whole periods, 4 asked for")

    def test_short_rows_and_headerless_file(self):
        with tempfile.TemporaryDirectory() as folder:
            short = os.path.join(folder, "short.dat")
            with open(short, "w") as handle:
                handle.write(" time v(clk) v(ph0) v(ph1) v(ph2) v(ph3)\n 0 0 0 0 0 0\n 1e-12 0 0 0 0\n")
            self.assertFails([short, "--periods", "1"], ":3: expected 6 columns, got 5")
            bare = os.path.join(folder, "bare.dat")
            with open(bare, "w") as handle:
                handle.write(" 0 0 0 0 0 0\n")
            self.assertFails([bare, "--periods", "1"], ":1: header does not start with time")
            backwards = os.path.join(folder, "backwards.dat")
            with open(backwards, "w") as handle:
                handle.write(" time v(clk) v(ph0) v(ph1) v(ph2) v(ph3)\n 2e-12 0 0 0 0 0\n 1e-12 0 0 0 0 0\n")
            self.assertFails([backwards, "--periods", "1"], ":3: time goes backwards")


class InstanceTest(unittest.TestCase):
    CONNECTIONS = {"clk": "clk", "rst_n": "rst_n", "ph0": "ph0", "ph1": "ph1", "ph2": "ph2", "ph3": "ph3",
                   "vdd": "vdd", "vss": "0"}

    def netlist(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = os.path.join(folder.name, "cell.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_ports_in_any_order(self):
        path = self.netlist(".subckt np_clkgen VSS vdd ph3 ph2\n+ ph1 ph0 rst_n clk\n.ends\n")
        self.assertEqual(instance.instance_line(path, "np_clkgen", "x1", self.CONNECTIONS),
                         "x1 0 vdd ph3 ph2 ph1 ph0 rst_n clk np_clkgen")

    def test_unknown_port_fails(self):
        path = self.netlist(".subckt np_clkgen clk rst_n ph0 ph1 ph2 ph3 vdd vss sub\n.ends\n")
        with self.assertRaisesRegex(instance.NetlistError, "port sub that the bench does not drive"):
            instance.instance_line(path, "np_clkgen", "x1", self.CONNECTIONS)

    def test_missing_port_fails(self):
        path = self.netlist(".subckt np_clkgen clk ph0 ph1 ph2 ph3 vdd vss\n.ends\n")
        with self.assertRaisesRegex(instance.NetlistError, "has no port rst_n"):
            instance.instance_line(path, "np_clkgen", "x1", self.CONNECTIONS)

    def test_missing_cell_and_file_fail(self):
        path = self.netlist(".subckt np_swpair com cap out ph vss\n.ends\n")
        with self.assertRaisesRegex(instance.NetlistError, "no .subckt np_clkgen"):
            instance.instance_line(path, "np_clkgen", "x1", self.CONNECTIONS)
        with self.assertRaisesRegex(instance.NetlistError, "cannot read netlist"):
            instance.instance_line(path + ".missing", "np_clkgen", "x1", self.CONNECTIONS)


class RunScriptTest(unittest.TestCase):
    """Netlist checks of run.sh, which fail before any simulation starts."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = folder.name
        timing = os.path.join(self.root, "benches", "clkgen", "timing")
        os.makedirs(timing)
        for name in ("run.sh", "timing.cir", "instance.py", "monte_carlo.py", "hand_current.py"):
            shutil.copy(os.path.join(TIMING, name), timing)
        shutil.copy(os.path.join(CLKGEN, "edges.py"), os.path.dirname(timing))
        for name in ("corners.py", "corners.txt", "identity.py"):
            shutil.copy(os.path.join(CLKGEN, "..", name), os.path.join(self.root, "benches"))
        self.script = os.path.join(timing, "run.sh")
        self.build = os.path.join(self.root, "build", "clkgen", "timing")

    def write_netlist(self, path, cell):
        ports = {"np_clkgen": "clk rst_n ph0 ph1 ph2 ph3 vdd vss", "np_swpair": "com cap out ph vss"}[cell]
        path = os.path.join(self.root, path)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(f".subckt {cell} {ports}\n.ends\n")

    def run_script(self, *arguments, cases=None, prelayout=None):
        # a kit folder that does not exist, so a run that gets past the checks stops at the .spiceinit copy
        environment = dict(os.environ, PDK_ROOT=os.path.join(self.root, "nokit"), JOBS="1")
        for name in ("CASES", "SEEDS", "PRELAYOUT"):
            environment.pop(name, None)
        if cases is not None:
            environment["CASES"] = cases
        if prelayout is not None:
            environment["PRELAYOUT"] = prelayout
        return subprocess.run(["bash", self.script, *arguments], cwd=self.root, env=environment,
                              capture_output=True, text=True)

    def test_missing_extracted_clkgen_fails(self):
        self.write_netlist("build/extracted/np_swpair.spice", "np_swpair")
        result = self.run_script(cases="extracted")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("extracted: build/extracted/np_clkgen.spice is missing", result.stderr)
        self.assertIn("signoff extract signoff/np4.toml np_clkgen", result.stderr)
        self.assertFalse(os.path.exists(self.build))

    def test_missing_loads_fail(self):
        self.write_netlist("build/xschem/np_clkgen.spice", "np_clkgen")
        result = self.run_script(cases="prelayout")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("prelayout: build/np4/np_swpair.spice is missing, run make cells", result.stderr)
        result = self.run_script(cases="loads")
        self.assertIn("loads: build/extracted/np_swpair.spice is missing", result.stderr)
        self.assertFalse(os.path.exists(self.build))

    def test_missing_prelayout_clkgen_fails(self):
        self.write_netlist("build/np4/np_swpair.spice", "np_swpair")
        result = self.run_script(cases="prelayout")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("prelayout: benches/clkgen/sizing/np_clkgen_hand.spice is missing", result.stderr)

    def test_prelayout_override(self):
        self.write_netlist("build/xschem/np_clkgen.spice", "np_clkgen")
        self.write_netlist("build/np4/np_swpair.spice", "np_swpair")
        result = self.run_script(cases="prelayout", prelayout="build/pinned/np_clkgen.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("prelayout: build/pinned/np_clkgen.spice is missing", result.stderr)

    def test_monte_carlo_and_toggles_check_their_netlists(self):
        for mode in ("mc", "toggles"):
            with self.subTest(mode=mode):
                result = self.run_script(mode)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("prelayout: benches/clkgen/sizing/np_clkgen_hand.spice is missing", result.stderr)

    def test_present_netlists_pass_the_check(self):
        self.write_netlist("build/xschem/np_clkgen.spice", "np_clkgen")
        self.write_netlist("build/np4/np_swpair.spice", "np_swpair")
        result = self.run_script(cases="prelayout")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("is missing", result.stderr)
        self.assertIn("nokit", result.stderr)

    def test_unknown_case_and_mode_fail(self):
        result = self.run_script(cases="prelayout nocase")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("CASES: no case named nocase", result.stderr)
        result = self.run_script("nomode")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("usage", result.stderr)


class HandCurrentTest(unittest.TestCase):
    CLKGEN = os.path.join(CASES, "clkgen_edges_hand_clkgen.spice")
    SWPAIR = os.path.join(CASES, "clkgen_edges_hand_swpair.spice")

    def netlist(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = os.path.join(folder.name, "np_clkgen.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_committed_estimate_agrees_with_simulation(self):
        values = {}
        with open(os.path.join(TIMING, "current.txt")) as handle:
            for line in handle.read().splitlines():
                key, _, value = line.partition(" = ")
                values[key] = value
        hand, simulated = float(values["hand_ma"]), float(values["simulated_ma"])
        self.assertTrue(hand_current.within(hand, simulated), f"hand {hand} mA against simulated {simulated} mA")

    def test_small_netlist_by_hand(self):
        charge = hand_current.charge
        ckb = charge("drain_n", 1e-6) + charge("drain_p", 2e-6) + charge("gate_n", 3e-6) + charge("gate_p", 6e-6)
        ck = (charge("drain_n", 3e-6, 3) + charge("drain_p", 6e-6, 3)
              + charge("gate_n", 2e-6) + charge("gate_p", 4e-6))
        load = charge("switch", 3e-6) + charge("switch", 1e-6) + 0.5e-15 * hand_current.VDD
        ph0 = charge("drain_n", 2e-6, 2) + charge("drain_p", 4e-6, 2) + load
        table, total = hand_current.estimate(self.CLKGEN, self.SWPAIR)
        found = {name: value for name, _, value, _ in table}
        self.assertEqual(sorted(found), ["ck", "ckb", "ph0", "ph1", "ph2", "ph3"])
        self.assertAlmostEqual(found["ckb"], ckb, delta=1e-21)
        self.assertAlmostEqual(found["ck"], ck, delta=1e-21)
        self.assertAlmostEqual(found["ph0"], ph0, delta=1e-21)
        self.assertAlmostEqual(found["ph3"], load, delta=1e-21)
        self.assertAlmostEqual(total, 2e9 * (ckb + ck) + 5e8 * (ph0 + 3 * load), delta=1e-12)

    def test_unit_charges_are_linear_in_width(self):
        self.assertAlmostEqual(hand_current.charge("gate_n", 1e-6), hand_current.CHARGE["gate_n"][0], delta=1e-24)
        self.assertAlmostEqual(hand_current.charge("gate_n", 4e-6), hand_current.CHARGE["gate_n"][1], delta=1e-24)

    def test_limit_both_ways(self):
        for simulated in (1.0, 2.0):
            with self.subTest(simulated=simulated):
                self.assertTrue(hand_current.within(simulated * 1.299, simulated))
                self.assertTrue(hand_current.within(simulated * 0.701, simulated))
                self.assertFalse(hand_current.within(simulated * 1.301, simulated))
                self.assertFalse(hand_current.within(simulated * 0.699, simulated))

    def test_bad_simulated_current_fails(self):
        for simulated in (0.0, -0.6, math.nan):
            with self.subTest(simulated=simulated):
                with self.assertRaises(ValueError):
                    hand_current.within(0.6, simulated)

    def test_node_without_rate_fails(self):
        path = self.netlist(".subckt np_clkgen clk rst_n ph0 ph1 ph2 ph3 vdd vss\n"
                            "xn spare clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends\n")
        with self.assertRaisesRegex(hand_current.HandError, "node spare has no toggle rate"):
            hand_current.estimate(path, self.SWPAIR)

    def test_unknown_fingers_fail(self):
        path = self.netlist(".subckt np_clkgen clk rst_n ph0 ph1 ph2 ph3 vdd vss\n"
                            "xn ck clk vss vss sg13_lv_nmos w=5u l=0.13u ng=5\n.ends\n")
        with self.assertRaisesRegex(hand_current.HandError, "no unit charge for a drain_n of 5 um in 5 fingers"):
            hand_current.estimate(path, self.SWPAIR)

    def test_bad_netlists_fail(self):
        cases = (
            ("xn ck clk vss vss sg13_lv_nmos w=1x5u l=0.13u ng=1\n", "not a number"),
            ("xn ck clk vss vss sg13_lv_nmos w={wide} l=0.13u ng=1\n", "cannot evaluate"),
            ("r1 ck vss 1k\n", "is not a transistor, capacitor or subcircuit"),
            ("xa ck clk vdd vss noinv\n", "no subcircuit noinv"),
        )
        for body, message in cases:
            with self.subTest(body=body):
                path = self.netlist(f".subckt np_clkgen clk rst_n ph0 ph1 ph2 ph3 vdd vss\n{body}.ends\n")
                with self.assertRaisesRegex(hand_current.HandError, message):
                    hand_current.estimate(path, self.SWPAIR)
        with self.assertRaisesRegex(hand_current.HandError, "cannot read netlist"):
            hand_current.estimate(self.CLKGEN + ".missing", self.SWPAIR)

    def test_simulated_run_with_other_netlists_fails(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        with open(os.path.join(folder.name, "edges.txt"), "w") as handle:
            handle.write("idd_ma = 0.1000\n")
        with open(os.path.join(folder.name, "netlists"), "w") as handle:
            handle.write("corner tt\nclkgen_sha256 0000000000000000\nswpair_sha256 0000000000000000\n")
        errors = io.StringIO()
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(errors):
            status = hand_current.main([self.CLKGEN, self.SWPAIR, "--simulated", folder.name])
        self.assertEqual(status, 1)
        self.assertIn("was run with other netlists", errors.getvalue())

    def test_simulated_run_of_a_copy_in_another_folder_passes(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        copies = []
        for path in (self.CLKGEN, self.SWPAIR):
            with open(path) as handle:
                text = handle.read()
            copy = os.path.join(folder.name, os.path.basename(path))
            with open(copy, "w") as handle:
                handle.write(f"** sch_path: {folder.name}/xschem/{os.path.basename(path)}\n{text}")
            copies.append(copy)
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            hand_current.main(copies)
        hand = dict(line.split(" = ") for line in output.getvalue().splitlines())["hand_ma"]

        run = os.path.join(folder.name, "prelayout_tt")
        os.makedirs(run)
        with open(os.path.join(run, "edges.txt"), "w") as handle:
            handle.write(f"idd_ma = {hand}\n")
        with open(os.path.join(run, "netlists"), "w") as handle:
            handle.write(f"corner tt\nclkgen_sha256 {identity.identity(self.CLKGEN)}\n"
                         f"swpair_sha256 {identity.identity(self.SWPAIR)}\n")
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = hand_current.main(copies + ["--simulated", run])
        self.assertEqual(status, 0)
        self.assertIn("difference_percent = +0.0", output.getvalue())

    def write_nodes(self, rates):
        """Square waves of 1.2 V with 10 ps edges over 16 ns, at the given rate per node."""
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        names = list(rates)
        times = sorted({round(step * 10e-12, 15) for step in range(1601)}
                       | {round(step * 125e-12 + offset, 15) for step in range(128) for offset in (3e-12, 13e-12)})
        path = os.path.join(folder.name, "nodes.dat")
        with open(path, "w") as handle:
            handle.write(" time " + " ".join(f"v({name})" for name in names) + "\n")
            for time in times:
                values = []
                for name in names:
                    half = 0.5 / rates[name]
                    phase = (time - 3e-12) % (2 * half)
                    if phase < 10e-12:
                        values.append(1.2 * phase / 10e-12)
                    elif phase < half:
                        values.append(1.2)
                    elif phase < half + 10e-12:
                        values.append(1.2 * (1 - (phase - half) / 10e-12))
                    else:
                        values.append(0.0)
                handle.write(f" {time:.9e} " + " ".join(f"{value:.6e}" for value in values) + "\n")
        return path

    def run_toggles(self, path):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = hand_current.main([self.CLKGEN, self.SWPAIR, "--toggles", path])
        return status, output.getvalue()

    def test_toggle_check(self):
        rates = {"x1.ckb": 2e9, "x1.ck": 2e9, "ph0": 5e8, "ph1": 5e8, "ph2": 5e8, "ph3": 5e8}
        status, output = self.run_toggles(self.write_nodes(rates))
        self.assertEqual(status, 0, output)
        self.assertIn("nodes_checked = 6", output)
        self.assertIn("nodes_off_rate = 0", output)

        rates["ph2"] = 1e9
        status, output = self.run_toggles(self.write_nodes(rates))
        self.assertEqual(status, 1)
        self.assertIn("node ph2 = 1000 MHz counted, 500 MHz in RATES", output)

        del rates["ph2"]
        status, _ = self.run_toggles(self.write_nodes(rates))
        self.assertEqual(status, 1)

    def test_flip_flop_rates(self):
        self.assertEqual(hand_current.rate("ck"), 2e9)
        self.assertEqual(hand_current.rate("xr0.cb"), 2e9)
        self.assertEqual(hand_current.rate("xt3.m"), 5e8)
        self.assertIsNone(hand_current.rate("xt3.xm.px"))
        self.assertIsNone(hand_current.rate("xg2.net1"))
        with self.assertRaisesRegex(hand_current.HandError, "node xr4.m has no toggle rate"):
            hand_current.rate("xr4.m")


class MonteCarloTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

    def write_netlist(self, name, width):
        path = os.path.join(self.folder, name)
        if not os.path.exists(path):
            with open(path, "w") as handle:
                handle.write(f"** sch_path: {self.folder}/xschem/np_clkgen.sch\n.subckt np_clkgen clk vdd vss\n"
                             f"xn clk clk vss vss sg13_lv_nmos w={width} l=0.13u ng=1\n.ends\n")
        return path

    def write_run(self, name, seed, shift=0.0, gap_least=None, width="1u"):
        path = os.path.join(self.folder, name)
        os.makedirs(path)
        lines = []
        for tag in ("", "_0v35"):
            for phase in range(4):
                lines.append(f"ph{phase}_rise_ps{tag} = {400 + 500 * phase + shift:.3f}")
                lines.append(f"ph{phase}_fall_ps{tag} = {840 + 500 * phase:.3f}")
            for phase in range(4):
                lines.append(f"gap{phase}_ps{tag} = {60 + shift:.3f}")
            lines.append(f"gap_least_ps{tag} = {gap_least if gap_least is not None else 60 + shift:.3f}")
            lines.append(f"alternation_ps{tag} = {shift:.3f}")
            lines.append(f"windows{tag} = 0.2:0.42 0.45:0.67 0.7:0.92 0.95:1.17")
        lines.append("idd_ma = 0.6000")
        with open(os.path.join(path, "edges.txt"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        clkgen = self.write_netlist(f"np_clkgen_{width}.spice", width)
        swpair = os.path.join(CASES, "clkgen_edges_hand_swpair.spice")
        with open(os.path.join(path, "netlists"), "w") as handle:
            handle.write(f"corner tt_mismatch\nseed {seed}\nclkgen {clkgen}\nswpair {swpair}\n"
                         f"clkgen_sha256 {identity.identity(clkgen)}\nswpair_sha256 {identity.identity(swpair)}\n")
        return path

    def rewrite_netlists(self, folder, old, new):
        path = os.path.join(folder, "netlists")
        with open(path) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))

    def test_statistics_and_seed_checks(self):
        runs = [self.write_run(f"seed_{seed}", seed, shift) for seed, shift in ((1, -1.0), (2, 1.0), (3, 3.0))]
        repeat = self.write_run("seed_1_repeat", 1, -1.0)
        lines, _ = monte_carlo.summarize(runs, repeat)
        found = dict(lines)
        self.assertEqual(found["seed_1_repeat"], "identical")
        self.assertEqual(found["seed_1_against_2_largest_edge_change_ps"], "2.000")
        self.assertEqual(found["ph0_rise_ps_mean"], "401.000")
        self.assertEqual(found["ph0_rise_ps_rms"], "2.000")
        self.assertEqual(found["ph0_fall_ps_rms"], "0.000")
        self.assertEqual(found["alternation_ps_0v35_sigma"], "2.000")
        self.assertEqual(found["gap_least_ps_any_sample"], "59.000")
        self.assertEqual(found["gap_least_seed"], "1")

    def test_least_gap_in_both_orders(self):
        runs = [self.write_run("seed_1", 1, 0.0, 55.0), self.write_run("seed_2", 2, 1.0, 58.0)]
        repeat = self.write_run("seed_1_repeat", 1, 0.0, 55.0)
        self.assertEqual(dict(monte_carlo.summarize(runs, repeat)[0])["gap_least_seed"], "1")
        runs = [self.write_run("seed_3", 3, 0.0, 58.0), self.write_run("seed_4", 4, 1.0, 55.0)]
        repeat = self.write_run("seed_3_repeat", 3, 0.0, 58.0)
        self.assertEqual(dict(monte_carlo.summarize(runs, repeat)[0])["gap_least_seed"], "4")

    def test_samples_of_other_netlists_fail(self):
        runs = [self.write_run("seed_1", 1, 0.0), self.write_run("seed_2", 2, 1.0, width="1.01u")]
        repeat = self.write_run("seed_1_repeat", 1, 0.0)
        with self.assertRaisesRegex(monte_carlo.SummaryError, "were run with different netlists"):
            monte_carlo.summarize(runs, repeat)

    def test_identity_against_the_simulated_copy(self):
        runs = [self.write_run("seed_1", 1, 0.0), self.write_run("seed_2", 2, 1.0)]
        repeat = self.write_run("seed_1_repeat", 1, 0.0)
        clkgen = os.path.join(self.folder, "np_clkgen_1u.spice")
        recorded = identity.identity(clkgen)
        with open(clkgen, "rb") as handle:
            whole = hashlib.sha256(handle.read()).hexdigest()[:16]

        # the former whole-file hash
        self.rewrite_netlists(runs[1], recorded, whole)
        with self.assertRaisesRegex(monte_carlo.SummaryError, f"has the identity {recorded}, the run recorded {whole}"):
            monte_carlo.summarize(runs, repeat)

        for value in (recorded[:15], recorded[:15] + "g"):
            with self.subTest(value=value):
                self.rewrite_netlists(runs[1], whole, value)
                with self.assertRaisesRegex(monte_carlo.SummaryError, "is not 16 hex digits"):
                    monte_carlo.summarize(runs, repeat)
                self.rewrite_netlists(runs[1], value, whole)

        self.rewrite_netlists(runs[1], f"clkgen_sha256 {whole}\n", "")
        with self.assertRaisesRegex(monte_carlo.SummaryError, "no clkgen_sha256 or clkgen"):
            monte_carlo.summarize(runs, repeat)
        self.rewrite_netlists(runs[1], "clkgen ", f"clkgen_sha256 {whole}\nclkgen ")

        self.rewrite_netlists(runs[1], whole, recorded)
        monte_carlo.summarize(runs, repeat)
        os.rename(clkgen, clkgen + ".moved")
        with self.assertRaisesRegex(monte_carlo.SummaryError, "np_clkgen_1u.spice: cannot read"):
            monte_carlo.summarize(runs, repeat)

    def test_changed_repeat_fails(self):
        runs = [self.write_run("seed_1", 1, 0.0), self.write_run("seed_2", 2, 1.0)]
        repeat = self.write_run("seed_1_repeat", 1, 0.001)
        with self.assertRaisesRegex(monte_carlo.SummaryError, "run twice gives different"):
            monte_carlo.summarize(runs, repeat)

    def test_equal_seeds_fail(self):
        runs = [self.write_run("seed_1", 1, 0.0), self.write_run("seed_2", 2, 0.0)]
        repeat = self.write_run("seed_1_repeat", 1, 0.0)
        with self.assertRaisesRegex(monte_carlo.SummaryError, "seeds 1 and 2 give identical edges"):
            monte_carlo.summarize(runs, repeat)

    def test_missing_and_garbled_runs_fail(self):
        runs = [self.write_run("seed_1", 1, 0.0), self.write_run("seed_2", 2, 1.0)]
        repeat = self.write_run("seed_1_repeat", 1, 0.0)
        os.remove(os.path.join(runs[1], "edges.txt"))
        with self.assertRaisesRegex(monte_carlo.SummaryError, "cannot read"):
            monte_carlo.summarize(runs, repeat)
        with open(os.path.join(runs[1], "edges.txt"), "w") as handle:
            handle.write("ph0_rise_ps 401.000\n")
        with self.assertRaisesRegex(monte_carlo.SummaryError, ":1: not a name and value"):
            monte_carlo.summarize(runs, repeat)


def tearDownModule():
    shutil.rmtree(GENERATED, ignore_errors=True)


if __name__ == "__main__":
    unittest.main()
