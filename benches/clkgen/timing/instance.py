#!/usr/bin/env python3
import argparse
import sys


class NetlistError(Exception):
    pass


def subckt_ports(path, cell):
    """Port names of .subckt cell, continuation lines joined."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise NetlistError(f"{path}: cannot read netlist ({reason})")

    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    found = None
    for line in joined:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            if found is not None:
                raise NetlistError(f"{path}: {cell} is defined twice")
            found = [field for field in fields[2:] if "=" not in field]
    if found is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    return found


def instance_line(path, cell, name, connections):
    ports = subckt_ports(path, cell)
    wanted = {port.lower(): net for port, net in connections.items()}
    nets = []
    for port in ports:
        if port.lower() not in wanted:
            raise NetlistError(f"{path}: {cell} has a port {port} that the bench does not drive")
        nets.append(wanted.pop(port.lower()))
    if wanted:
        raise NetlistError(f"{path}: {cell} has no port {' '.join(sorted(wanted))}")
    return f"{name} {' '.join(nets)} {cell}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="an instance line connected by port name")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("name")
    parser.add_argument("connections", nargs="+", metavar="PORT=NET")
    arguments = parser.parse_args(argv)

    try:
        connections = {}
        for item in arguments.connections:
            port, equals, net = item.partition("=")
            if not equals or not port or not net:
                raise NetlistError(f"connection {item} is not PORT=NET")
            connections[port] = net
        print(instance_line(arguments.netlist, arguments.cell, arguments.name, connections))
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
