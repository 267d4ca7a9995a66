#!/usr/bin/env python3
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from edges import EdgeError, crossings, read_columns, rising  # noqa: E402

PATHS = 4
THRESHOLD = 0.6


class HoldError(Exception):
    pass


def retiming_nodes(netlist_path):
    """For each path, the node of dn(i) and of ckt at the retiming flip-flop xt(i).

    In an extracted netlist ckt is split by wire resistance, so the node is the one on the gates of
    that flip-flop's clock inverter, whose output names contain xt(i)_cb; dn(i) keeps its label at
    the master input. A netlist without splits uses ckt and dn(i) themselves.
    """
    try:
        with open(netlist_path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise HoldError(f"{netlist_path}: cannot read ({getattr(error, 'strerror', None) or error})")
    nodes = []
    for path in range(PATHS):
        clocks = set()
        for line in lines:
            fields = line.split()
            if len(fields) < 5 or not fields[0].lower().startswith("x"):
                continue
            drain, gate, source = fields[1:4]
            if gate.startswith("ckt") and (f"xt{path}_cb" in drain or f"xt{path}_cb" in source):
                clocks.add(gate)
        if len(clocks) > 1:
            raise HoldError(f"{netlist_path}: the clock inverter of xt{path} has {len(clocks)} gate nodes")
        nodes.append((f"dn{path}", clocks.pop() if clocks else "ckt"))
    return nodes


def probes(nodes, instance="x1"):
    return " ".join(f"v({instance}.{dn}) v({instance}.{ckt})" for dn, ckt in nodes)


def separations(times, data, clock, begin):
    """Time from the last rising clock edge to every change of the data after begin."""
    clock_edges = [time for time in rising(crossings(times, clock, THRESHOLD)) if time >= begin]
    if len(clock_edges) < 2:
        raise HoldError(f"{len(clock_edges)} rising clock edges after {begin * 1e9:.3f} ns, too few")
    found = []
    for time, _ in crossings(times, data, THRESHOLD):
        if clock_edges[0] <= time <= clock_edges[-1]:
            last = max(edge for edge in clock_edges if edge <= time)
            found.append(time - last)
    if not found:
        raise HoldError("the data does not change between the clock edges")
    return found


def measure(path, nodes, periods, instance="x1"):
    names = [name for pair in nodes for name in (f"{instance}.{pair[0]}", f"{instance}.{pair[1]}")]
    try:
        times, columns = read_columns(path, names)
    except EdgeError as error:
        raise HoldError(str(error))
    period = None
    results = []
    for index, (dn, ckt) in enumerate(nodes):
        clock = columns[f"{instance}.{ckt}"]
        edges = rising(crossings(times, clock, THRESHOLD))
        if len(edges) < periods + 1:
            raise HoldError(f"{ckt} has {len(edges)} rising edges, fewer than {periods + 1}")
        period = (edges[-1] - edges[-1 - periods]) / periods
        found = separations(times, columns[f"{instance}.{dn}"], clock, edges[-1 - periods])
        results.append((index, min(found), max(found)))
    return period, results


def report(period, results):
    lines = []
    for path, least, greatest in results:
        lines.append(f"hold{path}_ps = {least * 1e12:.3f}")
        lines.append(f"setup{path}_ps = {(period - greatest) * 1e12:.3f}")
    hold = min(results, key=lambda row: row[1])
    setup = min(results, key=lambda row: period - row[2])
    lines.append(f"hold_least_ps = {hold[1] * 1e12:.3f}")
    lines.append(f"hold_least_path = {hold[0]}")
    lines.append(f"setup_least_ps = {(period - setup[2]) * 1e12:.3f}")
    lines.append(f"setup_least_path = {setup[0]}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="time from the retiming clock to each change of its data, at the retiming flip-flops")
    sub = parser.add_subparsers(dest="command", required=True)
    probe = sub.add_parser("probes", help="print the vectors to write for a netlist")
    probe.add_argument("netlist")
    run = sub.add_parser("measure", help="measure a waveform written with those vectors")
    run.add_argument("netlist")
    run.add_argument("waveform")
    run.add_argument("--periods", type=int, default=8)
    arguments = parser.parse_args(argv)
    try:
        nodes = retiming_nodes(arguments.netlist)
        if arguments.command == "probes":
            print(probes(nodes))
        else:
            period, results = measure(arguments.waveform, nodes, arguments.periods)
            print("\n".join(report(period, results)))
    except HoldError as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
