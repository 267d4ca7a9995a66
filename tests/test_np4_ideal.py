import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "np4"))
sys.path.insert(0, os.path.join(ROOT, "benches", "probes", "wiring"))

import ideal  # noqa: E402
import ideal_h0  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "np4", "ideal.py")
NOVTILE = os.path.join(ROOT, "target", "release", "novtile")
CASES = os.path.join(HERE, "cases", "np4_ideal")

# tt of benches/elements.txt, code 4 (nine units of 1.00259 pF)
RSER = 1000.31
RON_SERIES = 214.17
RON_READ = 699.99
CODE4 = 9 * 1.00259e-12

# out must follow the conducting path, so its time constant is made negligible and its charge small
TINY_READ = 1.0
TINY_OUT = 1e-18


def ideal_case(windows=None):
    """Series switch folded into R, no capacitance on com and next to none on out."""
    return ideal.Np4(RSER + RON_SERIES, 1e-3, TINY_READ, CODE4, 0.0, TINY_OUT,
                     windows or ideal.equal_windows())


def gamma():
    return (ideal.PERIOD / 4) / ((RSER + RON_SERIES) * CODE4)


def novtile_model(arguments):
    if not os.access(NOVTILE, os.X_OK):
        raise AssertionError(f"{NOVTILE} is missing, run cargo build --release --locked")
    result = subprocess.run([NOVTILE, "model", "--paths", "4", "--gamma", f"{gamma():.12f}", "--format", "csv"]
                            + arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"novtile model failed: {result.stderr.strip()}")
    rows = {}
    for line in result.stdout.splitlines()[1:]:
        fields = line.split(",")
        if len(fields) != 6:
            raise AssertionError(f"novtile model printed an unparsed line: {line}")
        if fields[0] == "htf":
            rows[(float(fields[1]), int(fields[2]))] = complex(float(fields[3]), float(fields[4]))
    return rows


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT] + list(arguments), capture_output=True, text=True)


class Exponential(unittest.TestCase):
    def test_rotation_and_decay(self):
        matrix = np.array([[-2.0, -3.0], [3.0, -2.0]])
        expected = math.exp(-2.0) * np.array([[math.cos(3.0), -math.sin(3.0)], [math.sin(3.0), math.cos(3.0)]])
        self.assertLess(np.abs(ideal.expm(matrix) - expected).max(), 1e-14)

    def test_stiff_diagonal_keeps_the_slow_part(self):
        found = ideal.expm(np.diag([-1e9, -1e-3]))
        self.assertAlmostEqual(found[1, 1], math.exp(-1e-3), delta=1e-15)
        self.assertEqual(found[0, 0], 0.0)


class IdealCase(unittest.TestCase):
    def test_h0_matches_the_closed_form(self):
        found = ideal_case().h0(ideal.FS)
        exact = ideal_h0.closed_form(gamma(), 4)
        self.assertLess(abs(ideal.decibels(found) - ideal.decibels(exact)), 1e-4)
        self.assertLess(abs(math.degrees(cmath.phase(found) - cmath.phase(exact))), 1e-3)

    def test_equal_windows_leave_no_h_minus_2(self):
        self.assertLess(abs(ideal_case().harmonics(ideal.FS, [-2])[-2]), 1e-9)
        wired = ideal.Np4(RSER, RON_SERIES, RON_READ, CODE4, 15e-15, 25e-15, ideal.equal_windows(100e-12, 10e-12))
        self.assertLess(abs(wired.harmonics(ideal.FS, [-2])[-2]), 1e-9)

    def test_swapped_windows_follow_novtile_model(self):
        longer = "0:0.26,0.26:0.5,0.5:0.75,0.75:1"
        shorter = "0:0.24,0.24:0.5,0.5:0.75,0.75:1"
        found = {}
        expected = {}
        for name, text in (("longer", longer), ("shorter", shorter)):
            found[name] = ideal_case(ideal.parse_windows(text)).harmonics(ideal.FS, [-2])[-2]
            expected[name] = novtile_model(["--k", "-2", "--fin", "1fs", "--windows", text])[(1.0, -2)]
            self.assertGreater(abs(found[name]), 1e-3)
            self.assertLess(abs(found[name] - expected[name]), 0.01 * abs(expected[name]), name)
        change = found["shorter"] - found["longer"]
        expected_change = expected["shorter"] - expected["longer"]
        self.assertLess(abs(change - expected_change), 0.01 * abs(expected_change))

    def test_bandwidth_matches_a_sweep_of_novtile_model(self):
        band = ideal_case().band()

        # tones across the band in units of fs; the edges are read by linear interpolation of |H0|
        half = 1 / (math.pi * 4 * (RSER + RON_SERIES) * CODE4) / ideal.FS
        tones = [1 + half * (index - 80) / 40 for index in range(161)]
        rows = novtile_model(["--k", "0", "--fin", ",".join(f"{tone:.9f}" for tone in tones)])
        magnitudes = [abs(rows[(float(f"{tone:.9f}"), 0)]) for tone in tones]
        top = int(np.argmax(magnitudes))
        self.assertTrue(0 < top < len(tones) - 1, "the peak lies at the end of the sweep")
        level = max(magnitudes) / math.sqrt(2)

        def crossing(indices):
            for first, second in zip(indices[:-1], indices[1:]):
                if magnitudes[second] < level <= magnitudes[first]:
                    fraction = (magnitudes[first] - level) / (magnitudes[first] - magnitudes[second])
                    return tones[first] + fraction * (tones[second] - tones[first])
            raise AssertionError("the sweep does not cross -3 dB")

        swept = (crossing(list(range(top, len(tones)))) - crossing(list(range(top, -1, -1)))) * ideal.FS
        self.assertLess(abs(band["bw_hz"] / swept - 1), 0.002)


class Reviewer(unittest.TestCase):
    """Code 4 with 15 fF on com and 15 fF on out in all, at no gap and at 200 ps gaps."""

    FIGURES = {0.0: (7.7099e6, 7.7083e6), 200e-12: (4.8034e6, 4.8030e6)}

    def bands(self, resistance, series, read, capacitance):
        return {gap: ideal.Np4(resistance, series, read, capacitance, 15e-15, 15e-15,
                               ideal.equal_windows(gap)).band() for gap in self.FIGURES}

    # a listed miss (signoff/pending): the quoted figures match rounded values, not the measured ones
    @unittest.expectedFailure
    def test_figures_from_the_tt_values(self):
        for gap, band in self.bands(RSER, RON_SERIES, RON_READ, CODE4).items():
            pair, swept = self.FIGURES[gap]
            with self.subTest(gap=gap, route="sweep"):
                self.assertLess(abs(band["bw_hz"] / swept - 1), 1e-4, f"{band['bw_hz']:.1f} Hz")
            with self.subTest(gap=gap, route="pair"):
                self.assertLess(abs(band["pair_bw_hz"] / pair - 1), 1e-4, f"{band['pair_bw_hz']:.1f} Hz")

    def test_figures_from_rounded_values(self):
        # the sweep to the printed digits, the pair within one unit of the last digit
        for gap, band in self.bands(1000.0, 214.0, 700.0, 9e-12).items():
            pair, swept = self.FIGURES[gap]
            self.assertLessEqual(abs(band["bw_hz"] - swept), 50, gap)
            self.assertLessEqual(abs(band["pair_bw_hz"] - pair), 100, gap)

    def test_pair_agrees_with_the_sweep(self):
        for gap, band in self.bands(RSER, RON_SERIES, RON_READ, CODE4).items():
            self.assertLess(abs(band["pair_bw_hz"] / band["bw_hz"] - 1), 3e-4, gap)


class SteadyState(unittest.TestCase):
    def test_the_start_state_is_where_a_run_from_rest_ends(self):
        # 0.5 pF settles within 40 periods; the cosine drive is the real part of exp(j w t)
        model = ideal.Np4(RSER, RON_SERIES, RON_READ, 0.5e-12, 4e-15, 14e-15, ideal.equal_windows(0, 10e-12))
        nodes = model.steady_state(ideal.FS)
        times, rows = model.waves(40, 10e-12, "cos", 1.0)
        for path in range(4):
            self.assertAlmostEqual(rows[-1][path], nodes[path].real, delta=1e-6)
        self.assertAlmostEqual(rows[-1][4], nodes[5].real, delta=1e-6)
        sine = model.waves(40, 10e-12, "sin", 1.0)[1]
        self.assertAlmostEqual(sine[-1][1], (-1j * nodes[1]).real, delta=1e-6)

    def test_without_capacitance_on_com_there_is_no_com_node(self):
        model = ideal.Np4(RSER, RON_SERIES, RON_READ, 0.5e-12, 0.0, 14e-15, ideal.equal_windows(0, 10e-12))
        self.assertIsNone(model.steady_state(ideal.FS)[4])


class Waves(unittest.TestCase):
    def test_last_period_from_rest_matches_the_steady_state(self):
        # 0.5 pF settles within 40 periods
        model = ideal.Np4(RSER, RON_SERIES, RON_READ, 0.5e-12, 15e-15, 15e-15, ideal.equal_windows(0, 10e-12))
        step = 1e-12
        times, rows = model.waves(40, step, "cos", 1.0)
        count = int(round(ideal.PERIOD / step))
        out = np.array([row[4] for row in rows[-count - 1:]])
        weights = np.ones(count + 1)
        weights[0] = weights[-1] = 0.5
        phases = np.exp(-2j * math.pi * ideal.FS * np.array(times[-count - 1:]))
        component = 2 * step / ideal.PERIOD * np.sum(weights * out * phases)
        found = model.harmonics(ideal.FS, [0, -2])
        expected = found[0] + found[-2].conjugate()
        self.assertLess(abs(component - expected) / abs(expected), 1e-4)

    def test_file_layout_and_drives(self):
        with tempfile.TemporaryDirectory() as folder:
            files = {}
            for drive in ideal.DRIVES:
                files[drive] = os.path.join(folder, f"{drive}.dat")
                result = run_script("--com", "15f", "--out", "5f", "--offset", "10p", "waves", "--periods", "2",
                                    "--drive", drive, "--output", files[drive])
                self.assertEqual(result.returncode, 0, result.stderr)
            tables = {}
            for drive, path in files.items():
                with open(path) as handle:
                    self.assertEqual(handle.readline().split(), list(ideal.COLUMNS))
                tables[drive] = np.loadtxt(path, skiprows=1)
        cosine = tables["cos"]
        self.assertEqual(cosine.shape, (401, 6))
        self.assertLess(np.abs(np.diff(cosine[:, 0]) - 10e-12).max(), 1e-20)
        self.assertTrue(np.array_equal(tables["negcos"][:, 1:], -cosine[:, 1:]))
        self.assertEqual(np.abs(cosine[0, 1:]).max(), 0.0)
        self.assertGreater(np.abs(tables["sin"][:, 5]).max(), 1e-3)

    def test_step_must_divide_the_run(self):
        with self.assertRaises(ideal.ModelError):
            ideal_case().waves(2, 3e-12)


class Edges(unittest.TestCase):
    def test_good_file_gives_the_equal_windows_with_their_gap(self):
        windows = ideal.read_edges(os.path.join(CASES, "edges_good.txt"))
        for (rise, fall), (start, end) in zip(windows, ideal.equal_windows(120e-12)):
            self.assertAlmostEqual(rise, start, delta=1e-18)
            self.assertAlmostEqual(fall, end, delta=1e-18)

    def test_bad_files_fail(self):
        for name in ("edges_garbled.txt", "edges_missing.txt", "no_such_file.txt"):
            with self.assertRaises(ideal.ModelError, msg=name):
                ideal.read_edges(os.path.join(CASES, name))


class CommandLine(unittest.TestCase):
    def assertFailsInOneLine(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        self.assertTrue(result.stderr.startswith("ideal: "), result.stderr)

    def test_missing_argument_fails(self):
        self.assertFailsInOneLine(run_script("waves", "--periods", "2"))
        self.assertFailsInOneLine(run_script("--com", "4f"))

    def test_garbled_edges_fail(self):
        for name in ("edges_garbled.txt", "edges_missing.txt"):
            self.assertFailsInOneLine(run_script("--edges", os.path.join(CASES, name), "band"))

    def test_bad_numbers_fail(self):
        self.assertFailsInOneLine(run_script("--com", "4x", "band"))
        self.assertFailsInOneLine(run_script("--gap", "600p", "band"))
        self.assertFailsInOneLine(run_script("--out", "-20f", "band"))
        self.assertFailsInOneLine(run_script("htf", "--k", "one"))

    def test_band_prints_the_figures(self):
        result = run_script("--com", "4f", "--out", "4f", "band")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split() for line in result.stdout.splitlines())
        for name in ("h0_db", "bw_hz", "centre_hz", "centre_shift_hz", "pair_radius", "pair_bw_hz"):
            self.assertTrue(math.isfinite(float(figures[name])), name)

    def test_weights_are_losses(self):
        result = run_script("--com", "4f", "--out", "4f", "weights")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = {name: float(value) for name, value in (line.split() for line in result.stdout.splitlines())}
        self.assertLess(figures["weight_com_mdb_per_ff"], 0)
        self.assertLess(figures["weight_out_mdb_per_ff"], 0)


if __name__ == "__main__":
    unittest.main()
