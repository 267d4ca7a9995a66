import cmath
import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCH = os.path.join(HERE, "..", "benches", "clkgen", "handover")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, BENCH)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import elements  # noqa: E402
import handover  # noqa: E402
import run  # noqa: E402

PS = 1e-12


def trapezoid(times, rise_at, fall_at, trise, tfall, vdd=1.2, period=None):
    """A 0 to vdd pulse whose rise and fall cross vdd/2 at rise_at and fall_at, linear over trise and tfall."""
    values = []
    for time in times:
        if period is not None:
            # fold time into the period that holds the pulse
            time = rise_at + (time - rise_at + period / 2) % period - period / 2
        if time < rise_at - trise / 2:
            value = 0.0
        elif time < rise_at + trise / 2:
            value = (time - rise_at + trise / 2) / trise * vdd
        elif time < fall_at - tfall / 2:
            value = vdd
        elif time < fall_at + tfall / 2:
            value = (fall_at + tfall / 2 - time) / tfall * vdd
        else:
            value = 0.0
        values.append(value)
    return values


def four_phases(gap, trise, tfall, step=0.5 * PS, periods=2, period=2000 * PS):
    """Four-phase clock with the given gap at 0.6 V, sampled on a uniform grid."""
    quarter = period / 4
    count = round(periods * period / step)
    times = [index * step for index in range(count + 1)]
    phases = []
    for index in range(4):
        rise_at = 200 * PS + index * quarter + gap / 2
        fall_at = 200 * PS + (index + 1) * quarter - gap / 2
        phases.append(trapezoid(times, rise_at, fall_at, trise, tfall, period=period))
    return times, phases


class CrossingTest(unittest.TestCase):
    def test_rise_and_fall_are_interpolated(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [0.0, 0.4, 1.2, 0.8, 0.0]
        self.assertEqual(handover.crossings(times, values, 0.6, "rise"), [1.25])
        self.assertEqual(handover.crossings(times, values, 0.6, "fall"), [3.25])

    def test_sample_on_the_level_is_one_crossing(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [0.0, 0.6, 1.2, 0.6, 0.0]
        self.assertEqual(handover.crossings(times, values, 0.6, "rise"), [1.0])
        self.assertEqual(handover.crossings(times, values, 0.6, "fall"), [3.0])

    def test_no_crossing(self):
        self.assertEqual(handover.crossings([0.0, 1.0], [0.0, 0.5], 0.6, "rise"), [])
        with self.assertRaises(ValueError):
            handover.crossings([0.0, 1.0], [0.0, 0.5], 0.6, "up")


class EdgeTimeTest(unittest.TestCase):
    def test_linear_ramps_give_eighty_percent(self):
        step = 0.25 * PS
        times = [index * step for index in range(4001)]
        values = trapezoid(times, 200 * PS, 700 * PS, 60 * PS, 40 * PS)
        result = handover.edge_times(times, values, 1.2)
        self.assertAlmostEqual(result["rise"][0] / PS, 48.0, places=6)
        self.assertAlmostEqual(result["fall"][0] / PS, 32.0, places=6)
        self.assertEqual(result["rise"][2], 1)

    def test_dip_inside_a_rise_counts_from_the_last_low_crossing(self):
        # the rise passes 10 % at 1, falls back below it and passes it again at 3 1/3, then reaches 90 % at 5
        times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
        values = [0.0, 0.12, 0.2, 0.1, 0.16, 1.08, 1.2]
        [(start, end)] = handover.transitions(times, values, 0.12, 1.08, "rise")
        self.assertAlmostEqual(start, 3 + 1 / 3)
        self.assertEqual(end, 5.0)

    def test_file_starting_inside_a_fall_leaves_that_fall_out(self):
        times = [index * PS for index in range(1001)]
        values = trapezoid(times, 500 * PS, 900 * PS, 50 * PS, 50 * PS)
        values[:21] = [0.6 - 0.6 * index / 20 for index in range(21)]
        result = handover.edge_times(times, values, 1.2)
        self.assertEqual(result["fall"][2], 1)
        self.assertAlmostEqual(result["fall"][0] / PS, 40.0, places=6)

    def test_after_selects_transitions(self):
        step = 0.5 * PS
        times, phases = four_phases(50 * PS, 50 * PS, 50 * PS, step=step)
        everything = handover.edge_times(times, phases[0], 1.2)
        later = handover.edge_times(times, phases[0], 1.2, after=2000 * PS)
        self.assertEqual(everything["rise"][2], 2)
        self.assertEqual(later["rise"][2], 1)

    def test_missing_transition_fails(self):
        times = [index * PS for index in range(100)]
        with self.assertRaisesRegex(handover.HandoverError, "no complete rise"):
            handover.edge_times(times, [0.0] * 100, 1.2)


class GapTest(unittest.TestCase):
    def test_gap_and_overlap(self):
        for gap in (120 * PS, 0.0, -40 * PS):
            times, phases = four_phases(gap, 70 * PS, 50 * PS)
            result = handover.handover_gaps(times, phases, 0.6, limit=250 * PS)
            self.assertEqual(len(result), 4)
            for values in result:
                self.assertTrue(values)
                for value in values:
                    self.assertAlmostEqual(value / PS, gap / PS, places=6)

    def test_ramp_gap_matches_the_measured_low_level(self):
        trise, tfall = 72 * PS, 57 * PS
        for gap in (80 * PS, -20 * PS):
            times, phases = four_phases(gap, trise, tfall)
            measured = handover.handover_gaps(times, phases, 0.35, limit=250 * PS)
            expected = handover.ramp_gap(gap, trise, tfall, 0.35, 1.2)
            self.assertAlmostEqual(expected / PS, gap / PS - 0.25 / 1.2 * 129, places=9)
            for values in measured:
                for value in values:
                    self.assertAlmostEqual(value / PS, expected / PS, places=6)

    def test_far_rise_fails(self):
        times, phases = four_phases(0.0, 50 * PS, 50 * PS)
        # phase 1 stays low, so phase 0 falls with no rise of phase 1 near it
        phases[1] = [0.0] * len(times)
        with self.assertRaisesRegex(handover.HandoverError, "phase 1 never rises"):
            handover.handover_gaps(times, phases, 0.6, limit=250 * PS)
        # phase 1 delayed by 150 ps (300 samples)
        times, phases = four_phases(0.0, 50 * PS, 50 * PS)
        phases[1] = [phases[1][0]] * 300 + phases[1][:-300]
        with self.assertRaisesRegex(handover.HandoverError, "within"):
            handover.handover_gaps(times, phases, 0.6, limit=100 * PS)

    def test_full_ramp(self):
        self.assertAlmostEqual(handover.full_ramp(48 * PS) / PS, 60.0)


class ReadColumnsTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, text):
        path = os.path.join(self.folder.name, "wave.dat")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_header_and_columns(self):
        times, columns = handover.read_columns(self.write(" time v(p0) v(p1)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n"))
        self.assertEqual(times, [0.0, 1e-12])
        self.assertEqual(columns, [[0.1, 0.3], [0.2, 0.4]])

    def test_garbled_and_ragged_lines_fail(self):
        with self.assertRaisesRegex(handover.HandoverError, ":2: not a number"):
            handover.read_columns(self.write(" 0 0.1\n 1e-12 0.x\n"))
        with self.assertRaisesRegex(handover.HandoverError, ":2: expected 2 columns"):
            handover.read_columns(self.write(" 0 0.1\n 1e-12 0.2 0.3\n"))
        with self.assertRaisesRegex(handover.HandoverError, ":2: time does not increase"):
            handover.read_columns(self.write(" 0 0.1\n 0 0.2\n"))
        with self.assertRaisesRegex(handover.HandoverError, "cannot read"):
            handover.read_columns(os.path.join(self.folder.name, "none.dat"))


class RuleTest(unittest.TestCase):
    def setUp(self):
        self.rows = handover.read_summary(os.path.join(CASES, "handover_summary.txt"))

    def test_worst_gain_and_rejection(self):
        gain = handover.worst(self.rows, ["code3", "code4"], "min")
        self.assertEqual(gain[0.0], (-2.41, "ss", "code4"))
        self.assertEqual(gain[200.0], (-2.54, "ss", "code4"))
        rejection = handover.worst(self.rows, ["code0_4fs"], "max")
        self.assertEqual(rejection[100.0], (-32.0, "tt", "code0_4fs"))
        self.assertEqual(rejection[200.0], (-25.0, "ss", "code0_4fs"))

    def test_missing_row_fails(self):
        rows = [row for row in self.rows if not (row["corner"] == "tt" and row["case"] == "code3" and row["gap_ps"] == 100)]
        with self.assertRaisesRegex(handover.HandoverError, "tt code3: 0 rows at gap 100"):
            handover.worst(rows, ["code3", "code4"], "min")

    def test_crossings_of_the_rows(self):
        gain = handover.worst(self.rows, ["code3", "code4"], "min")
        gaps = sorted(gain)
        values = [gain[gap][0] for gap in gaps]
        self.assertAlmostEqual(handover.limit_crossing(gaps, values, -2.5, "min", 0.0, "down"), -20 * 0.09 / 0.31)
        self.assertAlmostEqual(handover.limit_crossing(gaps, values, -2.5, "min", 0.0, "up"), 100 + 100 * 0.07 / 0.11)
        self.assertIsNone(handover.limit_crossing(gaps, values, -2.8, "min", 0.0, "down"))
        rejection = handover.worst(self.rows, ["code0_4fs"], "max")
        values = [rejection[gap][0] for gap in gaps]
        self.assertAlmostEqual(handover.limit_crossing(gaps, values, -30.0, "max", -20.0, "up"), 100 + 100 * 2 / 7)
        self.assertIsNone(handover.limit_crossing(gaps, values, -30.0, "max", 0.0, "down"))

    def test_crossing_needs_a_passing_start(self):
        with self.assertRaisesRegex(handover.HandoverError, "fails -2.5 dB already at 0 ps"):
            handover.limit_crossing([-20, 0, 20], [-2.7, -2.6, -2.4], -2.5, "min", 0, "up")
        with self.assertRaisesRegex(handover.HandoverError, "not a point"):
            handover.limit_crossing([-20, 0, 20], [-2.7, -2.4, -2.4], -2.5, "min", 10, "up")
        with self.assertRaisesRegex(handover.HandoverError, "must increase"):
            handover.limit_crossing([0, -20, 20], [-2.4, -2.7, -2.4], -2.5, "min", 0, "up")

    def test_crossing_per_curve_picks_the_limiting_corner(self):
        found, limiting = handover.curve_crossings(self.rows, ["code3", "code4"], -2.5, "min", "down")
        self.assertEqual(len(found), 4)
        self.assertEqual(limiting[:2], ("ss", "code4"))
        self.assertAlmostEqual(limiting[2], -20 * 0.09 / 0.31)
        found, limiting = handover.curve_crossings(self.rows, ["code3", "code4"], -2.5, "min", "up")
        self.assertEqual(limiting[:2], ("ss", "code4"))
        self.assertIn(("tt", "code3", None), found)
        # tt fails -30 dB first: at 100 + 100 * 2 / 6 ps against 100 + 100 * 3 / 8 ps for ss
        found, limiting = handover.curve_crossings(self.rows, ["code0_4fs"], -30.0, "max", "up")
        self.assertEqual(limiting[0], "tt")
        self.assertAlmostEqual(limiting[2], 100 + 100 * 2 / 6)
        self.assertIsNone(handover.curve_crossings(self.rows, ["code0_4fs"], -30.0, "max", "down")[1])

    def test_curve_that_never_passes_limits_every_gap(self):
        found, limiting = handover.curve_crossings(self.rows, ["code3", "code4"], -2.405, "min", "down")
        self.assertEqual(limiting[:2], ("ss", "code4"))
        self.assertEqual(limiting[2], math.inf)
        self.assertEqual(handover.format_gap(limiting[2]), "fails at every gap")
        _, limiting = handover.curve_crossings(self.rows, ["code3", "code4"], -2.405, "min", "up")
        self.assertEqual(limiting[2], -math.inf)

    def test_first_failure_wins_over_a_later_recovery(self):
        gaps = [0, 10, 20, 30]
        values = [-2.4, -2.6, -2.4, -2.7]
        self.assertAlmostEqual(handover.limit_crossing(gaps, values, -2.5, "min", 0, "up"), 5.0)

    def test_slope_per_ps_of_overlap(self):
        gain = handover.worst(self.rows, ["code3", "code4"], "min")
        gaps = sorted(gain)
        values = [gain[gap][0] for gap in gaps]
        self.assertAlmostEqual(handover.slope(gaps, values, 0.0, -20.0), 0.31 / 20)
        with self.assertRaisesRegex(handover.HandoverError, "not a point"):
            handover.slope(gaps, values, 0.0, -10.0)

    def test_tables_print_the_rule(self):
        output = io.StringIO()
        handover.tables(self.rows, 0.1, 3.0, out=output)
        text = output.getvalue()
        self.assertIn("| 0 | -30.0 | -2.400 | -2.410 | -37.000 | 0.090 | 7.00 |", text)
        self.assertIn("gain row (-2.5 dB): fails below -5.8 ps and above 163.6 ps", text)
        self.assertIn("rejection row (-30 dB): fails below beyond the sweep and above 128.6 ps", text)
        self.assertIn("gain change from 0 to 20 ps of overlap: -0.0155 dB per ps", text)
        self.assertIn("gain row + 0.1 dB (-2.4 dB): the curve fails -2.4 dB already at 0 ps", text)
        self.assertIn("least gap for -2.5 dB per corner: ss code4 -5.8 ps", text)
        self.assertIn("greatest gap for -30 dB per corner: tt 133.3 ps (ss 137.5 ps, tt 133.3 ps)", text)
        self.assertIn("ss code4: gain change per ps of less gap, -0.0155 from 0 to -20 ps", text)

    def test_summary_errors(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "summary.txt")
            with open(path, "w") as handle:
                handle.write("corner case gap_ps\n")
            with self.assertRaisesRegex(handover.HandoverError, "must name the fields"):
                handover.read_summary(path)
            with open(path, "w") as handle:
                handle.write(" ".join(handover.SUMMARY_FIELDS) + "\ntt code3 0 -25 -2.3 x -2.3 -110 192 90\n")
            with self.assertRaisesRegex(handover.HandoverError, "row 2: not a number"):
                handover.read_summary(path)

    def test_command_line(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = handover.main(["tables", os.path.join(CASES, "handover_summary.txt")])
        self.assertEqual(status, 0)
        self.assertIn("### worst corner per gap", output.getvalue())
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(handover.main(["tables", os.path.join(CASES, "none.txt")]), 1)


class TransferTest(unittest.TestCase):
    """H0 at 4 fs through h0_extract, with the tone frequency as its fs and whole tone periods."""

    def test_tone_at_four_fs_with_clock_part(self):
        fs, tone, amplitude = 500e6, 2e9, 0.05
        h0 = 0.03 * cmath.exp(-1.2j)
        step = 1e-12
        periods = 8  # of fs, so 32 tone periods
        times = [100e-9 + index * step for index in range(round(periods / fs / step) + 1)]
        runs = {"cos": [], "negcos": [], "sin": []}
        for time in times:
            response = h0 * cmath.exp(2j * math.pi * tone * time)
            clock = 0.004 * math.cos(2 * math.pi * fs * time + 0.3) + 0.002 * math.cos(2 * math.pi * tone * time)
            runs["cos"].append(amplitude * response.real + clock)
            runs["negcos"].append(-amplitude * response.real + clock)
            runs["sin"].append(amplitude * response.imag + clock)
        with tempfile.TemporaryDirectory() as folder:
            paths = []
            for name in ("cos", "negcos", "sin"):
                path = os.path.join(folder, name + ".dat")
                with open(path, "w") as handle:
                    handle.write(" time v(out)\n")
                    for time, value in zip(times, runs[name]):
                        handle.write(f" {time:.10e} {value:.15e}\n")
                paths.append(path)
            found, previous, _ = handover.transfer(*paths, tone, amplitude, 16)
            self.assertLess(abs(found - h0) / abs(h0), 1e-6)
            self.assertLess(abs(previous - h0) / abs(h0), 1e-6)
            with self.assertRaisesRegex(handover.HandoverError, "fewer than two windows"):
                handover.transfer(*paths, tone, amplitude, 20)


class RunScriptTest(unittest.TestCase):
    def test_settling_counts(self):
        # (R + Ron) C of ss_hot as typed before the elements file, 1356 Ohm and 1.103 pF
        product = 1356 * 1.103e-12
        self.assertEqual(run.settle_periods(4, 0, product=product), 216)
        self.assertEqual(run.settle_periods(4, -40, product=product), 216)
        self.assertEqual(run.settle_periods(4, 200, product=product), 359)
        self.assertEqual(run.settle_periods(0, 0, product=product), 120)
        self.assertEqual(run.settle_periods(4, 0, 2.0, product), 431)

    def test_settling_follows_the_slowest_corner_of_the_elements(self):
        values, _ = elements.load()
        corner, product = elements.slowest(values)
        self.assertEqual(corner, "ss_hot")
        figures = values["ss_hot"]
        self.assertEqual(product, (figures.rser_ohm + figures.ron_series_ohm) * figures.unit_f)
        for gap in (-40, 0, 200):
            self.assertEqual(run.settle_periods(4, gap), run.settle_periods(4, gap, product=product))

    def test_pulse_times(self):
        trise, tfall = run.pulse_times(0.0, 48 * PS, 40 * PS)
        self.assertAlmostEqual(trise / PS, 60.0)
        self.assertAlmostEqual(tfall / PS, 50.0)
        with self.assertRaisesRegex(ValueError, "does not fit"):
            run.pulse_times(480 * PS, 48 * PS, 40 * PS)
        with self.assertRaisesRegex(ValueError, "does not fit"):
            run.pulse_times(-200 * PS, 48 * PS, 40 * PS)

    def test_edges_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "edges.txt")
            with open(path, "w") as handle:
                handle.write("# corner rise_ps fall_ps\ntt 47.22 45.54  # sizing deck\nss_hot 58.26 56.81\n")
            edges = run.read_edges(path)
            self.assertAlmostEqual(edges["tt"][0] / PS, 47.22)
            self.assertAlmostEqual(edges["ss_hot"][1] / PS, 56.81)
            with open(path, "w") as handle:
                handle.write("tt 47.22\n")
            with self.assertRaises(SystemExit):
                run.read_edges(path)
            with open(path, "w") as handle:
                handle.write("tt 0 45\n")
            with self.assertRaises(SystemExit):
                run.read_edges(path)


if __name__ == "__main__":
    unittest.main()
