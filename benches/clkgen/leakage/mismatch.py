#!/usr/bin/env python3
import argparse
import math
import os
import shutil
import sys
import time

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.abspath(os.path.join(here, "..", "..", ".."))
sys.path.insert(0, here)
sys.path.insert(0, os.path.join(here, "..", "handover"))
sys.path.insert(0, os.path.join(root, "benches"))
sys.path.insert(0, os.path.join(root, "benches", "clkgen"))
sys.path.insert(0, os.path.join(root, "benches", "probes", "wiring"))

import corners  # noqa: E402
import edges as edge_timing  # noqa: E402
import elements  # noqa: E402
import h0_extract  # noqa: E402
import handover  # noqa: E402
import leakage  # noqa: E402
import run as study  # noqa: E402

BUILD = leakage.BUILD
TIMING = os.path.join(root, "build", "clkgen", "timing")
DECK = os.path.join(here, "leakage.cir")
PERIOD = study.PERIOD
QUARTER = PERIOD / 4
CODE = leakage.CODE
UNITS = study.UNITS_C0 + CODE
CELLS = ["np_rser", "np_swpair", "np_capunit"]
DRIVES = ("cos", "negcos", "sin")
DEVICES = ("devices_first.txt", "devices_last.txt")
SAMPLES_HEADER = "seed,re,im,magnitude,previous,h0_db,cpu_s"
LIMIT = 0.01778
FIRST = 20


class MismatchError(Exception):
    pass


# clock edges


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise MismatchError(f"{corners.shown(path)}: cannot read ({reason})")


def read_record(path):
    try:
        return edge_timing.read_summary(path)
    except edge_timing.EdgeError as error:
        raise MismatchError(str(error))


def number(record, name, path):
    try:
        return edge_timing.summary_number(record, name, path)
    except edge_timing.EdgeError as error:
        raise MismatchError(str(error))


def mean_edges(path):
    """Four (rise, fall) at 0.6 V in seconds, one window apart a quarter period, and the first clock edge.

    The window is the mean of the four windows and the start the mean of rise_k - k Ts/4, so every
    phase gets the same window and the mean gap stays that of the clock generator.
    """
    record = read_record(path)
    if number(record, "threshold_v", path) != 0.6:
        raise MismatchError(f"{corners.shown(path)}: the first threshold is not 0.6 V")
    clock = number(record, "clock_period_ps", path) * 1e-12
    if abs(4 * clock - PERIOD) > 1e-15:
        raise MismatchError(f"{corners.shown(path)}: clock period {clock * 1e12:g} ps, not {PERIOD / 4e-12:g} ps")
    rises = [number(record, f"ph{phase}_rise_ps", path) * 1e-12 for phase in range(4)]
    falls = [number(record, f"ph{phase}_fall_ps", path) * 1e-12 for phase in range(4)]
    window = sum(fall - rise for rise, fall in zip(rises, falls)) / 4
    start = sum(rise - phase * QUARTER for phase, rise in enumerate(rises)) / 4
    if not 0 < window < QUARTER:
        raise MismatchError(f"{corners.shown(path)}: mean window {window * 1e12:g} ps is not between 0 and "
                            f"{QUARTER * 1e12:g} ps")
    after = number(record, "first_clock_edge_ns", path) * 1e-9
    return [(start + phase * QUARTER, start + phase * QUARTER + window) for phase in range(4)], after


def mean_ramps(path, after):
    """Mean 10-90 % rise and fall of ph0 to ph3 in a waveform of the clock generator, from `after` on."""
    phases = [f"ph{phase}" for phase in range(4)]
    try:
        times, columns = edge_timing.read_columns(path, phases)
        found = [handover.edge_times(times, columns[name], study.VDD, after) for name in phases]
    except (edge_timing.EdgeError, handover.HandoverError) as error:
        raise MismatchError(f"{corners.shown(path)}: {error}")
    rise = sum(item["rise"][0] for item in found) / 4
    fall = sum(item["fall"][0] for item in found) / 4
    return rise, fall


# decks


def sections(corner, nominal):
    """The corner's .lib sections, with the kit's mismatch sections unless nominal."""
    tail = "" if nominal else "_mismatch"
    return corner.mos + tail, corner.res + tail, corner.cap + tail


def corner_lines(corner, nominal, seed):
    mos, res, cap = sections(corner, nominal)
    return (f".lib cornerMOSlv.lib {mos}\n.lib cornerRES.lib {res}\n.lib cornerCAP.lib {cap}\n"
            f".temp {corners.temperature(corner)}\n.option seed={seed}\n")


def paths_lines(units):
    """np_pathcap as `units` np_capunit instances, each with its own mismatch sample."""
    lines = [".include np_capunit.spice", ".subckt np_pathcap top"]
    lines += [f"xu{unit} top 0 np_capunit" for unit in range(units)]
    lines.append(".ends np_pathcap")
    return "\n".join(lines) + "\n"


def ngspice(folder):
    """Runs the deck in folder and returns the CPU seconds of ngspice."""
    try:
        study.ngspice(folder, DECK)
        with open(os.path.join(folder, "cpu")) as handle:
            return float(handle.read())
    except (RuntimeError, OSError, ValueError) as error:
        raise MismatchError(f"{corners.shown(folder)}: {error}")


# extraction


def same_devices(folder):
    """The device parameters written after the first and the last drive; they must be equal and not empty."""
    texts = []
    for name in DEVICES:
        path = os.path.join(folder, name)
        try:
            with open(path) as handle:
                texts.append(handle.read())
        except OSError as error:
            raise MismatchError(f"{corners.shown(path)}: cannot read ({error.strerror})")
    if "delvto" not in texts[0] or "capacitance" not in texts[0]:
        raise MismatchError(f"{corners.shown(folder)}: {DEVICES[0]} holds no delvto or capacitance")
    if texts[0] != texts[1]:
        raise MismatchError(f"{corners.shown(folder)}: the device parameters changed between the drives")
    return texts[0]


def extract(folder):
    """(H_-2, H_-2 of the window before, H0) of one run, all at fs."""
    same_devices(folder)
    try:
        waves = [h0_extract.read_waveform(os.path.join(folder, f"out_{drive}.dat")) for drive in DRIVES]
        _, _, _, available = h0_extract.grid(waves[0][0], study.FS)
        last = available - study.RESULT_PERIODS
        if last - study.RESULT_PERIODS < 0:
            raise MismatchError(f"{corners.shown(folder)}: {available} periods, fewer than two windows")
        h0, alias = h0_extract.harmonic_transfer(*waves, study.FS, study.AMPLITUDE, last, study.RESULT_PERIODS)
        _, previous = h0_extract.harmonic_transfer(*waves, study.FS, study.AMPLITUDE, last - study.RESULT_PERIODS,
                                                   study.RESULT_PERIODS)
    except h0_extract.ExtractionError as error:
        raise MismatchError(f"{corners.shown(folder)}: {error}")
    return alias, previous, h0


def sample_line(seed, alias, previous, h0, cpu):
    return (f"{seed},{alias.real:.9e},{alias.imag:.9e},{abs(alias):.9e},{abs(previous):.9e},"
            f"{handover.decibels(h0):.5f},{cpu:.1f}")


def read_samples(path):
    """Rows of a samples.csv: [(seed, complex H_-2, |H_-2| of the window before, H0 in dB, CPU s)]."""
    lines = read_lines(path)
    if not lines or lines[0] != SAMPLES_HEADER:
        raise MismatchError(f"{corners.shown(path)}:1: no header {SAMPLES_HEADER}")
    rows = []
    seeds = set()
    for count, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 7 or not fields[0].isdigit():
            raise MismatchError(f"{corners.shown(path)}:{count}: not a seed and six numbers: {line}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MismatchError(f"{corners.shown(path)}:{count}: not a number: {line}")
        if not all(math.isfinite(value) for value in values):
            raise MismatchError(f"{corners.shown(path)}:{count}: not finite: {line}")
        alias = complex(values[0], values[1])
        if abs(abs(alias) - values[2]) > 1e-6 * max(values[2], 1e-12):
            raise MismatchError(f"{corners.shown(path)}:{count}: magnitude {values[2]:g} is not |re + j im|")
        seed = int(fields[0])
        if seed in seeds:
            raise MismatchError(f"{corners.shown(path)}:{count}: seed {seed} is listed twice")
        seeds.add(seed)
        rows.append((seed, alias, values[3], values[4], values[5]))
    if not rows:
        raise MismatchError(f"{corners.shown(path)}: no samples")
    return rows


# statistics


def statistics(magnitudes):
    """rms, mean, sigma (n - 1), mean + 3 sigma, greatest value and its index, of two or more magnitudes."""
    if not all(math.isfinite(value) and value >= 0 for value in magnitudes):
        raise MismatchError("a magnitude is negative or not finite")
    try:
        mean, sigma, statistic = leakage.windows.mean_plus_3sigma(magnitudes)
    except leakage.windows.WindowError:
        raise MismatchError(f"{len(magnitudes)} samples, the statistic needs two or more")
    count = len(magnitudes)
    rms = math.sqrt(sum(value * value for value in magnitudes) / count)
    index = max(range(count), key=lambda item: magnitudes[item])
    return {"count": count, "rms": rms, "mean": mean, "sigma": sigma, "statistic": statistic,
            "greatest": magnitudes[index], "index": index}


decibels = leakage.windows.decibels


def settle_change(rows):
    """Greatest relative change of |H_-2| from the window before to the last one."""
    return max(abs(abs(alias) - previous) / abs(alias) if abs(alias) > 0 else math.inf
               for _, alias, previous, _, _ in rows)


def settle_shift(rows):
    """Greatest absolute change of |H_-2| from the window before to the last one."""
    return max(abs(abs(alias) - previous) for _, alias, previous, _, _ in rows)


def summary_lines(rows, first=FIRST):
    """Statistic lines of all rows and, when a seed lies beyond `first`, of the seeds 1 to `first`."""
    lines = []
    ordered = sorted(rows)
    groups = [("all", ordered)]
    if ordered[-1][0] > first:
        chosen = [row for row in ordered if row[0] <= first]
        if [row[0] for row in chosen] != list(range(1, first + 1)):
            raise MismatchError(f"seeds 1 to {first} are not all present")
        groups.append((f"seeds 1-{first}", chosen))
    for label, group in groups:
        if len(group) < 2:
            alias = group[0][1]
            lines.append(f"{label}: 1 sample, |H_-2| {abs(alias):.6g} ({decibels(abs(alias)):.2f} dB)")
            continue
        figures = statistics([abs(row[1]) for row in group])
        seed = group[figures["index"]][0]
        lines.append(f"{label}: {figures['count']} samples, rms {figures['rms']:.6g} "
                     f"({decibels(figures['rms']):.2f} dB), mean {figures['mean']:.6g}, sigma {figures['sigma']:.6g}, "
                     f"mean + 3 sigma {figures['statistic']:.6g} ({decibels(figures['statistic']):.2f} dB), "
                     f"greatest {figures['greatest']:.6g} (seed {seed})")
    rms = math.sqrt(sum(abs(row[1]) ** 2 for row in rows) / len(rows))
    lines.append(f"greatest change of |H_-2| from the window before: {100 * settle_change(rows):.3f} %, "
                 f"greatest absolute change {settle_shift(rows):.3g} ({100 * settle_shift(rows) / rms:.3f} % of the rms)")
    lines.append(f"|H0(fs)| {min(row[3] for row in rows):.4f} to {max(row[3] for row in rows):.4f} dB")
    cpu = [row[4] for row in rows]
    lines.append(f"CPU per sample {min(cpu):.0f} to {max(cpu):.0f} s, mean {sum(cpu) / len(cpu):.0f} s")
    return lines


# commands


def parse_seeds(text):
    """Seeds from '1-40' or '1,2,5' or a mix; each a whole number of at least 1, none twice."""
    seeds = []
    for part in text.split(","):
        first, dash, last = part.strip().partition("-")
        try:
            span = range(int(first), int(last) + 1) if dash else [int(first)]
        except ValueError:
            raise MismatchError(f"seeds '{text}' are not whole numbers or ranges")
        seeds.extend(span)
    if not seeds or min(seeds) < 1 or len(set(seeds)) != len(seeds):
        raise MismatchError(f"seeds '{text}' must be distinct and at least 1")
    return seeds


def set_folder(name):
    if not name.startswith("mc_") or os.sep in name:
        raise MismatchError(f"the set name '{name}' must start with mc_ and name one folder")
    return os.path.join(BUILD, name)


def run_command(arguments):
    table = corners.load()
    corner = corners.find(table, arguments.corner)
    base = set_folder(arguments.name)
    edges_txt = arguments.edges or os.path.join(TIMING, f"extracted_{corner.name}", "edges.txt")
    waveform = arguments.waveform or os.path.join(os.path.dirname(edges_txt), "edges.dat")
    seeds = parse_seeds(arguments.seeds)

    pulses_at, after = mean_edges(edges_txt)
    rise1090, fall1090 = mean_ramps(waveform, after)
    trise, tfall, delays, widths = leakage.pulses(pulses_at, rise1090, fall1090)
    values, _ = elements.load(cells=arguments.cells)
    product = elements.slowest(values)[1]
    window = pulses_at[0][1] - pulses_at[0][0]
    settle = study.settle_periods(CODE, (QUARTER - window) * 1e12, arguments.settle_scale, product)

    # a set is one invocation, so seeds of an earlier run cannot mix into its statistics
    shutil.rmtree(base, ignore_errors=True)
    os.makedirs(base)
    cells = os.path.join(base, "cells")
    identities = study.snapshot_cells(arguments.cells, cells, CELLS)
    mos, res, cap = sections(corner, arguments.nominal)
    setup = [f"corner {corner.name}: {mos} {res} {cap} {corners.temperature(corner)} C, code {CODE}, "
             f"{UNITS} np_capunit per path, load {study.LOAD}",
             f"edges from {corners.shown(edges_txt)}: window {window * 1e12:.3f} ps, gap {(QUARTER - window) * 1e12:.3f} ps, "
             f"ph0 rises at {pulses_at[0][0] * 1e12:.3f} ps",
             f"10-90 % ramps from {corners.shown(waveform)}: rise {rise1090 * 1e12:.2f} ps, fall {fall1090 * 1e12:.2f} ps",
             f"settle {settle} periods (scale {arguments.settle_scale:g}), result over the last "
             f"{study.RESULT_PERIODS} of {study.WINDOW} periods, step 1p",
             "netlists " + ", ".join(f"{name} {value}" for name, value in identities.items())]
    with open(os.path.join(base, "setup.txt"), "w") as handle:
        handle.write("\n".join(setup) + "\n")
    print("\n".join(setup), flush=True)

    def one(seed):
        folder = os.path.join(base, f"seed{seed}")
        study.write_run(folder, corner.name, CODE, study.FS, 0.0, trise, tfall, settle, study.WINDOW, "1p", 90, 0)
        with open(os.path.join(folder, "corner.inc"), "w") as handle:
            handle.write(corner_lines(corner, arguments.nominal, seed))
        with open(os.path.join(folder, "paths.inc"), "w") as handle:
            handle.write(paths_lines(UNITS))
        study.copy_cells(cells, folder, CELLS)
        # six digits round the later phases by up to 5 fs, which would lift the floor of equal windows
        leakage.write_pulses(folder, delays, widths, 1, digits=9)
        cpu = ngspice(folder)
        alias, previous, h0 = extract(folder)
        line = sample_line(seed, alias, previous, h0, cpu)
        with open(os.path.join(folder, "sample.csv"), "w") as handle:
            handle.write(SAMPLES_HEADER + "\n" + line + "\n")
        print(f"seed {seed}: |H_-2| {abs(alias):.6g}, window before {abs(previous):.6g}, CPU {cpu:.0f} s", flush=True)
        return line

    begin = time.monotonic()
    study.parallel(study.jobs_from_environment(), [lambda seed=seed: one(seed) for seed in seeds])
    print(f"{len(seeds)} samples in {time.monotonic() - begin:.0f} s", flush=True)
    summary(base)


def summary(base):
    """Gathers the sample.csv of every seed folder into samples.csv and writes summary.txt."""
    if not os.path.isdir(base):
        raise MismatchError(f"{corners.shown(base)} does not exist")
    found = []
    for entry in sorted(os.listdir(base)):
        if entry.startswith("seed") and entry[4:].isdigit():
            found.extend(read_samples(os.path.join(base, entry, "sample.csv")))
    if not found:
        raise MismatchError(f"{corners.shown(base)}: no finished seed")
    found.sort()
    with open(os.path.join(base, "samples.csv"), "w") as handle:
        handle.write(SAMPLES_HEADER + "\n")
        for seed, alias, previous, h0_db, cpu in found:
            handle.write(f"{seed},{alias.real:.9e},{alias.imag:.9e},{abs(alias):.9e},{previous:.9e},"
                         f"{h0_db:.5f},{cpu:.1f}\n")
    rows = read_samples(os.path.join(base, "samples.csv"))
    lines = summary_lines(rows)
    try:
        with open(os.path.join(base, "setup.txt")) as handle:
            lines = handle.read().splitlines() + lines
    except OSError as error:
        raise MismatchError(f"{corners.shown(base)}: no setup.txt ({error.strerror})")
    with open(os.path.join(base, "summary.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


def compare(first, second, tolerance):
    """Lines for the seeds of two sets; fails when a pair differs in its device parameters or by more than
    `tolerance` (relative) in |H_-2|."""
    rows = {name: {row[0]: row for row in read_samples(os.path.join(set_folder(name), "samples.csv"))}
            for name in (first, second)}
    common = sorted(set(rows[first]) & set(rows[second]))
    if not common:
        raise MismatchError(f"{first} and {second} share no seed")
    lines = []
    worst = 0.0
    for seed in common:
        devices = [same_devices(os.path.join(set_folder(name), f"seed{seed}")) for name in (first, second)]
        one, other = abs(rows[first][seed][1]), abs(rows[second][seed][1])
        change = abs(other - one) / one if one > 0 else math.inf
        worst = max(worst, change)
        lines.append(f"seed {seed}: |H_-2| {one:.9g} and {other:.9g}, change {100 * change:.4f} %, "
                     f"device parameters {'equal' if devices[0] == devices[1] else 'DIFFERENT'}")
        if devices[0] != devices[1]:
            raise MismatchError("\n".join(lines))
    if worst > tolerance:
        raise MismatchError("\n".join(lines) + f"\n|H_-2| changes by {100 * worst:.4f} %, "
                        f"more than {100 * tolerance:g} %")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="|H_-2(fs)| of the switch pairs and capacitors over mismatch samples")
    commands = parser.add_subparsers(dest="command", required=True)
    runs = commands.add_parser("run", help="one ngspice run per seed, then the summary")
    runs.add_argument("--corner", default="tt", help="a corner of benches/corners.txt")
    runs.add_argument("--seeds", required=True, help="seeds as 1-40 or 1,2,5")
    runs.add_argument("--name", required=True, help="folder mc_... under build/clkgen/leakage")
    runs.add_argument("--nominal", action="store_true", help="the corner's sections without mismatch")
    runs.add_argument("--edges", help="edges.txt of the clock generator, extracted_CORNER unless given")
    runs.add_argument("--waveform", help="edges.dat beside the edges.txt unless given")
    runs.add_argument("--settle-scale", type=float, default=1.0, help="multiplies the settling count")
    runs.add_argument("--cells", default=elements.CELLS, help="folder of novtile's netlists")
    summaries = commands.add_parser("summary", help="statistics of the finished seeds of a set")
    summaries.add_argument("--name", required=True)
    comparison = commands.add_parser("compare", help="the seeds that two sets share")
    comparison.add_argument("first")
    comparison.add_argument("second")
    comparison.add_argument("--tolerance", type=float, default=0.0, help="largest relative change of |H_-2|")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "run":
            run_command(arguments)
        elif arguments.command == "summary":
            summary(set_folder(arguments.name))
        else:
            print("\n".join(compare(arguments.first, arguments.second, arguments.tolerance)))
    except (MismatchError, leakage.LeakageError, elements.ElementError, corners.CornerError, study.CellError,
            OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
