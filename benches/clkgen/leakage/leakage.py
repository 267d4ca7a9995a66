#!/usr/bin/env python3
import argparse
import math
import os
import sys

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.abspath(os.path.join(here, "..", "..", ".."))
sys.path.insert(0, os.path.join(here, "..", "handover"))
sys.path.insert(0, os.path.join(root, "benches"))

import corners  # noqa: E402
import elements  # noqa: E402
import handover  # noqa: E402
import run as study  # noqa: E402
import windows  # noqa: E402

BUILD = os.path.join(root, "build", "clkgen", "leakage")
NOVTILE = os.path.join(root, "target", "release", "novtile")
PERIOD = study.PERIOD
CORNER = "tt"
CODE = 4
CELLS = ["np_rser", "np_swpair"]
DRIVES = (("cos", 90), ("negcos", -90), ("sin", 0))


class LeakageError(Exception):
    pass


def parse_edges(text):
    """Eight times in ps: rise and fall through 0.6 V of phases 0 to 3, in that order."""
    try:
        values = [float(item) * 1e-12 for item in text.split(",")]
    except ValueError:
        raise LeakageError(f"--edges '{text}' is not a list of numbers")
    if len(values) != 8 or not all(math.isfinite(value) for value in values):
        raise LeakageError(f"--edges needs eight finite times, got {len(values)}")
    edges = [(values[2 * path], values[2 * path + 1]) for path in range(4)]
    for path, (rise, fall) in enumerate(edges):
        if not 0 < fall - rise < PERIOD:
            raise LeakageError(f"phase {path} falls {(fall - rise) * 1e12:g} ps after it rises")
    return edges


def model_h_minus2(edges, gamma):
    """|H_-2(fs)| of the ideal model with the windows between the 0.6 V crossings."""
    text = ",".join(f"{rise / PERIOD:.9f}:{fall / PERIOD:.9f}" for rise, fall in edges)
    try:
        return windows.model_magnitude(text, gamma)
    except windows.WindowError as error:
        raise LeakageError(str(error))


def pulses(edges, rise1090, fall1090):
    """Linear ramps (0-100 %) of the given 10-90 % times, and the delay and width of every phase's pulse."""
    trise, tfall = handover.full_ramp(rise1090), handover.full_ramp(fall1090)
    delays = [rise - trise / 2 for rise, _ in edges]
    widths = [fall - rise - trise / 2 - tfall / 2 for rise, fall in edges]
    if min(delays) < 0 or min(widths) < 0:
        raise LeakageError("the edges leave no room for the ramps of the pulses")
    return trise, tfall, delays, widths


def write_pulses(folder, delays, widths, drives, digits=6):
    """Adds the pulses to params.inc; drives 1 runs all three drives in one ngspice run."""
    with open(os.path.join(folder, "params.inc"), "a") as handle:
        for path in range(4):
            handle.write(f".param delay{path}={delays[path]:.{digits}g} width{path}={widths[path]:.{digits}g}\n")
        handle.write(f".param drives={drives}\n")


def kit_h_minus2(edges, rise1090, fall1090, name, jobs, cells, product):
    """|H_-2(fs)| and |H0(fs)| of the switch pairs on ideal pulses through the same 0.6 V crossings.

    cells is the snapshot of novtile's netlists, product the (R + Ron) C of one unit that sets the settling.
    """
    trise, tfall, delays, widths = pulses(edges, rise1090, fall1090)
    shortest = min(fall - rise for rise, fall in edges)
    settle = study.settle_periods(CODE, (PERIOD / 4 - shortest) * 1e12, product=product)
    folders = []
    tasks = []
    for drive, phase in DRIVES:
        folder = os.path.join(BUILD, name, drive)
        folders.append(folder)

        def one(folder=folder, phase=phase):
            study.write_run(folder, CORNER, CODE, study.FS, 0.0, trise, tfall, settle, study.WINDOW, "1p", phase, 0)
            study.copy_cells(cells, folder, CELLS)
            write_pulses(folder, delays, widths, 0)
            return study.ngspice(folder, os.path.join(here, "leakage.cir"))

        tasks.append(one)
    study.parallel(jobs, tasks)
    paths = [os.path.join(folder, "out.dat") for folder in folders]
    h0, _, h_minus2 = handover.transfer(*paths, study.FS, study.AMPLITUDE, study.RESULT_PERIODS)
    return abs(h_minus2), abs(h0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="|H_-2(fs)| of given phase edges, kit switches against the model")
    parser.add_argument("--edges", required=True, help="rise,fall of ph0 to ph3 through 0.6 V, in ps")
    parser.add_argument("--rise", type=float, required=True, help="10-90 %% rise time in ps")
    parser.add_argument("--fall", type=float, required=True, help="10-90 %% fall time in ps")
    parser.add_argument("--name", required=True, help="folder under build/clkgen/leakage")
    parser.add_argument("--cells", default=elements.CELLS, help="folder of novtile's netlists")
    arguments = parser.parse_args(argv)
    try:
        edges = parse_edges(arguments.edges)
        values, _ = elements.load(cells=arguments.cells)
        gamma = windows.gamma(CORNER, values)
        product = elements.slowest(values)[1]
        jobs = study.jobs_from_environment()
        model = model_h_minus2(edges, gamma)
        cells = os.path.join(BUILD, arguments.name, "cells")
        study.snapshot_cells(arguments.cells, cells, CELLS)
        kit, h0 = kit_h_minus2(edges, arguments.rise * 1e-12, arguments.fall * 1e-12, arguments.name, jobs,
                               cells, product)
    except (LeakageError, windows.WindowError, elements.ElementError, corners.CornerError, study.CellError,
            handover.HandoverError, RuntimeError, OSError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    print(f"gamma = {gamma:.6f}")
    print(f"model_h_minus2 = {model:.6g}")
    print(f"model_h_minus2_db = {20 * math.log10(model):.3f}")
    print(f"kit_h_minus2 = {kit:.6g}")
    print(f"kit_h_minus2_db = {20 * math.log10(kit):.3f}")
    print(f"kit_h0_db = {20 * math.log10(h0):.3f}")
    print(f"ratio = {kit / model:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
