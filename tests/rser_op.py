#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
DEFAULT_RUN_DIR = REPO / "build" / "tests" / "rser_op"
KIT = "ihp-sg13g2"
sys.path.insert(0, str(REPO / "benches"))

import corners  # noqa: E402

# rppd in resistors_mod.lib passes w + 6 nm to the r3_cmc card, and the
# card widens it again by xw = 0.006 um, so the body sees w + 12 nm
WIDTH_OFFSET = 12e-9
END_RESISTANCE_WIDTH = 35e-6

TARGET_LIMIT = 0.02
HAND_LIMIT = 0.05

# 1 mV keeps the depletion term of the card (about 21 ppm/V) and any
# heating far below the limits
TEST_VOLTAGE = 1e-3

SI_SCALE = {
    "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
    "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12,
}
SI_PATTERN = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
VALUE_PATTERN = re.compile(r"^\s*rser_ohms\s*=\s*(\S+)", re.MULTILINE)
DEVICE_PARAMETERS = ("w", "l", "m", "b")


class CheckError(Exception):
    pass


def parse_si(text):
    match = SI_PATTERN.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix:
        value *= SI_SCALE[suffix.lower()]
    return value


def deviation(value, reference):
    return (value - reference) / reference


def within(value, reference, limit):
    return abs(deviation(value, reference)) <= limit


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CheckError(f"continuation line without a statement: {stripped}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [re.sub(r"\s*=\s*", "=", line.lower()) for line in lines]


def parse_device(line):
    tokens = line.split()
    positional = [token for token in tokens if "=" not in token]
    if any("=" in token for token in tokens[:len(positional)]) or len(positional) < 3:
        raise CheckError(f"cannot parse device line: {line}")
    name, nodes, model = positional[0], positional[1:-1], positional[-1]
    if model != "rppd":
        raise CheckError(f"device {name} ({model}) is not an rppd resistor")
    if len(nodes) != 3:
        raise CheckError(f"device {name} needs 3 nodes, found {len(nodes)}")

    values = {"m": 1.0, "b": 0.0}
    for token in tokens[len(positional):]:
        key, _, text = token.partition("=")
        if key not in DEVICE_PARAMETERS:
            raise CheckError(f"device {name}: parameter {key} is not handled")
        try:
            values[key] = parse_si(text)
        except ValueError:
            raise CheckError(f"device {name}: cannot parse {key}={text}") from None
    for key in ("w", "l"):
        if key not in values:
            raise CheckError(f"device {name}: no {key}")
        if values[key] <= 0:
            raise CheckError(f"device {name}: {key} must be positive")
    if values["m"] <= 0:
        raise CheckError(f"device {name}: m must be positive")
    if values["b"] != 0:
        raise CheckError(f"device {name}: bends (b) are not covered by the hand calculation")

    return {"name": name, "ends": (nodes[0], nodes[1]), "w": values["w"],
            "l": values["l"], "m": values["m"]}


def read_netlist(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read netlist {path}: {error}") from None

    subcircuits = []
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None or len(tokens) < 2:
                raise CheckError(f"unexpected .subckt line: {line}")
            current = {"name": tokens[1], "ports": tokens[2:], "devices": []}
        elif keyword == ".ends":
            if current is None:
                raise CheckError(".ends without .subckt")
            subcircuits.append(current)
            current = None
        elif keyword == ".end":
            break
        elif current is None:
            raise CheckError(f"line outside a subcircuit: {line}")
        elif keyword.startswith("x"):
            current["devices"].append(parse_device(line))
        else:
            raise CheckError(f"line not handled by the hand calculation: {line}")
    if current is not None:
        raise CheckError(f"subcircuit {current['name']} has no .ends")

    with_devices = [subckt for subckt in subcircuits if subckt["devices"]]
    if not with_devices:
        raise CheckError(f"no rppd device in {path}")
    if len(with_devices) > 1:
        raise CheckError(f"more than one subcircuit with rppd devices in {path}")
    subckt = with_devices[0]
    if len(subckt["ports"]) != 3:
        raise CheckError(f"subcircuit {subckt['name']} must have ports a b vss")
    series_chain(subckt["devices"], subckt["ports"][0], subckt["ports"][1])
    return subckt


def series_chain(devices, start, end):
    node = start
    remaining = list(devices)
    chain = []
    while node != end:
        touching = [device for device in remaining if node in device["ends"]]
        if len(touching) != 1:
            raise CheckError(f"rppd devices do not form one series chain from {start} to {end}")
        device = touching[0]
        remaining.remove(device)
        chain.append(device)
        first, second = device["ends"]
        node = second if node == first else first
    if remaining:
        raise CheckError(f"rppd devices do not form one series chain from {start} to {end}")
    return chain


def hand_resistance(devices, sheet_resistance):
    total = 0.0
    for device in devices:
        body = sheet_resistance * device["l"] / (device["w"] + WIDTH_OFFSET)
        heads = 2.0 * END_RESISTANCE_WIDTH / device["w"]
        total += (body + heads) / device["m"]
    return total


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise CheckError(f"kit not found at {path}")
    return path


def corner_sheet_resistance(corner_file, corner):
    try:
        text = Path(corner_file).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {corner_file}: {error}") from None
    section = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl",
                        text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if section is None:
        raise CheckError(f"corner {corner} not found in {corner_file}")
    value = re.search(r"^\s*\.param\s+rsh_rppd\s*=\s*(\S+)", section.group(1),
                      re.IGNORECASE | re.MULTILINE)
    if value is None:
        raise CheckError(f"no rsh_rppd in corner {corner} of {corner_file}")
    try:
        return parse_si(value.group(1))
    except ValueError:
        raise CheckError(f"cannot parse rsh_rppd={value.group(1)} in {corner_file}") from None


def write_run_dir(run_dir, kit, netlist, subckt, corner):
    """corner is an entry of the corner table, whose resistor section and temperature the deck takes."""
    run_dir.mkdir(parents=True, exist_ok=True)
    spice = kit / "libs.tech" / "ngspice"

    # the kit file resolves its paths through PDK, which may name another
    # kit in the caller's shell, so the copy gets absolute paths
    try:
        init = (spice / ".spiceinit").read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read the kit .spiceinit: {error}") from None
    init = init.replace("$PDK_ROOT/$PDK", str(kit)).replace(f"$PDK_ROOT/{KIT}", str(kit))
    (run_dir / ".spiceinit").write_text(init + "\nset num_threads=1\n", encoding="utf-8")

    deck = "\n".join([
        f"* rser_op testbench for {subckt['name']}, generated by tests/rser_op.py",
        f".lib {spice / 'models' / 'cornerRES.lib'} {corner.res}",
        f".include {Path(netlist).resolve()}",
        f".temp {corners.temperature(corner)}",
        "",
        f"xdut a b 0 {subckt['name']}",
        f"va a 0 dc {TEST_VOLTAGE:g}",
        "vb b 0 dc 0",
        "",
        ".control",
        "set numdgt=10",
        "op",
        "let rser_ohms = (v(a) - v(b)) / i(vb)",
        "print rser_ohms",
        ".endc",
        ".end",
        "",
    ])
    deck_path = run_dir / "rser_op.cir"
    deck_path.write_text(deck, encoding="utf-8")
    return deck_path


def run_ngspice(ngspice, run_dir, deck_path):
    log_path = run_dir / "rser_op.log"
    try:
        result = subprocess.run([ngspice, "-b", deck_path.name], cwd=run_dir,
                                capture_output=True, text=True, errors="replace")
    except FileNotFoundError:
        raise CheckError(f"ngspice not found ({ngspice})") from None
    except OSError as error:
        raise CheckError(f"cannot start ngspice ({ngspice}): {error}") from None
    output = result.stdout + result.stderr
    log_path.write_text(output, encoding="utf-8")

    if result.returncode != 0:
        raise CheckError(f"ngspice exited with code {result.returncode}, see {log_path}")
    error = re.search(r"^\s*error\b.*$", output, re.IGNORECASE | re.MULTILINE)
    if error:
        raise CheckError(f"ngspice reported '{error.group(0).strip()}', see {log_path}")
    values = VALUE_PATTERN.findall(output)
    if len(values) != 1:
        raise CheckError(f"no single rser_ohms value in the ngspice output, see {log_path}")
    try:
        value = float(values[0])
    except ValueError:
        raise CheckError(f"cannot parse rser_ohms = {values[0]}, see {log_path}") from None
    if not math.isfinite(value) or value <= 0:
        raise CheckError(f"simulated resistance {value} is not a positive number, see {log_path}")
    return value


def check(arguments):
    try:
        target = parse_si(arguments.target)
    except ValueError:
        raise CheckError(f"cannot parse TARGET_OHMS {arguments.target!r}") from None
    if not math.isfinite(target) or target <= 0:
        raise CheckError(f"TARGET_OHMS must be positive, got {arguments.target}")

    try:
        corner = corners.find(corners.load(), arguments.corner)
    except corners.CornerError as error:
        raise CheckError(str(error)) from None
    subckt = read_netlist(arguments.netlist)
    kit = kit_root()
    corner_file = kit / "libs.tech" / "ngspice" / "models" / "cornerRES.lib"
    hand = hand_resistance(subckt["devices"], corner_sheet_resistance(corner_file, corner.res))

    run_dir = Path(arguments.run_dir)
    deck_path = write_run_dir(run_dir, kit, arguments.netlist, subckt, corner)
    simulated = run_ngspice(arguments.ngspice, run_dir, deck_path)

    target_deviation = deviation(simulated, target)
    hand_deviation = deviation(simulated, hand)
    failures = []
    if not within(simulated, target, TARGET_LIMIT):
        failures.append(f"sim-target exceeds {TARGET_LIMIT:.0%}")
    if not within(simulated, hand, HAND_LIMIT):
        failures.append(f"sim-hand exceeds {HAND_LIMIT:.0%}")
    verdict = "FAIL" if failures else "pass"
    line = (f"rser_op: {verdict}: {corner.name} ({corner.res}, {corners.temperature(corner)} C) "
            f"sim {simulated:.2f} ohm, hand {hand:.2f} ohm, target {target:g} ohm, "
            f"sim-target {target_deviation:+.3%}, sim-hand {hand_deviation:+.3%}")
    if failures:
        line += ", " + ", ".join(failures)
    print(line)
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="rser_op.py",
        description="ngspice operating-point check of an rppd series resistor")
    parser.add_argument("netlist", metavar="NETLIST")
    parser.add_argument("target", metavar="TARGET_OHMS",
                        help="SPICE suffixes (1k, 2.2k, 1meg, m is milli)")
    parser.add_argument("--run-dir", default=str(DEFAULT_RUN_DIR))
    parser.add_argument("--corner", default="tt",
                        help="a corner of benches/corners.txt, whose resistor section and temperature are used")
    parser.add_argument("--ngspice", default="ngspice")
    arguments = parser.parse_args(argv)
    try:
        return check(arguments)
    except CheckError as error:
        print(f"rser_op: FAIL: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
