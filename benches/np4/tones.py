#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "clkgen"))

import edges as edge_reader  # noqa: E402

FS = 500e6


class ToneError(Exception):
    pass


def read_output(path, column="v(out)"):
    """Times and one column of an ngspice wrdata file with a header line."""
    try:
        times, columns = edge_reader.read_columns(path, [column])
    except edge_reader.EdgeError as error:
        raise ToneError(str(error))
    return times, columns[column]


def components(times, values, frequencies, window_periods, fs=FS):
    """The complex amplitude of each frequency over the last window_periods whole periods of fs.

    The window must hold a whole number of periods of every frequency, and the samples must lie on an even
    grid that divides it, so that the trapezoid sum is exact for the tones.
    """
    period = 1 / fs
    end = math.floor(times[-1] / period + 1e-6) * period
    start = end - window_periods * period
    if start < times[0] - 1e-15:
        raise ToneError(f"the file starts at {times[0]:.4g} s, after the window's start at {start:.4g} s")
    window = end - start
    for frequency in frequencies:
        cycles = frequency * window
        if abs(cycles - round(cycles)) > 1e-6:
            raise ToneError(f"{frequency / 1e6:g} MHz makes {cycles:.6f} cycles in the window, not a whole number")
    first = min(range(len(times)), key=lambda index: abs(times[index] - start))
    last = min(range(len(times)), key=lambda index: abs(times[index] - end))
    step = (end - start) / (last - first) if last > first else 0
    if step <= 0 or any(abs(times[first + index] - (start + index * step)) > 1e-3 * step
                        for index in range(last - first + 1)):
        raise ToneError("the samples do not lie on an even grid over the window (linearize before wrdata)")
    found = []
    for frequency in frequencies:
        total = 0j
        for index in range(first, last):
            total += values[index] * cmath.exp(-2j * math.pi * frequency * times[index])
        found.append(2 * total / (last - first))
    return found


def fit_band(frequencies, gains, degree=4):
    """Peak gain, centre and -3 dB bandwidth from 1/|H|^2 fitted by a polynomial in frequency.

    The response around fs is skewed, so a quadratic, which is exact for one pole, misses both edges; a
    polynomial of degree 4 left 6e-5 of 1/|H|^2 unexplained over eight tones of a kit run. Both edges must
    lie inside the span of the tones.
    """
    if len(frequencies) != len(gains) or len(frequencies) < degree + 2:
        raise ToneError(f"the fit needs at least {degree + 2} tones with one gain each")
    if len(set(frequencies)) != len(frequencies):
        raise ToneError("a tone appears twice")
    if not all(gain > 0 and math.isfinite(gain) for gain in gains):
        raise ToneError("every gain must be positive and finite")
    middle = sum(frequencies) / len(frequencies)
    offsets = numpy.array([(frequency - middle) / 1e6 for frequency in frequencies])
    targets = numpy.array([1 / gain ** 2 for gain in gains])
    polynomial = numpy.polynomial.Polynomial.fit(offsets, targets, degree).convert()

    # least value on a fine grid, then the two crossings of twice that value
    grid = numpy.linspace(offsets.min(), offsets.max(), 200001)
    values = polynomial(grid)
    index = int(values.argmin())
    least = float(values[index])
    if not least > 0:
        raise ToneError("the fitted 1/|H|^2 falls to zero, so the peak is undefined")
    if index in (0, len(grid) - 1):
        raise ToneError("the peak lies at the edge of the tones, so they hold no band")

    def crossing(side):
        span = grid[:index + 1] if side < 0 else grid[index:]
        above = numpy.nonzero(polynomial(span) >= 2 * least)[0]
        if not len(above):
            raise ToneError("a -3 dB edge lies outside the tones")
        outer = span[above[-1]] if side < 0 else span[above[0]]
        inner = grid[index]
        for _ in range(100):
            middle_point = (outer + inner) / 2
            if polynomial(middle_point) >= 2 * least:
                outer = middle_point
            else:
                inner = middle_point
        return (outer + inner) / 2

    lower, upper = crossing(-1), crossing(1)
    return {"peak": 1 / math.sqrt(least), "centre_hz": middle + grid[index] * 1e6,
            "bw_hz": (upper - lower) * 1e6}


def measure(folders, amplitude, window_periods, fs=FS):
    """(offset, H0) of every tone of the runs, sorted by offset."""
    found = []
    for folder in folders:
        path = os.path.join(folder, "offsets")
        try:
            with open(path) as handle:
                offsets = [float(item) for item in handle.read().split()]
        except OSError as error:
            raise ToneError(f"{path}: {error.strerror}")
        except ValueError:
            raise ToneError(f"{path}: an offset is not a number")
        if not offsets:
            raise ToneError(f"{path}: no offsets")
        times, values = read_output(os.path.join(folder, "waves.dat"))
        share = amplitude / len(offsets)
        values_found = components(times, values, [fs + offset for offset in offsets], window_periods, fs)
        found += [(offset, value / share) for offset, value in zip(offsets, values_found)]
    return sorted(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bandwidth around fs from runs of run.py tones")
    parser.add_argument("folders", nargs="+", help="run folders holding waves.dat and offsets")
    parser.add_argument("--amplitude", type=float, default=0.05, help="peak of the sum of the tones, V")
    parser.add_argument("--window", type=int, default=125, help="periods of fs at the end of each run")
    arguments = parser.parse_args(argv)
    try:
        found = measure(arguments.folders, arguments.amplitude, arguments.window)
        band = fit_band([FS + offset for offset, _ in found], [abs(value) for _, value in found])
    except ToneError as error:
        print(f"tones.py: {error}", file=sys.stderr)
        return 1
    for offset, value in found:
        print(f"tone {offset / 1e6:+.3f} MHz h0_db {20 * math.log10(abs(value)):.4f} "
              f"h0_deg {math.degrees(cmath.phase(value)):.3f}")
    print(f"peak_db {20 * math.log10(band['peak']):.4f}")
    print(f"centre_shift_hz {band['centre_hz'] - FS:.0f}")
    print(f"bw_hz {band['bw_hz']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
