#!/usr/bin/env python3
import argparse
import hashlib
import sys

LENGTH = 16


class IdentityError(Exception):
    pass


def significant_lines(text):
    """The lines that ngspice reads, without trailing whitespace."""
    lines = []
    for line in text.splitlines():
        line = line.rstrip()
        if line and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def identity(path):
    """SHA-256 of a netlist without comment and blank lines, as 16 hex digits.

    xschem writes the absolute path of every schematic and symbol into comment lines, so a hash of the
    whole file would differ between two checkouts of the same netlist.
    """
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise IdentityError(f"{path}: cannot read ({error.strerror})")
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError:
        raise IdentityError(f"{path}: not a text netlist")
    lines = significant_lines(text)
    if not lines:
        raise IdentityError(f"{path}: no netlist lines")
    digest = hashlib.sha256(("\n".join(lines) + "\n").encode("utf-8"))
    return digest.hexdigest()[:LENGTH]


def well_formed(value):
    return len(value) == LENGTH and all(character in "0123456789abcdef" for character in value)


def main(argv=None):
    parser = argparse.ArgumentParser(description="identity of a SPICE netlist, blind to its comment lines")
    parser.add_argument("netlists", nargs="+", help="one identity is printed per netlist, in order")
    arguments = parser.parse_args(argv)

    found = []
    try:
        for path in arguments.netlists:
            found.append(identity(path))
    except IdentityError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for value in found:
        print(value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
