#!/usr/bin/env python3
import argparse
import collections
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
TABLE = os.path.join(HERE, "corners.txt")
SETS = ("locked", "crossing", "mismatch")
PREFIXES = ("mos_", "res_", "cap_")
NAME = re.compile(r"[a-z][a-z0-9_]*")
NOTED = set()

Corner = collections.namedtuple("Corner", "name mos res cap temp set")

# every bench deck runs from this supply, so the table has no column for it
SUPPLY_V = 1.2


class CornerError(Exception):
    pass


def shown(path):
    """A path relative to the repository when it lies inside it."""
    absolute = os.path.abspath(path)
    if absolute.startswith(ROOT + os.sep):
        return os.path.relpath(absolute, ROOT)
    return path


def table_path(path=None):
    return path or os.environ.get("CORNER_TABLE") or TABLE


def note_override(variable, what, path):
    """One line on stderr, once per process, when an environment variable has redirected a reader."""
    if variable in NOTED:
        return
    NOTED.add(variable)
    print(f"note: {variable} is set, read {what} from {shown(path)}", file=sys.stderr, flush=True)


def load(path=None):
    """{name: Corner} in the order of the table; CORNER_TABLE names another table."""
    overridden = path is None and bool(os.environ.get("CORNER_TABLE"))
    path = table_path(path)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise CornerError(f"{shown(path)}: cannot read the corner table ({reason})")

    table = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        where = f"{shown(path)}:{number}"
        if len(fields) != 6:
            raise CornerError(f"{where}: expected 6 fields (name mos res cap temp set), found {len(fields)}")
        name, mos, res, cap, temp, group = fields
        if not NAME.fullmatch(name):
            raise CornerError(f"{where}: '{name}' is not a corner name")
        for section, prefix in zip((mos, res, cap), PREFIXES):
            if not section.startswith(prefix) or not NAME.fullmatch(section):
                raise CornerError(f"{where}: {name}: '{section}' is not a {prefix}... section")
        try:
            temperature = float(temp)
        except ValueError:
            raise CornerError(f"{where}: {name}: temperature '{temp}' is not a number")
        if not math.isfinite(temperature) or not -273.15 < temperature < 500:
            raise CornerError(f"{where}: {name}: temperature {temp} is out of range")
        if group not in SETS:
            raise CornerError(f"{where}: {name}: set '{group}' is not one of {', '.join(SETS)}")
        if name in table:
            raise CornerError(f"{where}: corner {name} is listed twice")
        table[name] = Corner(name, mos, res, cap, temperature, group)
    if not any(corner.set == "locked" for corner in table.values()):
        raise CornerError(f"{shown(path)}: no locked corner")
    # the note follows a good read, so a refused table still ends a reader with one line
    if overridden:
        note_override("CORNER_TABLE", "the corners", path)
    return table


def find(table, name):
    if name not in table:
        raise CornerError(f"no corner named {name}, choose from {' '.join(table)}")
    return table[name]


def names(table, *sets):
    """Names in table order, of the given sets or of all."""
    return [name for name, corner in table.items() if not sets or corner.set in sets]


def temperature(corner):
    return f"{corner.temp:g}"


def library_lines(corner):
    """The .lib lines and .temp of a corner, for a deck that finds the kit's corner files by name."""
    return (f".lib cornerMOSlv.lib {corner.mos}\n.lib cornerRES.lib {corner.res}\n"
            f".lib cornerCAP.lib {corner.cap}\n.temp {temperature(corner)}\n")


def read_limits(path):
    """{name: (mos, res, cap, temp, vdd)} of the [[corner]] entries of a limits file; res and cap default to typ."""
    try:
        import tomllib
    except ImportError:
        raise CornerError("reading a limits file needs Python 3.11 or later (tomllib)")
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except OSError as error:
        raise CornerError(f"{shown(path)}: cannot read ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{shown(path)}: {error}")
    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{shown(path)}: no [[corner]] entries")
    found = {}
    for entry in entries:
        try:
            name = entry["name"]
            value = (f"mos_{entry['process']}", f"res_{entry.get('res', 'typ')}",
                     f"cap_{entry.get('cap', 'typ')}", float(entry["temp"]), float(entry["vdd"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{shown(path)}: corner {entry.get('name', '?')} lacks or garbles {error}")
        if name in found:
            raise CornerError(f"{shown(path)}: corner {name} is listed twice")
        found[name] = value
    return found


def limits_differences(table, limits):
    """Lines naming every way the locked set differs from the corners of a limits file."""
    locked = {name: (corner.mos, corner.res, corner.cap, corner.temp, SUPPLY_V)
              for name, corner in table.items() if corner.set == "locked"}
    lines = []
    for name in sorted(set(locked) | set(limits)):
        if name not in limits:
            lines.append(f"{name} is locked in the table but not a corner of the limits")
        elif name not in locked:
            lines.append(f"{name} is a corner of the limits but not locked in the table")
        elif locked[name] != limits[name]:
            lines.append(f"{name}: table {locked[name]}, limits {limits[name]}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="the corner table of the benches")
    parser.add_argument("--table", help="another table; CORNER_TABLE sets it too")
    commands = parser.add_subparsers(dest="command", required=True)
    entry = commands.add_parser("entry", help="print 'mos res cap temp' of a corner")
    entry.add_argument("name")
    listing = commands.add_parser("names", help="print the names of the given sets, or of all")
    listing.add_argument("sets", nargs="*", metavar="SET", help=" or ".join(SETS))
    limits = commands.add_parser("limits", help="compare the locked set with a limits file")
    limits.add_argument("path")
    arguments = parser.parse_args(argv)

    try:
        table = load(arguments.table)
        if arguments.command == "entry":
            corner = find(table, arguments.name)
            print(corner.mos, corner.res, corner.cap, temperature(corner))
        elif arguments.command == "names":
            for group in arguments.sets:
                if group not in SETS:
                    raise CornerError(f"no set named {group}, choose from {' '.join(SETS)}")
            selected = names(table, *arguments.sets)
            if not selected:
                raise CornerError(f"no corner in the sets {' '.join(arguments.sets)}")
            print(" ".join(selected))
        else:
            differences = limits_differences(table, read_limits(arguments.path))
            if differences:
                raise CornerError("; ".join(differences))
            print(f"the locked corners equal the corners of {shown(arguments.path)}")
    except CornerError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
