import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "np4"))

import tones  # noqa: E402

FS = 500e6


def lorentzian(offset, peak=0.8, centre=0.25e6, bandwidth=11e6):
    return peak / math.sqrt(1 + ((offset - centre) / (bandwidth / 2)) ** 2)


def write_run(folder, offsets, gains, phases, periods=40, step=10e-12, amplitude=0.05, columns=("v(out)",)):
    os.makedirs(folder, exist_ok=True)
    share = amplitude / len(offsets)
    count = round(periods / FS / step)
    with open(os.path.join(folder, "waves.dat"), "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for index in range(count + 1):
            time = index * step
            value = sum(share * gain * math.cos(2 * math.pi * (FS + offset) * time + phase)
                        for offset, gain, phase in zip(offsets, gains, phases))
            # the clock part on fs and 2 fs must not reach the tones
            value += 0.01 * math.cos(2 * math.pi * FS * time) + 0.003 * math.sin(4 * math.pi * FS * time)
            handle.write(f"{time:.6e} " + " ".join(f"{value:.12e}" for _ in columns) + "\n")
    with open(os.path.join(folder, "offsets"), "w") as handle:
        handle.write(" ".join(f"{offset:.0f}" for offset in offsets) + "\n")


class Components(unittest.TestCase):
    def test_gains_and_phases_come_back(self):
        offsets = [-16e6, -8e6, 4e6, 12e6]
        gains = [0.3, 0.5, 0.7, 0.4]
        phases = [0.3, -1.0, 2.0, 0.0]
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, offsets, gains, phases, periods=130)
            found = tones.measure([folder], 0.05, 125)
        for (offset, value), expected, gain, phase in zip(found, offsets, gains, phases):
            self.assertEqual(offset, expected)
            self.assertAlmostEqual(abs(value), gain, places=6)
            self.assertAlmostEqual(math.remainder(math.atan2(value.imag, value.real) - phase, 2 * math.pi), 0,
                                   places=6)

    def test_a_window_of_broken_cycles_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, [3e6], [0.5], [0.0])
            times, values = tones.read_output(os.path.join(folder, "waves.dat"))
            with self.assertRaisesRegex(tones.ToneError, "whole number"):
                tones.components(times, values, [FS + 3e6], 25)

    def test_a_window_longer_than_the_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, [4e6], [0.5], [0.0], periods=20)
            with self.assertRaisesRegex(tones.ToneError, "starts at"):
                tones.measure([folder], 0.05, 25)

    def test_missing_and_garbled_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(tones.ToneError, "cannot read"):
                tones.read_output(os.path.join(folder, "waves.dat"))
            path = os.path.join(folder, "waves.dat")
            with open(path, "w") as handle:
                handle.write("time v(out)\n0 0\n1e-11 x\n2e-11 0\n")
            with self.assertRaisesRegex(tones.ToneError, ":3: not a number: 1e-11 x"):
                tones.read_output(path)
            with open(path, "w") as handle:
                handle.write("time v(com)\n0 0\n1e-11 0\n2e-11 0\n")
            with self.assertRaisesRegex(tones.ToneError, "no column named v\\(out\\)"):
                tones.read_output(path)
            with open(path, "w") as handle:
                handle.write("time v(out)\n0 0\n2e-11 0\n1e-11 0\n")
            with self.assertRaisesRegex(tones.ToneError, ":4: time goes backwards"):
                tones.read_output(path)

    def test_a_repeated_time_breaks_the_grid(self):
        step = 10e-12
        times = [index * step for index in range(5001)]
        times.insert(2500, times[2500])
        values = [0.0] * len(times)
        with self.assertRaisesRegex(tones.ToneError, "even grid"):
            tones.components(times, values, [FS + 20e6], 25)

    def test_a_missing_offsets_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, [4e6], [0.5], [0.0])
            os.remove(os.path.join(folder, "offsets"))
            with self.assertRaisesRegex(tones.ToneError, "offsets"):
                tones.measure([folder], 0.05, 25)


class Band(unittest.TestCase):
    def test_a_lorentzian_gives_its_bandwidth_centre_and_peak(self):
        offsets = [-16e6, -12e6, -8e6, -4e6, 4e6, 8e6, 12e6, 16e6]
        band = tones.fit_band([FS + offset for offset in offsets], [lorentzian(offset) for offset in offsets])
        self.assertAlmostEqual(band["bw_hz"] / 11e6, 1, places=6)
        self.assertAlmostEqual(band["centre_hz"] - FS, 0.25e6, delta=200)
        self.assertAlmostEqual(band["peak"], 0.8, places=7)

    def test_a_skewed_band_keeps_its_edges(self):
        offsets = [-16e6, -12e6, -8e6, -4e6, 4e6, 8e6, 12e6, 16e6]

        def inverse(x):
            return 1 + (x / 5.5) ** 2 + 0.002 * x ** 3 / 5.5 ** 3

        gains = [1 / math.sqrt(inverse(offset / 1e6)) for offset in offsets]
        band = tones.fit_band([FS + offset for offset in offsets], gains)

        # the crossings of twice the least value, by bisection on the cubic itself
        least = min(inverse(x / 1000) for x in range(-8000, 8001))

        def edge(inside, outside):
            for _ in range(200):
                middle = (inside + outside) / 2
                if inverse(middle) >= 2 * least:
                    outside = middle
                else:
                    inside = middle
            return middle

        expected = (edge(0, 16) - edge(0, -16)) * 1e6
        self.assertAlmostEqual(band["bw_hz"] / expected, 1, places=5)

    def test_the_order_of_the_tones_does_not_matter(self):
        offsets = [-16e6, -8e6, -4e6, 4e6, 12e6, 16e6]
        gains = [lorentzian(offset) for offset in offsets]
        forward = tones.fit_band([FS + offset for offset in offsets], gains)
        backward = tones.fit_band([FS + offset for offset in reversed(offsets)], list(reversed(gains)))
        self.assertAlmostEqual(forward["bw_hz"], backward["bw_hz"], delta=1e-3)

    def test_a_bandwidth_just_wider_reads_wider(self):
        offsets = [-12e6, -8e6, -4e6, 4e6, 8e6, 12e6]
        narrow = tones.fit_band([FS + f for f in offsets], [lorentzian(f, bandwidth=11e6) for f in offsets])
        wide = tones.fit_band([FS + f for f in offsets], [lorentzian(f, bandwidth=11.01e6) for f in offsets])
        self.assertGreater(wide["bw_hz"], narrow["bw_hz"])
        self.assertAlmostEqual(wide["bw_hz"] / narrow["bw_hz"], 11.01 / 11, places=5)

    def test_tones_without_a_band_fail(self):
        offsets = [-8e6, -4e6, 0, 4e6, 8e6, 12e6]
        with self.assertRaisesRegex(tones.ToneError, "edge of the tones|outside"):
            tones.fit_band([FS + f for f in offsets], [0.5, 0.45, 0.4, 0.35, 0.3, 0.25])
        narrow = [-1e6, -0.5e6, 0, 0.5e6, 1e6, 1.5e6]
        with self.assertRaisesRegex(tones.ToneError, "outside the tones"):
            tones.fit_band([FS + f for f in narrow], [lorentzian(f) for f in narrow])
        with self.assertRaisesRegex(tones.ToneError, "at least 6"):
            tones.fit_band([FS, FS + 1e6, FS + 2e6], [0.5, 0.4, 0.3])
        with self.assertRaisesRegex(tones.ToneError, "positive"):
            tones.fit_band([FS + f for f in offsets], [0.5, 0.0, 0.4, 0.3, 0.2, 0.1])
        with self.assertRaisesRegex(tones.ToneError, "twice"):
            tones.fit_band([FS, FS, FS + 2e6, FS + 3e6, FS + 4e6, FS + 5e6], [0.5] * 6)


if __name__ == "__main__":
    unittest.main()
