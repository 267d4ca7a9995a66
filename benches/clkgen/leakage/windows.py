#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.abspath(os.path.join(here, "..", "..", ".."))
NOVTILE = os.path.join(root, "target", "release", "novtile")
sys.path.insert(0, os.path.join(root, "benches"))

import corners  # noqa: E402
import elements  # noqa: E402

PERIOD = 2e-9
UNITS = 9  # code 4: five units of C0 and four bank units

LEAKAGE_LIMIT = 0.01778


class WindowError(Exception):
    pass


def gamma(corner, values):
    """Gamma = (Ts/4) / ((R + Ron) C) of code 4 at a corner, from the values of benches/elements.py."""
    try:
        figures = elements.find(values, corner)
    except elements.ElementError as error:
        raise WindowError(str(error))
    return (PERIOD / 4) / ((figures.rser_ohm + figures.ron_series_ohm) * UNITS * figures.unit_f)


def check_windows(text):
    """Four START:END fractions of the period, as novtile model --windows takes them."""
    parts = text.replace(",", " ").split()
    if len(parts) != 4:
        raise WindowError(f"'{text}' holds {len(parts)} windows, not 4")
    for part in parts:
        start, found, end = part.partition(":")
        try:
            start, end = float(start), float(end)
        except ValueError:
            raise WindowError(f"window '{part}' is not START:END")
        if not found or not (math.isfinite(start) and math.isfinite(end)) or not 0 < end - start < 1:
            raise WindowError(f"window '{part}' is not START:END with 0 < END - START < 1")
    return ",".join(parts)


def read_edges(path):
    """The windows line of an edges.txt that benches/clkgen/edges.py wrote."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WindowError(f"{path}: cannot read ({error.strerror})")
    found = [line.partition(" = ")[2] for line in lines if line.startswith("windows = ")]
    if len(found) != 1:
        raise WindowError(f"{path}: {len(found)} windows lines, not 1")
    return check_windows(found[0])


def read_samples(path):
    """Seed and windows of every row of a Monte Carlo windows file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WindowError(f"{path}: cannot read ({error.strerror})")
    if not lines or lines[0] != "seed,window0,window1,window2,window3":
        raise WindowError(f"{path}: no header seed,window0,window1,window2,window3")
    samples = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 5 or not fields[0].isdigit():
            raise WindowError(f"{path}:{number}: not a seed and four windows: {line}")
        samples.append((int(fields[0]), check_windows(",".join(fields[1:]))))
    if not samples:
        raise WindowError(f"{path}: no samples")
    return samples


def parse_model(text):
    """The complex H_-2 row of novtile model's csv output."""
    lines = text.splitlines()
    if not lines or lines[0] != "route,fin_fs,k,re,im,db":
        raise WindowError("novtile model printed no csv header")
    found = []
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 6:
            raise WindowError(f"novtile model printed a garbled row: {line}")
        if fields[0] == "htf" and fields[2] == "-2":
            try:
                value = complex(float(fields[3]), float(fields[4]))
            except ValueError:
                raise WindowError(f"novtile model printed a garbled row: {line}")
            if not (math.isfinite(value.real) and math.isfinite(value.imag)):
                raise WindowError(f"novtile model printed a row that is not finite: {line}")
            found.append(value)
    if len(found) != 1:
        raise WindowError(f"novtile model printed {len(found)} H_-2 rows, not 1")
    return found[0]


def model_vector(windows, corner_gamma):
    """Complex H_-2(fs) of the ideal model with the given windows."""
    command = [NOVTILE, "model", "--paths", "4", "--gamma", f"{corner_gamma:.9f}", "--k", "-2", "--fin", "1fs",
               "--windows", windows, "--format", "csv"]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise WindowError(f"cannot run {NOVTILE}: {error.strerror}")
    if result.returncode != 0:
        raise WindowError(f"novtile model failed: {result.stderr.strip()}")
    return parse_model(result.stdout)


def model_magnitude(windows, corner_gamma):
    return abs(model_vector(windows, corner_gamma))


def mean_plus_3sigma(values):
    """Mean + 3 sigma of magnitudes, with the sample standard deviation."""
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise WindowError("mean + 3 sigma needs two or more finite values")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, mean + 3 * sigma


def decibels(value):
    return 20 * math.log10(value) if value > 0 else -math.inf


def main(argv=None):
    parser = argparse.ArgumentParser(description="|H_-2(fs)| of measured windows through novtile model")
    parser.add_argument("--corner", default="tt", help="a corner of benches/elements.txt")
    parser.add_argument("--cells", default=elements.CELLS,
                        help="folder of novtile's netlists that the element values must match")
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument("--edges", nargs="+", help="edges.txt files of benches/clkgen/edges.py")
    group.add_argument("--samples", help="Monte Carlo windows file")
    arguments = parser.parse_args(argv)
    try:
        values, _ = elements.load(cells=arguments.cells)
        corner_gamma = gamma(arguments.corner, values)
        print(f"gamma = {corner_gamma:.6f}")
        if arguments.edges:
            for path in arguments.edges:
                magnitude = model_magnitude(read_edges(path), corner_gamma)
                print(f"{path}: leak_mag = {magnitude:.6g}, leak_db = {decibels(magnitude):.2f}")
        else:
            samples = read_samples(arguments.samples)
            magnitudes = [model_magnitude(windows, corner_gamma) for _, windows in samples]
            mean, sigma, statistic = mean_plus_3sigma(magnitudes)
            print(f"samples = {len(magnitudes)}")
            print(f"leak_mag_mean = {mean:.6g}")
            print(f"leak_mag_sigma = {sigma:.6g}")
            print(f"leak_mag_3sigma = {statistic:.6g}")
            print(f"leak_db_3sigma = {decibels(statistic):.2f}")
            print(f"leak_mag_greatest = {max(magnitudes):.6g}")
            print(f"limit = {LEAKAGE_LIMIT}")
    except (WindowError, elements.ElementError, corners.CornerError) as error:
        print(f"windows: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
