import contextlib
import io
import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "benches", "clkgen", "leakage"))
sys.path.insert(0, os.path.join(here, "..", "benches", "clkgen", "handover"))
sys.path.insert(0, os.path.join(here, "..", "benches"))

import budget  # noqa: E402
import leakage  # noqa: E402
import mismatch  # noqa: E402
import windows  # noqa: E402

CASES = os.path.join(here, "cases", "leakage")
HEADER = mismatch.SAMPLES_HEADER
PS = 1e-12
DEVICES = ("Capacitor\n capacitance 1.0026e-12\nPSP103VA\n delvto 0.0031\n")
MODEL = "route,fin_fs,k,re,im,db\nhtf,1,-2,-6.264642894107e-3,-2.735175723580e-3,-43.304327\n"


def write(text, suffix=".txt"):
    handle = tempfile.NamedTemporaryFile("w", suffix=suffix, delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def row(seed, value, cpu=200.0):
    return f"{seed},{value.real:.9e},{value.imag:.9e},{abs(value):.9e},{abs(value):.9e},-2.30000,{cpu:.1f}"


def samples_text(values, first_seed=1):
    return HEADER + "\n" + "\n".join(row(first_seed + index, value) for index, value in enumerate(values)) + "\n"


def ramp_waveform(rise1090, fall1090, periods=4):
    """wrdata text of clk and ph0 to ph3, 0 to 1.2 V, each phase a linear pulse of a quarter period."""
    period = 2e-9
    trise, tfall = rise1090 / 0.8, fall1090 / 0.8
    lines = ["time v(clk) v(ph0) v(ph1) v(ph2) v(ph3)"]
    step = 1 * PS
    for index in range(int(periods * period / step) + 1):
        time = index * step
        values = [1.2 if (time % 0.5e-9) < 0.25e-9 else 0.0]
        for phase in range(4):
            local = (time - phase * period / 4 - 100 * PS) % period
            if local < trise:
                value = local / trise * 1.2
            elif local < 300 * PS:
                value = 1.2
            elif local < 300 * PS + tfall:
                value = (1 - (local - 300 * PS) / tfall) * 1.2
            else:
                value = 0.0
            values.append(value)
        lines.append(f"{time:.6e} " + " ".join(f"{value:.6f}" for value in values))
    return "\n".join(lines) + "\n"


class Statistics(unittest.TestCase):
    def test_hand_values(self):
        # mean 2, sample sigma 1, rms sqrt(14/3)
        figures = mismatch.statistics([1.0, 2.0, 3.0])
        self.assertAlmostEqual(figures["mean"], 2.0)
        self.assertAlmostEqual(figures["sigma"], 1.0)
        self.assertAlmostEqual(figures["statistic"], 5.0)
        self.assertAlmostEqual(figures["rms"], math.sqrt(14 / 3))
        self.assertEqual((figures["greatest"], figures["index"]), (3.0, 2))

    def test_greatest_in_both_orders(self):
        self.assertEqual(mismatch.statistics([0.002, 0.001])["greatest"], 0.002)
        self.assertEqual(mismatch.statistics([0.002, 0.001])["index"], 0)
        self.assertEqual(mismatch.statistics([0.001, 0.002])["greatest"], 0.002)
        self.assertEqual(mismatch.statistics([0.001, 0.002])["index"], 1)

    def test_either_side_of_the_limit(self):
        # for 0.01 and 0.01 + d the statistic is 0.01 + d (1/2 + 3/sqrt(2)), which is 0.01778 at d = 0.0029680
        step = (mismatch.LIMIT - 0.01) / (0.5 + 3 / math.sqrt(2))
        below = mismatch.statistics([0.01, 0.01 + step - 1e-7])["statistic"]
        above = mismatch.statistics([0.01 + step + 1e-7, 0.01])["statistic"]
        self.assertLess(below, mismatch.LIMIT)
        self.assertGreater(above, mismatch.LIMIT)

    def test_too_few_or_bad_values_fail(self):
        for values in ([0.01], [], [0.01, math.nan], [0.01, -0.001], [0.01, math.inf]):
            with self.assertRaises(mismatch.MismatchError):
                mismatch.statistics(values)

    def test_settle_change_in_both_orders(self):
        rows = [(1, 1e-3 + 0j, 1.01e-3, -2.3, 1.0), (2, 2e-3 + 0j, 2.0e-3, -2.3, 1.0)]
        self.assertAlmostEqual(mismatch.settle_change(rows), 0.01)
        self.assertAlmostEqual(mismatch.settle_change(rows[::-1]), 0.01)
        self.assertAlmostEqual(mismatch.settle_shift(rows), 1e-5)
        self.assertAlmostEqual(mismatch.settle_shift(rows[::-1]), 1e-5)


class Samples(unittest.TestCase):
    def test_good_file(self):
        rows = mismatch.read_samples(os.path.join(CASES, "samples_good.csv"))
        self.assertEqual([seed for seed, *_ in rows], [1, 2])
        self.assertAlmostEqual(rows[1][1], -6e-4 + 8e-4j)
        self.assertAlmostEqual(rows[0][2], 5.0001e-4)

    def test_missing_or_garbled_file_fails(self):
        for path in (os.path.join(CASES, "no_such_samples.csv"), os.path.join(CASES, "samples_garbled.csv")):
            with self.assertRaises(mismatch.MismatchError):
                mismatch.read_samples(path)

    def test_bad_rows_fail(self):
        good = row(1, 3e-4 + 4e-4j)
        for text in ("", "seed,re,im\n" + good + "\n", HEADER + "\n",
                     HEADER + "\n" + good.replace("5.000000000e-04", "6.000000000e-04") + "\n",
                     HEADER + "\n" + good + "\n" + good + "\n",
                     HEADER + "\n" + good + ",1\n",
                     HEADER + "\nx" + good[1:] + "\n",
                     HEADER + "\n" + good.replace("-2.30000", "inf") + "\n"):
            with self.assertRaises(mismatch.MismatchError):
                mismatch.read_samples(write(text, ".csv"))

    def test_summary_of_the_first_seeds(self):
        values = [complex(0.001 * (1 + index % 5), 0) for index in range(24)]
        rows = mismatch.read_samples(write(samples_text(values), ".csv"))
        lines = mismatch.summary_lines(rows)
        self.assertTrue(lines[0].startswith("all: 24 samples"))
        self.assertTrue(lines[1].startswith("seeds 1-20: 20 samples"))
        self.assertIn("greatest 0.005 (seed 5)", lines[0])

    def test_summary_without_later_seeds_has_one_group(self):
        rows = mismatch.read_samples(write(samples_text([1e-3, 2e-3, 3e-3]), ".csv"))
        self.assertFalse(any(line.startswith("seeds 1-") for line in mismatch.summary_lines(rows)))

    def test_summary_with_a_gap_in_the_first_seeds_fails(self):
        text = samples_text([1e-3] * 25)
        lines = [line for line in text.splitlines() if not line.startswith("7,")]
        rows = mismatch.read_samples(write("\n".join(lines) + "\n", ".csv"))
        with self.assertRaises(mismatch.MismatchError):
            mismatch.summary_lines(rows)


class Edges(unittest.TestCase):
    def test_mean_edges_by_hand(self):
        # windows 402.011, 403.760, 403.233, 403.881 ps; rises 545.901, 544.836, 545.309, 545.463 ps after k Ts/4
        edges, after = mismatch.mean_edges(os.path.join(CASES, "edges_tt.txt"))
        self.assertAlmostEqual(after, 4.765e-9, places=15)
        self.assertAlmostEqual(edges[0][0] / PS, 545.37725, places=6)
        for phase, (rise, fall) in enumerate(edges):
            self.assertAlmostEqual((fall - rise) / PS, 403.22125, places=6)
            self.assertAlmostEqual((rise - edges[0][0]) / PS, 500 * phase, places=6)

    def test_missing_or_garbled_edges_fail(self):
        with open(os.path.join(CASES, "edges_tt.txt")) as handle:
            text = handle.read()
        for changed in (text.replace("ph2_fall_ps = 1948.542\n", ""),
                        text.replace("ph2_fall_ps = 1948.542", "ph2_fall_ps = 1948.5x2"),
                        text.replace("threshold_v = 0.6\n", "threshold_v = 0.5\n"),
                        text.replace("clock_period_ps = 500.000", "clock_period_ps = 400.000"),
                        text.replace("ph0_fall_ps = 947.912", "ph0_fall_ps = 2947.912"),
                        text.replace("periods = 4", "periods 4"),
                        text.replace("first_clock_edge_ns = 4.7650\n", "")):
            with self.assertRaises(mismatch.MismatchError):
                mismatch.mean_edges(write(changed))
        with self.assertRaises(mismatch.MismatchError):
            mismatch.mean_edges(os.path.join(CASES, "no_such_edges.txt"))

    def test_mean_ramps_of_linear_pulses(self):
        path = write(ramp_waveform(60 * PS, 40 * PS), ".dat")
        rise, fall = mismatch.mean_ramps(path, 0.5e-9)
        self.assertAlmostEqual(rise / PS, 60, places=1)
        self.assertAlmostEqual(fall / PS, 40, places=1)

    def test_ramps_without_a_phase_or_garbled_fail(self):
        text = ramp_waveform(60 * PS, 40 * PS, periods=2)
        for changed in (text.replace("v(ph3)", "v(ph9)"), text.replace("1.200000", "1.2x0000", 1)):
            with self.assertRaises(mismatch.MismatchError):
                mismatch.mean_ramps(write(changed, ".dat"), 0.0)
        with self.assertRaises(mismatch.MismatchError):
            mismatch.mean_ramps(os.path.join(CASES, "no_such_edges.dat"), 0.0)


class Decks(unittest.TestCase):
    def test_path_capacitor_writes_every_unit(self):
        lines = mismatch.paths_lines(9).splitlines()
        units = [line for line in lines if line.startswith("xu")]
        self.assertEqual(len(units), 9)
        self.assertEqual(units[8], "xu8 top 0 np_capunit")
        self.assertNotIn("m=", mismatch.paths_lines(9))
        self.assertEqual(lines[0], ".include np_capunit.spice")

    def test_corner_lines(self):
        corner = mismatch.corners.Corner("ss_hot", "mos_ss", "res_wcs", "cap_wcs", 85.0, "locked")
        text = mismatch.corner_lines(corner, False, 7)
        for line in (".lib cornerMOSlv.lib mos_ss_mismatch", ".lib cornerRES.lib res_wcs_mismatch",
                     ".lib cornerCAP.lib cap_wcs_mismatch", ".temp 85", ".option seed=7"):
            self.assertIn(line + "\n", text)
        self.assertNotIn("_mismatch", mismatch.corner_lines(corner, True, 1))

    def test_seeds(self):
        self.assertEqual(mismatch.parse_seeds("1-3,7"), [1, 2, 3, 7])
        self.assertEqual(mismatch.parse_seeds("40"), [40])
        for text in ("0", "x", "1,1", "", "3-x", "1-3,2"):
            with self.assertRaises(mismatch.MismatchError):
                mismatch.parse_seeds(text)

    def test_set_names(self):
        self.assertTrue(mismatch.set_folder("mc_tt").endswith(os.path.join("leakage", "mc_tt")))
        for name in ("tt", "alternating", "mc_tt/seed1"):
            with self.assertRaises(mismatch.MismatchError):
                mismatch.set_folder(name)

    def test_pulses_need_room(self):
        edges = [(phase * 500 * PS + 30 * PS, phase * 500 * PS + 430 * PS) for phase in range(4)]
        trise, tfall, delays, widths = leakage.pulses(edges, 40 * PS, 40 * PS)
        self.assertAlmostEqual(delays[0] / PS, 5.0)
        self.assertAlmostEqual(widths[0] / PS, 350.0)
        with self.assertRaises(leakage.LeakageError):
            leakage.pulses(edges, 60 * PS, 40 * PS)

    def test_pulse_digits(self):
        folder = tempfile.mkdtemp()
        open(os.path.join(folder, "params.inc"), "w").close()
        leakage.write_pulses(folder, [1014.5723e-12] * 4, [345.38e-12] * 4, 1, digits=9)
        with open(os.path.join(folder, "params.inc")) as handle:
            text = handle.read()
        self.assertIn("delay1=1.0145723e-09", text)
        self.assertIn(".param drives=1\n", text)
        shutil.rmtree(folder)


class Devices(unittest.TestCase):
    def folder(self, first, last):
        folder = tempfile.mkdtemp()
        for name, text in zip(mismatch.DEVICES, (first, last)):
            if text is not None:
                with open(os.path.join(folder, name), "w") as handle:
                    handle.write(text)
        return folder

    def test_equal_devices(self):
        self.assertEqual(mismatch.same_devices(self.folder(DEVICES, DEVICES)), DEVICES)

    def test_changed_missing_or_empty_devices_fail(self):
        for first, last in ((DEVICES, DEVICES.replace("0.0031", "0.0032")), (DEVICES, None), ("", ""),
                            ("Capacitor\n capacitance 1e-12\n",) * 2):
            with self.assertRaises(mismatch.MismatchError):
                mismatch.same_devices(self.folder(first, last))


class Extract(unittest.TestCase):
    def run_folder(self, h0, alias, drop=None, garble=None):
        """Output files of a linear periodic system with the given H0 and H_-2 at fs, 20 periods, 10 ps step."""
        folder = tempfile.mkdtemp()
        for name in mismatch.DEVICES:
            with open(os.path.join(folder, name), "w") as handle:
                handle.write(DEVICES)
        amplitude, frequency, step = 0.05, 500e6, 10 * PS
        for drive in mismatch.DRIVES:
            if drive == drop:
                continue
            lines = ["time v(out)"]
            for index in range(4001):
                time = index * step
                rotor = complex(math.cos(2 * math.pi * frequency * time), math.sin(2 * math.pi * frequency * time))
                response = h0 * rotor + alias * rotor.conjugate()
                value = {"cos": response.real, "negcos": -response.real, "sin": response.imag}[drive] * amplitude
                lines.append(f"{time:.8e} {value:.12e}")
            text = "\n".join(lines) + "\n"
            if drive == garble:
                text = text.replace("\n1.00000000e-10 ", "\n1.0000x000e-10 ")
            with open(os.path.join(folder, f"out_{drive}.dat"), "w") as handle:
                handle.write(text)
        return folder

    def test_known_transfer(self):
        alias, previous, h0 = mismatch.extract(self.run_folder(0.8 - 0.2j, 3e-4 - 4e-4j))
        self.assertAlmostEqual(h0, 0.8 - 0.2j, places=6)
        self.assertAlmostEqual(alias, 3e-4 - 4e-4j, places=8)
        self.assertAlmostEqual(previous, alias, places=8)

    def test_missing_or_garbled_output_fails(self):
        for drop, garble in (("negcos", None), (None, "sin")):
            with self.assertRaises(mismatch.MismatchError):
                mismatch.extract(self.run_folder(0.8, 1e-3, drop, garble))


class Compare(unittest.TestCase):
    def setUp(self):
        self.build = tempfile.mkdtemp()
        self.saved = mismatch.BUILD
        mismatch.BUILD = self.build

    def tearDown(self):
        mismatch.BUILD = self.saved
        shutil.rmtree(self.build)

    def make(self, name, value, devices=DEVICES):
        folder = os.path.join(self.build, name)
        os.makedirs(os.path.join(folder, "seed1"))
        for file in mismatch.DEVICES:
            with open(os.path.join(folder, "seed1", file), "w") as handle:
                handle.write(devices)
        with open(os.path.join(folder, "samples.csv"), "w") as handle:
            handle.write(samples_text([value]))

    def test_repeat_is_equal(self):
        self.make("mc_a", 1e-3 + 1e-3j)
        self.make("mc_b", 1e-3 + 1e-3j)
        self.assertIn("change 0.0000 %", mismatch.compare("mc_a", "mc_b", 0.0)[0])

    def test_change_either_side_of_the_tolerance(self):
        self.make("mc_a", 1e-3 + 0j)
        self.make("mc_b", 1.0099e-3 + 0j)
        self.make("mc_c", 1.0102e-3 + 0j)
        mismatch.compare("mc_a", "mc_b", 0.01)
        mismatch.compare("mc_b", "mc_a", 0.01)
        with self.assertRaises(mismatch.MismatchError):
            mismatch.compare("mc_a", "mc_c", 0.01)
        with self.assertRaises(mismatch.MismatchError):
            mismatch.compare("mc_c", "mc_a", 0.01)

    def test_other_devices_or_no_common_seed_fail(self):
        self.make("mc_a", 1e-3 + 0j)
        self.make("mc_b", 1e-3 + 0j, DEVICES.replace("0.0031", "0.0030"))
        with self.assertRaises(mismatch.MismatchError):
            mismatch.compare("mc_a", "mc_b", 1.0)
        with self.assertRaises(mismatch.MismatchError):
            mismatch.compare("mc_a", "mc_missing", 1.0)

    def test_summary_of_a_missing_or_unfinished_set_fails(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(mismatch.main(["summary", "--name", "mc_missing"]), 1)
        os.makedirs(os.path.join(self.build, "mc_open", "seed3"))
        with contextlib.redirect_stderr(io.StringIO()), contextlib.redirect_stdout(io.StringIO()):
            self.assertEqual(mismatch.main(["summary", "--name", "mc_open"]), 1)


class Model(unittest.TestCase):
    def test_parse_model(self):
        self.assertAlmostEqual(windows.parse_model(MODEL), -6.264642894107e-3 - 2.735175723580e-3j)

    def test_garbled_model_output_fails(self):
        for text in ("", MODEL.split("\n", 1)[1], MODEL + MODEL.split("\n", 1)[1], MODEL.replace("-6.26", "x6.26"),
                     "route,fin_fs,k,re,im,db\nhtf,1,0,0.8,-0.2,-1.3\n", MODEL.replace(",-43.304327", ""),
                     MODEL.replace("-2.735175723580e-3", "nan")):
            with self.assertRaises(windows.WindowError):
                windows.parse_model(text)


class Budget(unittest.TestCase):
    def test_fit_by_hand(self):
        mean, covariance = budget.fit([1 + 1j, 3 + 3j])
        self.assertAlmostEqual(mean, 2 + 2j)
        numpy.testing.assert_allclose(covariance, [[2, 2], [2, 2]])
        self.assertAlmostEqual(budget.spread_rms(covariance), 2.0)

    def test_fit_needs_two_finite_values(self):
        for values in ([1 + 1j], [], [1 + 1j, complex(math.nan, 0)]):
            with self.assertRaises(budget.BudgetError):
                budget.fit(values)

    def test_draws_repeat_with_the_seed(self):
        covariance = numpy.array([[1e-6, 0], [0, 4e-6]])
        first = budget.draw(1e-3, [covariance], 50, 20, 3)
        numpy.testing.assert_array_equal(first, budget.draw(1e-3, [covariance], 50, 20, 3))
        self.assertFalse(numpy.array_equal(first, budget.draw(1e-3, [covariance], 50, 20, 4)))

    def test_draws_without_spread_give_the_systematic(self):
        magnitudes = budget.draw(3e-3 + 4e-3j, [numpy.zeros((2, 2))] * 2, 3, 5, 1)
        numpy.testing.assert_allclose(magnitudes, 5e-3)

    def test_draw_spread_matches_the_covariance(self):
        covariance = numpy.array([[1e-6, 0], [0, 1e-6]])
        magnitudes = budget.draw(0, [covariance], 1, 200000, 1)[0]
        self.assertAlmostEqual(math.sqrt(numpy.mean(magnitudes ** 2)), math.sqrt(2e-6), delta=2e-5)

    def test_bad_draws_fail(self):
        for covariances, sets, size in (([numpy.zeros((3, 3))], 1, 20), ([numpy.full((2, 2), math.nan)], 1, 20),
                                        ([numpy.zeros((2, 2))], 0, 20), ([numpy.zeros((2, 2))], 1, 1)):
            with self.assertRaises(budget.BudgetError):
                budget.draw(0, covariances, sets, size, 1)

    def test_set_statistics(self):
        numpy.testing.assert_allclose(budget.set_statistics([[1.0, 2.0, 3.0], [2.0, 2.0, 2.0]]), [5.0, 2.0])
        with self.assertRaises(budget.BudgetError):
            budget.set_statistics([[1.0], [2.0]])

    def test_fraction_either_side_of_the_limit(self):
        values = [budget.LIMIT - 1e-9, budget.LIMIT + 1e-9, budget.LIMIT]
        self.assertAlmostEqual(budget.spread(values)[3], 1 / 3)
        self.assertAlmostEqual(budget.spread(values[::-1])[3], 1 / 3)

    def test_points_in_both_orders(self):
        values = list(numpy.linspace(0.004, 0.012, 101))
        forward, backward = budget.spread(values), budget.spread(values[::-1])
        self.assertEqual(forward, backward)
        self.assertAlmostEqual(forward[0], 0.0044)
        self.assertAlmostEqual(forward[1], 0.008)
        self.assertAlmostEqual(forward[2], 0.0116)

    def test_empty_or_nan_statistics_fail(self):
        for values in ([], [0.005, math.nan]):
            with self.assertRaises(budget.BudgetError):
                budget.spread(values)

    def test_missing_or_garbled_inputs_fail(self):
        for path in (os.path.join(CASES, "no_such_samples.csv"), os.path.join(CASES, "samples_garbled.csv")):
            error = io.StringIO()
            with contextlib.redirect_stderr(error), contextlib.redirect_stdout(io.StringIO()):
                self.assertEqual(budget.main(["model", "--switches", path]), 1)
            self.assertIn(os.path.basename(path), error.getvalue())
        error = io.StringIO()
        with contextlib.redirect_stderr(error), contextlib.redirect_stdout(io.StringIO()):
            self.assertEqual(budget.main(["model", "--switches", os.path.join(CASES, "samples_good.csv"),
                                          "--floor", os.path.join(CASES, "samples_good.csv")]), 1)
        self.assertIn("the floor is one", error.getvalue())
        with self.assertRaises(budget.BudgetError):
            budget.clock_vectors(os.path.join(CASES, "no_such_windows.csv"), 0.0456)
        with self.assertRaises(budget.BudgetError):
            budget.clock_vectors(os.path.join(CASES, "samples_good.csv"), 0.0456)


if __name__ == "__main__":
    unittest.main()
