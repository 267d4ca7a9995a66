import math
import os
import sys
import tempfile
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "benches", "clkgen", "leakage"))
sys.path.insert(0, os.path.join(here, "..", "benches", "clkgen", "handover"))
sys.path.insert(0, os.path.join(here, "..", "benches"))

import elements  # noqa: E402
import leakage  # noqa: E402
import windows  # noqa: E402

EQUAL = "0.1:0.35 0.35:0.6 0.6:0.85 0.85:1.1"


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class Statistic(unittest.TestCase):
    def test_hand_values(self):
        # mean 2, sample sigma 1, so 2 + 3 = 5
        mean, sigma, statistic = windows.mean_plus_3sigma([1.0, 2.0, 3.0])
        self.assertAlmostEqual(mean, 2.0)
        self.assertAlmostEqual(sigma, 1.0)
        self.assertAlmostEqual(statistic, 5.0)

    def test_order_does_not_matter(self):
        forward = windows.mean_plus_3sigma([0.001, 0.004, 0.002])
        backward = windows.mean_plus_3sigma([0.002, 0.004, 0.001])
        for first, second in zip(forward, backward):
            self.assertAlmostEqual(first, second)

    def test_one_sample_or_nan_fails(self):
        with self.assertRaises(windows.WindowError):
            windows.mean_plus_3sigma([0.01])
        with self.assertRaises(windows.WindowError):
            windows.mean_plus_3sigma([0.01, math.nan])

    def test_statistic_either_side_of_the_limit(self):
        # for 0.01 and 0.01 + d the statistic is 0.01 + d (1/2 + 3/sqrt(2)), which is 0.01778 at d = 0.0029680
        step = 0.00778 / (0.5 + 3 / math.sqrt(2))
        below = windows.mean_plus_3sigma([0.01, 0.01 + step - 1e-6])[2]
        above = windows.mean_plus_3sigma([0.01 + step + 1e-6, 0.01])[2]
        self.assertLess(below, windows.LEAKAGE_LIMIT)
        self.assertGreater(above, windows.LEAKAGE_LIMIT)


class Windows(unittest.TestCase):
    def test_equal_windows_pass(self):
        self.assertEqual(windows.check_windows(EQUAL), EQUAL.replace(" ", ","))

    def test_wrong_count_fails(self):
        with self.assertRaises(windows.WindowError):
            windows.check_windows("0.1:0.35 0.35:0.6 0.6:0.85")

    def test_garbled_or_empty_window_fails(self):
        for text in ("0.1:0.35 0.35-0.6 0.6:0.85 0.85:1.1", "0.1:0.35 0.35:x 0.6:0.85 0.85:1.1",
                     "0.1:0.35 0.35:0.35 0.6:0.85 0.85:1.1", "0.1:0.35 0.35:1.5 0.6:0.85 0.85:1.1"):
            with self.assertRaises(windows.WindowError):
                windows.check_windows(text)

    def test_edges_file(self):
        path = write(f"threshold_v = 0.6\nwindows = {EQUAL}\n")
        self.assertEqual(windows.read_edges(path), EQUAL.replace(" ", ","))

    def test_edges_file_without_windows_fails(self):
        with self.assertRaises(windows.WindowError):
            windows.read_edges(write("threshold_v = 0.6\n"))
        with self.assertRaises(windows.WindowError):
            windows.read_edges(os.path.join(here, "cases", "no_such_edges.txt"))

    def test_samples_file(self):
        path = write("seed,window0,window1,window2,window3\n1," + EQUAL.replace(" ", ",") + "\n")
        self.assertEqual(windows.read_samples(path), [(1, EQUAL.replace(" ", ","))])

    def test_garbled_samples_fail(self):
        for text in ("", "seed,window0\n", "seed,window0,window1,window2,window3\n",
                     "seed,window0,window1,window2,window3\nx," + EQUAL.replace(" ", ",") + "\n",
                     "seed,window0,window1,window2,window3\n1,0.1:0.35,0.35:0.6\n"):
            with self.assertRaises(windows.WindowError):
                windows.read_samples(write(text))

    def test_gamma_of_tt_by_hand(self):
        # 0.5 ns / ((999.7 + 214.2) Ohm * 9 * 1.0026 pF) = 0.045647
        values, _ = elements.load(os.path.join(here, "cases", "corners_elements_good.txt"))
        self.assertAlmostEqual(windows.gamma("tt", values), 0.045647, places=5)
        with self.assertRaises(windows.WindowError):
            windows.gamma("nokit_corner", values)

    def test_gamma_reads_the_elements_file(self):
        values, _ = elements.load()
        figures = values["ss_hot"]
        by_hand = 0.5e-9 / ((figures.rser_ohm + figures.ron_series_ohm) * 9 * figures.unit_f)
        self.assertAlmostEqual(windows.gamma("ss_hot", values), by_hand, places=12)
        self.assertLess(windows.gamma("ss_hot", values), windows.gamma("tt", values))
        self.assertLess(windows.gamma("tt", values), windows.gamma("ff_cold", values))


class Edges(unittest.TestCase):
    def test_eight_edges(self):
        edges = leakage.parse_edges("75,425,575,915,1075,1425,1575,1915")
        self.assertEqual(len(edges), 4)
        self.assertAlmostEqual(edges[1][1], 915e-12)

    def test_wrong_count_or_order_fails(self):
        for text in ("75,425,575,915,1075,1425,1575", "75,425,575,915,1075,1425,1575,x",
                     "75,425,575,560,1075,1425,1575,1915", "75,425,575,915,1075,1425,1575,nan"):
            with self.assertRaises(leakage.LeakageError):
                leakage.parse_edges(text)


if __name__ == "__main__":
    unittest.main()
