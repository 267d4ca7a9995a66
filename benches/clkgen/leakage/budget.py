#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import sys

import numpy

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.abspath(os.path.join(here, "..", "..", ".."))
sys.path.insert(0, here)
sys.path.insert(0, os.path.join(here, "..", "handover"))
sys.path.insert(0, os.path.join(root, "benches"))

import corners  # noqa: E402
import elements  # noqa: E402
import mismatch  # noqa: E402
import windows  # noqa: E402

CLOCK = os.path.join(root, "benches", "clkgen", "timing", "mc_extracted_windows_0v6.csv")
SWITCHES = os.path.join(mismatch.BUILD, "mc_tt", "samples.csv")
FLOOR = os.path.join(mismatch.BUILD, "mc_tt_floor", "samples.csv")
TIMING = mismatch.TIMING
LIMIT = windows.LEAKAGE_LIMIT
POPULATION = 1_000_000


class BudgetError(Exception):
    pass


# model route


def model_vector(window_text, gamma):
    """Complex H_-2(fs) of ideal switches on the given windows."""
    try:
        return windows.model_vector(window_text, gamma)
    except windows.WindowError as error:
        raise BudgetError(str(error))


# fit and draws


def fit(values):
    """Mean vector and 2 by 2 covariance (n - 1) of the real and imaginary parts of two or more values."""
    if len(values) < 2:
        raise BudgetError(f"{len(values)} samples, a fit needs two or more")
    array = numpy.array([[value.real, value.imag] for value in values], dtype=float)
    if not numpy.all(numpy.isfinite(array)):
        raise BudgetError("a sample is not finite")
    mean = array.mean(axis=0)
    covariance = numpy.cov(array.T, ddof=1)
    return complex(mean[0], mean[1]), covariance


def spread_rms(covariance):
    """rms magnitude of a zero-mean part with this covariance."""
    return math.sqrt(float(numpy.trace(covariance)))


def draw(systematic, covariances, sets, size, seed):
    """|H_-2| of `sets` sets of `size` samples: the systematic vector plus one draw of every part."""
    if sets < 1 or size < 2:
        raise BudgetError("draws need one set or more of two samples or more")
    generator = numpy.random.default_rng(seed)
    total = numpy.full((sets, size), systematic, dtype=complex)
    for covariance in covariances:
        covariance = numpy.asarray(covariance, dtype=float)
        if covariance.shape != (2, 2) or not numpy.all(numpy.isfinite(covariance)):
            raise BudgetError("a covariance is not a finite 2 by 2 matrix")
        parts = generator.multivariate_normal([0.0, 0.0], covariance, size=(sets, size), method="eigh")
        total += parts[..., 0] + 1j * parts[..., 1]
    return numpy.abs(total)


def set_statistics(magnitudes):
    """Mean + 3 sigma (n - 1) of every row."""
    magnitudes = numpy.asarray(magnitudes, dtype=float)
    if magnitudes.ndim != 2 or magnitudes.shape[1] < 2:
        raise BudgetError("set statistics need rows of two or more magnitudes")
    return magnitudes.mean(axis=1) + 3 * magnitudes.std(axis=1, ddof=1)


def spread(statistics, limit=LIMIT):
    """5, 50 and 95 % points of the set statistics and the fraction of sets above the limit."""
    statistics = numpy.asarray(statistics, dtype=float)
    if statistics.size == 0 or not numpy.all(numpy.isfinite(statistics)):
        raise BudgetError("no finite set statistics")
    low, middle, high = numpy.percentile(statistics, [5, 50, 95])
    return float(low), float(middle), float(high), float(numpy.mean(statistics > limit))


def population(systematic, covariances, seed):
    """Mean + 3 sigma of the magnitude over one long draw, the figure a set estimates."""
    magnitudes = draw(systematic, covariances, 1, POPULATION, seed)[0]
    return float(magnitudes.mean() + 3 * magnitudes.std(ddof=1))


# commands


def clock_vectors(path, gamma):
    try:
        samples = windows.read_samples(path)
    except windows.WindowError as error:
        raise BudgetError(str(error))
    return [model_vector(text, gamma) for _, text in samples]


def systematic_vector(corner, values):
    path = os.path.join(TIMING, f"extracted_{corner}", "edges.txt")
    try:
        return model_vector(windows.read_edges(path), windows.gamma(corner, values))
    except windows.WindowError as error:
        raise BudgetError(str(error))


def polar(value):
    return f"{abs(value):.6f} at {math.degrees(cmath.phase(value)):.1f} deg"


def model_command(arguments):
    switches = [row[1] for row in mismatch.read_samples(arguments.switches)]
    floor = [row[1] for row in mismatch.read_samples(arguments.floor)]
    if len(floor) != 1:
        raise BudgetError(f"{corners.shown(arguments.floor)} holds {len(floor)} samples, the floor is one")
    values, _ = elements.load(cells=arguments.cells)
    try:
        gamma = windows.gamma("tt", values)
    except windows.WindowError as error:
        raise BudgetError(str(error))
    clock = clock_vectors(arguments.clock, gamma)
    clock_mean, clock_covariance = fit(clock)
    switch_mean, switch_covariance = fit(switches)
    clock_figures = mismatch.statistics([abs(value) for value in clock])
    switch_figures = mismatch.statistics([abs(value) for value in switches])
    print(f"clock samples: {len(clock)} from {corners.shown(arguments.clock)}, Gamma {gamma:.6f}")
    print(f"  mean vector {polar(clock_mean)}, rms about it {spread_rms(clock_covariance):.6f}")
    print(f"  |H_-2| mean {clock_figures['mean']:.6f}, sigma {clock_figures['sigma']:.6f}, "
          f"mean + 3 sigma {clock_figures['statistic']:.6f}")
    print(f"switch and capacitor samples: {len(switches)} from {corners.shown(arguments.switches)}")
    print(f"  mean vector {polar(switch_mean)}, rms about it {spread_rms(switch_covariance):.6f}")
    print(f"  |H_-2| rms {switch_figures['rms']:.6f}, mean + 3 sigma {switch_figures['statistic']:.6f}")
    print(f"floor without mismatch: {polar(floor[0])} from {corners.shown(arguments.floor)}")

    # the switch part is drawn about zero and its sample mean left out, because the run without mismatch
    # puts the bench's own systematic at the floor
    both = [clock_covariance, switch_covariance]
    choices = []
    for corner in arguments.systematic.split(","):
        vector = systematic_vector(corner, values)
        print(f"clock systematic of extracted_{corner}: {polar(vector)}")
        choices.append((f"extracted_{corner}", vector + floor[0], both))
    choices.append(("mean of the clock samples", clock_mean + floor[0], both))
    choices.append((f"extracted_{arguments.systematic.split(',')[0]}, clock part only", choices[0][1],
                    [clock_covariance]))
    print(f"{arguments.sets} sets of {arguments.size} samples, seed {arguments.seed}, limit {LIMIT}")
    print("| systematic | magnitude | population mean + 3 sigma | 5 % | 50 % | 95 % | sets above the limit |")
    print("|---|---|---|---|---|---|---|")
    for label, systematic, covariances in choices:
        statistics = set_statistics(draw(systematic, covariances, arguments.sets, arguments.size, arguments.seed))
        low, middle, high, above = spread(statistics)
        whole = population(systematic, covariances, arguments.seed + 1)
        print(f"| {label} | {abs(systematic):.5f} | {whole:.5f} | {low:.5f} | {middle:.5f} | {high:.5f} "
              f"| {round(above * statistics.size)} of {statistics.size} ({100 * above:.2f} %) |")


def frame_command(arguments):
    """Phase of H_-2 of the switch pairs against the model on the windows of an earlier leakage.py run."""
    values, _ = elements.load(cells=arguments.cells)
    folder = os.path.join(mismatch.BUILD, arguments.name)
    paths = [os.path.join(folder, drive, "out.dat") for drive in mismatch.DRIVES]
    try:
        edges = mismatch.leakage.parse_edges(arguments.edges)
        _, _, kit = mismatch.handover.transfer(*paths, mismatch.study.FS, mismatch.study.AMPLITUDE,
                                               mismatch.study.RESULT_PERIODS)
        gamma = windows.gamma("tt", values)
    except (mismatch.leakage.LeakageError, mismatch.handover.HandoverError, windows.WindowError) as error:
        raise BudgetError(str(error))
    text = ",".join(f"{rise / mismatch.PERIOD:.9f}:{fall / mismatch.PERIOD:.9f}" for rise, fall in edges)
    model = model_vector(text, gamma)
    print(f"switch pairs {polar(kit)}")
    print(f"model {polar(model)}")
    print(f"rotation {math.degrees(cmath.phase(kit / model)):.1f} deg")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the leakage budget of np4 and the spread of its 20-sample figure")
    parser.add_argument("--cells", default=elements.CELLS, help="folder of novtile's netlists")
    commands = parser.add_subparsers(dest="command", required=True)
    model = commands.add_parser("model", help="fit the parts and draw sets of samples")
    model.add_argument("--clock", default=CLOCK, help="Monte Carlo windows of the clock generator")
    model.add_argument("--switches", default=SWITCHES, help="samples.csv of mismatch.py")
    model.add_argument("--floor", default=FLOOR, help="samples.csv of the run without mismatch")
    model.add_argument("--systematic", default="tt,ff_cold", help="corners whose extracted edges give the systematic")
    model.add_argument("--sets", type=int, default=10000)
    model.add_argument("--size", type=int, default=20)
    model.add_argument("--seed", type=int, default=1)
    frame = commands.add_parser("frame", help="phase of the switch pairs' H_-2 against the model")
    frame.add_argument("--name", default="alternating", help="leakage.py run under build/clkgen/leakage")
    frame.add_argument("--edges", default="75,425,575,915,1075,1425,1575,1915", help="the edges of that run, in ps")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "model":
            model_command(arguments)
        else:
            frame_command(arguments)
    except (BudgetError, mismatch.MismatchError, elements.ElementError, corners.CornerError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
