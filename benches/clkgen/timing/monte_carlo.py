#!/usr/bin/env python3
import argparse
import math
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corners
import identity

PHASES = 4
EDGES = [f"ph{phase}_{edge}_ps" for phase in range(PHASES) for edge in ("rise", "fall")]
GAPS = [f"gap{phase}_ps" for phase in range(PHASES)]
THRESHOLDS = (("", "0.6"), ("_0v35", "0.35"))


class SummaryError(Exception):
    pass


def read_record(folder):
    """The name = value lines of edges.txt and the seed from the netlists file of one run."""
    record = {}
    for name in ("edges.txt", "netlists"):
        path = os.path.join(folder, name)
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise SummaryError(f"{path}: cannot read ({error.strerror})")
        for number, line in enumerate(lines, start=1):
            if name == "edges.txt":
                key, equals, value = line.partition(" = ")
            else:
                key, equals, value = line.partition(" ")
            if not equals or not key or not value:
                raise SummaryError(f"{path}:{number}: not a name and value: {line}")
            record[key] = value
    if record.get("seed", "none") == "none":
        raise SummaryError(f"{folder}: not a Monte Carlo run, it has no seed")
    return record


def number(record, key, folder):
    try:
        value = float(record[key])
    except KeyError:
        raise SummaryError(f"{folder}: no {key}")
    except ValueError:
        raise SummaryError(f"{folder}: {key} is not a number: {record[key]}")
    if not math.isfinite(value):
        raise SummaryError(f"{folder}: {key} is not finite")
    return value


def statistics(values):
    """Mean and standard deviation with n - 1 in the denominator."""
    if len(values) < 2:
        raise SummaryError(f"{len(values)} samples, at least 2 are needed")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def check_identity(folder, record, role):
    """The recorded identity of a netlist against the copy that run.sh simulated."""
    key = f"{role}_sha256"
    if key not in record or role not in record:
        raise SummaryError(f"{folder}: no {key} or {role}")
    if not identity.well_formed(record[key]):
        raise SummaryError(f"{folder}: {key} is not {identity.LENGTH} hex digits: {record[key]}")

    # a record of the former whole-file hash, or a copy replaced since the run, stops the summary here
    try:
        found = identity.identity(os.path.join(ROOT, record[role]))
    except identity.IdentityError as error:
        raise SummaryError(f"{folder}: {error}")
    if found != record[key]:
        raise SummaryError(f"{folder}: {record[role]} has the identity {found}, the run recorded {record[key]}")


def timing_keys(tag):
    return [key + tag for key in EDGES + GAPS] + [f"alternation_ps{tag}", f"windows{tag}"]


def summarize(folders, repeat):
    records = [(folder, read_record(folder)) for folder in folders]
    seeds = [record["seed"] for _, record in records]
    if len(set(seeds)) != len(seeds):
        raise SummaryError("a seed appears twice among the samples")

    netlists = {}
    for folder, record in records + [(repeat, read_record(repeat))]:
        for role in ("clkgen", "swpair"):
            check_identity(folder, record, role)
        netlists.setdefault((record["clkgen_sha256"], record["swpair_sha256"]), folder)
    if len(netlists) > 1:
        first, second = list(netlists.values())[:2]
        raise SummaryError(f"{first} and {second} were run with different netlists")
    (clkgen, swpair), _ = netlists.popitem()

    lines = [("samples", str(len(records))), ("seeds", " ".join(seeds)),
             ("clkgen_sha256", clkgen), ("swpair_sha256", swpair)]

    # a fixed seed gives the same sample, and the first two seeds differ
    keys = [key for tag, _ in THRESHOLDS for key in timing_keys(tag)]
    first_folder, first = records[0]
    again = read_record(repeat)
    if again["seed"] != first["seed"]:
        raise SummaryError(f"{repeat}: seed {again['seed']} does not repeat seed {first['seed']}")
    changed = [key for key in keys if again.get(key) != first.get(key)]
    if changed:
        raise SummaryError(f"seed {first['seed']} run twice gives different {changed[0]}")
    lines.append((f"seed_{first['seed']}_repeat", "identical"))
    second_folder, second = records[1]
    if all(second.get(key) == first.get(key) for key in keys):
        raise SummaryError(f"seeds {first['seed']} and {second['seed']} give identical edges")
    largest = max(abs(number(second, key, second_folder) - number(first, key, first_folder))
                  for key in EDGES)
    lines.append((f"seed_{first['seed']}_against_{second['seed']}_largest_edge_change_ps", f"{largest:.3f}"))

    for tag, threshold in THRESHOLDS:
        lines.append((f"threshold_v{tag}", threshold))
        for key in EDGES + GAPS:
            mean, sigma = statistics([number(record, key + tag, folder) for folder, record in records])
            lines.append((f"{key}{tag}_mean", f"{mean:.3f}"))
            lines.append((f"{key}{tag}_rms", f"{sigma:.3f}"))
        least = min((number(record, f"gap_least_ps{tag}", folder), record["seed"]) for folder, record in records)
        lines.append((f"gap_least_ps{tag}_any_sample", f"{least[0]:.3f}"))
        lines.append((f"gap_least_seed{tag}", least[1]))
        mean, sigma = statistics([number(record, f"alternation_ps{tag}", folder) for folder, record in records])
        lines.append((f"alternation_ps{tag}_mean", f"{mean:.3f}"))
        lines.append((f"alternation_ps{tag}_sigma", f"{sigma:.3f}"))
    mean, sigma = statistics([number(record, "idd_ma", folder) for folder, record in records])
    lines.append(("idd_ma_mean", f"{mean:.4f}"))
    lines.append(("idd_ma_sigma", f"{sigma:.4f}"))
    return lines, records


def window_rows(records, tag):
    rows = []
    for folder, record in records:
        if f"windows{tag}" not in record:
            raise SummaryError(f"{folder}: no windows{tag}")
        windows = record[f"windows{tag}"].split()
        if len(windows) != PHASES or not all(window.count(":") == 1 for window in windows):
            raise SummaryError(f"{folder}: windows{tag} is not four start:end pairs")
        rows.append([record["seed"]] + windows)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="statistics of the np_clkgen Monte Carlo runs")
    parser.add_argument("folders", nargs="+", help="run folders, one per seed, the first two also check the seed")
    parser.add_argument("--repeat", required=True, help="a second run of the first seed")
    parser.add_argument("--out", required=True, help="folder for the window tables")
    arguments = parser.parse_args(argv)

    try:
        lines, records = summarize(arguments.folders, arguments.repeat)
        for tag, threshold in THRESHOLDS:
            path = os.path.join(arguments.out, f"windows{tag or '_0v6'}.csv")
            rows = window_rows(records, tag)
            try:
                with open(path, "w") as handle:
                    handle.write("seed,window0,window1,window2,window3\n")
                    for row in rows:
                        handle.write(",".join(row) + "\n")
            except OSError as error:
                raise SummaryError(f"{path}: cannot write ({error.strerror})")
            lines.append((f"windows_csv{tag}", corners.shown(path)))
    except SummaryError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
