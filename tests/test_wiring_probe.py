import cmath
import contextlib
import io
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

PROBE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "probes", "wiring")
sys.path.insert(0, PROBE)

import h0_extract

FS = 500e6
AMPLITUDE = 0.05
PER_PERIOD = 200


def clock_part(time):
    omega = 2 * math.pi * FS
    return 3e-3 + 8e-3 * math.cos(omega * time + 0.7) + 2e-3 * math.cos(4 * omega * time - 1.1)


def synthetic_runs(h0, h_minus2, periods, start=1e-9):
    """Cosine, negated cosine and sine runs of a system with known H0 and H-2 plus a clock part."""
    omega = 2 * math.pi * FS
    step = 1 / (FS * PER_PERIOD)
    times = [start + index * step for index in range(periods * PER_PERIOD + 1)]
    runs = {"cos": [], "negcos": [], "sin": []}
    for time in times:
        response = h0 * cmath.exp(1j * omega * time) + h_minus2 * cmath.exp(-1j * omega * time)
        clock = clock_part(time)
        runs["cos"].append(AMPLITUDE * response.real + clock)
        runs["negcos"].append(-AMPLITUDE * response.real + clock)
        runs["sin"].append(AMPLITUDE * response.imag + clock)
    return times, runs


def write_wave(folder, name, times, values):
    path = os.path.join(folder, name + ".dat")
    with open(path, "w") as handle:
        handle.write(" time            v(out)\n")
        for time, value in zip(times, values):
            handle.write(f" {time:.8e}  {value:.15e}\n")
    return path


class WiringProbeTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write_runs(self, times, runs):
        return [write_wave(self.folder.name, name, times, runs[name]) for name in ("cos", "negcos", "sin")]

    def test_known_component_with_clock_part(self):
        h0 = 0.75 * cmath.exp(-0.4j)
        h_minus2 = 0.02 * cmath.exp(1.3j)
        times, runs = synthetic_runs(h0, h_minus2, periods=20)
        waves = [h0_extract.read_waveform(path) for path in self.write_runs(times, runs)]

        found, found_minus2 = h0_extract.harmonic_transfer(*waves, FS, AMPLITUDE, 10, 10)

        self.assertLess(abs(found - h0) / abs(h0), 1e-6)
        self.assertLess(abs(found_minus2 - h_minus2) / abs(h_minus2), 1e-6)

    def test_command_line_prints_gain(self):
        times, runs = synthetic_runs(0.75, 0, periods=20)
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = h0_extract.main(["--fs", "500e6", "--amplitude", "0.05", "--periods", "10", *self.write_runs(times, runs)])
        self.assertEqual(status, 0)
        self.assertIn(f"h0_db {20 * math.log10(0.75):.4f}", output.getvalue())

    def test_partial_period_window_fails(self):
        times, runs = synthetic_runs(0.75, 0, periods=21)
        cut = 20 * PER_PERIOD + PER_PERIOD // 2 + 1
        waves = [(times[:cut], runs[name][:cut]) for name in ("cos", "negcos", "sin")]
        with self.assertRaisesRegex(h0_extract.ExtractionError, "not a whole number of periods"):
            h0_extract.harmonic_transfer(*waves, FS, AMPLITUDE, 10, 10)

    def test_missing_file_fails(self):
        times, runs = synthetic_runs(0.75, 0, periods=20)
        paths = self.write_runs(times, runs)
        os.remove(paths[2])
        with self.assertRaisesRegex(h0_extract.ExtractionError, "cannot read"):
            h0_extract.read_waveform(paths[2])
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertNotEqual(h0_extract.main(["--fs", "500e6", "--amplitude", "0.05", "--periods", "10", *paths]), 0)

    def test_garbled_line_fails(self):
        times, runs = synthetic_runs(0.75, 0, periods=20)
        path = write_wave(self.folder.name, "cos", times, runs["cos"])
        with open(path) as handle:
            lines = handle.readlines()
        lines[500] = " 2.00000000e-09  4.3821x788e-02\n"
        with open(path, "w") as handle:
            handle.writelines(lines)
        with self.assertRaisesRegex(h0_extract.ExtractionError, ":501: not a number"):
            h0_extract.read_waveform(path)


class RunScriptTest(unittest.TestCase):
    """Case selection and netlist checks of run.sh, which fail before any simulation starts."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = folder.name
        probe = os.path.join(self.root, "benches", "probes", "wiring")
        os.makedirs(probe)
        for name in ("run.sh", "wiring.cir", "ron.cir"):
            shutil.copy(os.path.join(PROBE, name), probe)
        self.script = os.path.join(probe, "run.sh")
        self.build = os.path.join(self.root, "build", "probes", "wiring")

    def write_netlist(self, path, text="* np_swpair\n.subckt np_swpair com cap out ph vss\n.ends np_swpair\n"):
        path = os.path.join(self.root, path)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)

    def run_script(self, *arguments, cases=None):
        # a kit folder that does not exist, so a run that gets past the checks stops at the .spiceinit copy
        environment = dict(os.environ, PDK_ROOT=os.path.join(self.root, "nokit"), JOBS="1")
        environment.pop("STEP", None)
        environment.pop("CASES", None)
        if cases is not None:
            environment["CASES"] = cases
        return subprocess.run(["bash", self.script, *arguments], cwd=self.root, env=environment,
                              capture_output=True, text=True)

    def test_missing_extracted_netlist_fails(self):
        result = self.run_script(cases="a layout")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("layout: build/extracted/np_swpair.spice is missing", result.stderr)
        self.assertIn("signoff extract signoff/np4.toml np_swpair", result.stderr)
        self.assertFalse(os.path.exists(self.build))

    def test_empty_extracted_netlist_fails(self):
        self.write_netlist("build/extracted/np_swpair.spice", "")
        result = self.run_script(cases="layout")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("layout: build/extracted/np_swpair.spice is missing", result.stderr)

    def test_missing_cell_netlist_fails(self):
        self.write_netlist("build/extracted/np_swpair.spice")
        result = self.run_script(cases="prelayout layout")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("prelayout: build/np4/np_swpair.spice is missing, run make cells", result.stderr)
        self.assertNotIn("layout: build/extracted", result.stderr)

    def test_present_netlists_pass_the_check(self):
        self.write_netlist("build/np4/np_swpair.spice")
        self.write_netlist("build/extracted/np_swpair.spice")
        result = self.run_script(cases="prelayout layout")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("is missing", result.stderr)
        self.assertTrue(os.path.isdir(os.path.join(self.build, "ron")))

    def test_single_run_checks_the_netlist(self):
        result = self.run_script("one", "layout", "0", "0", "extracted", "10f", "cos", "90")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("layout: build/extracted/np_swpair.spice is missing", result.stderr)
        self.assertFalse(os.path.exists(os.path.join(self.build, "layout_cos")))

    def test_unknown_case_fails(self):
        result = self.run_script(cases="a nocase")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("CASES: no case named nocase", result.stderr)
        self.assertFalse(os.path.exists(self.build))

    def test_unknown_switches_fail(self):
        result = self.run_script("one", "a", "0", "0", "nokit", "10f", "cos", "90")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("a: unknown switches nokit", result.stderr)


if __name__ == "__main__":
    unittest.main()
