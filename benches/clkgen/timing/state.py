#!/usr/bin/env python3
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from edges import EdgeError, read_columns  # noqa: E402

# the registers in the order of a state string: the ring stages and the start-up register
REGISTERS = ("xr0", "xr1", "xr2", "xr3", "xp")
OUTPUTS = ("x0", "x1", "x2", "x3", "xp")
COMPLEMENTS = ("qb0", "qb1", "qb2", "qb3", "xpn")
VDD = 1.2
# a node that starts further than this from its rail did not take the initial condition
TOLERANCE = 0.3


class StateError(Exception):
    pass


def parse_state(text):
    if len(text) != len(REGISTERS) or any(bit not in "01" for bit in text):
        raise StateError(f"state '{text}' is not {len(REGISTERS)} bits for {' '.join(OUTPUTS)}")
    return [int(bit) for bit in text]


def ic_lines(text, instance="x1"):
    """.ic lines that hold both slaves of every register at the state, with q and qb."""
    lines = []
    for register, output, complement, bit in zip(REGISTERS, OUTPUTS, COMPLEMENTS, parse_state(text)):
        high, low = bit * VDD, (1 - bit) * VDD
        # sn drives q through an inverter and s drives qb
        for node, value in ((output, high), (complement, low), (f"{register}_sn", low), (f"{register}_s", high)):
            lines.append(f".ic v({instance}.{node})={value:g}")
    return lines


def probes(instance="x1"):
    return " ".join(f"v({instance}.{output})" for output in OUTPUTS)


def check_start(path, text, instance="x1"):
    """The first sample of every register output lies at the rail that the state asks for."""
    bits = parse_state(text)
    names = [f"{instance}.{output}" for output in OUTPUTS]
    try:
        _, columns = read_columns(path, names)
    except EdgeError as error:
        raise StateError(str(error))
    for output, name, bit in zip(OUTPUTS, names, bits):
        value = columns[name][0]
        if abs(value - bit * VDD) > TOLERANCE:
            raise StateError(f"{path}: {output} starts at {value:.3f} V, the state {text} asks for {bit * VDD:g} V")


def main(argv=None):
    parser = argparse.ArgumentParser(description="initial states of np_clkgen's registers for a start-up run")
    sub = parser.add_subparsers(dest="command", required=True)
    ic = sub.add_parser("ic", help="print the .ic lines of a state")
    ic.add_argument("state")
    sub.add_parser("probes", help="print the vectors that check_start reads")
    check = sub.add_parser("check", help="check the first sample of a run against its state")
    check.add_argument("waveform")
    check.add_argument("state")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "ic":
            print("\n".join(ic_lines(arguments.state)))
        elif arguments.command == "probes":
            print(probes())
        else:
            check_start(arguments.waveform, arguments.state)
    except StateError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
