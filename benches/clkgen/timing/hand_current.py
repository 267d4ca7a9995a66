#!/usr/bin/env python3
import argparse
import fnmatch
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
import identity

VDD = 1.2
CLOCK = 2e9
PHASE = CLOCK / 4
TOLERANCE = 0.30

# charge in C that one terminal takes in one rising transition of its node at widths of 1 um and 4 um,
# tt, 27 C, from benches/clkgen/timing/run.sh unitcap
CHARGE = {
    "gate_n": (2.70187e-15, 1.07927e-14),
    "gate_p": (2.22607e-15, 8.97339e-15),
    "drain_n": (2.07870e-15, 8.25919e-15),
    "drain_p": (1.72065e-15, 6.85436e-15),
    "switch": (2.02272e-15, 8.08215e-15),
}

# drains of fingered devices, per device, from the same run
FINGERED = {
    ("drain_n", 3e-6, 3): 4.91848e-15,
    ("drain_p", 6e-6, 3): 8.64403e-15,
    ("drain_n", 2e-6, 2): 3.31497e-15,
    ("drain_p", 4e-6, 2): 5.69564e-15,
    ("drain_n", 6e-6, 6): 8.99455e-15,
    ("drain_p", 12e-6, 6): 1.61198e-14,
}

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# nodes that do not draw charge from vdd; clk is charged by the clock source
STATIC = {"0", "vdd", "rst_n", "clk"}

# full cycles per second of every switching node of np_clkgen, first match wins; None leaves a node out
RATES = [
    # series nodes inside the gates swing only part way and are left out
    ("x[rt][0123].x*.*", None),
    ("xp.x*.*", None),
    ("x*.net[12]", None),
    ("ck", CLOCK),
    ("ckb", CLOCK),
    ("ckc", CLOCK),
    ("ckt", CLOCK),
    ("ckd", CLOCK),
    ("cke", CLOCK),
    # every flip-flop inverts its own clock, and its master and slaves follow the ring's one 1
    ("x[rt][0123].cb", CLOCK),
    ("xp.cb", CLOCK),
    ("x[rt][0123].m", PHASE),
    ("x[rt][0123].mb", PHASE),
    ("x[rt][0123].s", PHASE),
    ("x[rt][0123].sn", PHASE),
    ("xp.m", PHASE),
    ("xp.mb", PHASE),
    ("xp.s", PHASE),
    ("xp.sn", PHASE),
    ("xp", PHASE),
    ("xpn", PHASE),
    ("d0", PHASE),
    ("s0", PHASE),
    ("x[0123]", PHASE),
    ("qb[0123]", PHASE),
    ("dn[0123]", PHASE),
    ("pn[0123]", PHASE),
    ("p[0123]", PHASE),
    ("y[0123]", PHASE),
    ("ph[0123]", PHASE),
]

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


class HandError(Exception):
    pass


def number(text, params, where):
    text = text.strip().lower()
    if text.startswith("{") and text.endswith("}") or text.startswith("'") and text.endswith("'"):
        name = text[1:-1].strip()
        if name not in params:
            raise HandError(f"{where}: cannot evaluate {text}")
        return params[name]
    match = NUMBER.match(text)
    if not match:
        raise HandError(f"{where}: not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_subckts(path):
    """Subcircuits of a netlist as name -> (ports, default params, element lines)."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise HandError(f"{path}: cannot read netlist ({getattr(error, 'strerror', None) or error})")

    lines = []
    for number_, line in enumerate(raw, start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number_, line))

    subckts = {}
    current = None
    for number_, line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        where = f"{path}:{number_}"
        if keyword == ".subckt":
            if current is not None:
                raise HandError(f"{where}: .subckt inside .subckt {current}")
            current = fields[1].lower()
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            defaults = {}
            for field in fields[2:]:
                if "=" in field:
                    key, _, value = field.partition("=")
                    defaults[key.lower()] = number(value, {}, where)
            subckts[current] = (ports, defaults, [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise HandError(f"{where}: element outside a subcircuit")
        else:
            subckts[current][2].append((where, fields))
    return subckts


def flatten(subckts, cell, nets, params=None, path=""):
    """Devices and capacitors of a cell as tuples with full node names."""
    if cell not in subckts:
        raise HandError(f"no subcircuit {cell}")
    ports, defaults, elements = subckts[cell]
    if len(ports) != len(nets):
        raise HandError(f"{cell} has {len(ports)} ports, {len(nets)} given")
    values = dict(defaults)
    values.update(params or {})
    mapping = dict(zip(ports, nets))

    def node(name):
        name = name.lower()
        if name in mapping:
            return mapping[name]
        if name in ("0", "gnd"):
            return "0"
        return f"{path}{name}"

    found = []
    for where, fields in elements:
        kind = fields[0][0].lower()
        positional = [field for field in fields[1:] if "=" not in field]
        assigned = {}
        for field in fields[1:]:
            if "=" in field:
                key, _, value = field.partition("=")
                assigned[key.lower()] = value
        if kind == "c":
            if len(positional) != 3:
                raise HandError(f"{where}: a capacitor needs two nodes and a value")
            found.append(("cap", node(positional[0]), node(positional[1]), number(positional[2], values, where)))
        elif kind == "x":
            target = positional[-1].lower()
            terminals = [node(name) for name in positional[:-1]]
            if target in MODELS:
                if len(terminals) != 4:
                    raise HandError(f"{where}: a transistor needs four nodes")
                width = number(assigned.get("w", "0"), values, where)
                fingers = round(number(assigned.get("ng", "1"), values, where))
                multiplier = round(number(assigned.get("m", "1"), values, where))
                if width <= 0 or fingers < 1 or multiplier < 1:
                    raise HandError(f"{where}: bad w, ng or m")
                found.append(("mos", MODELS[target], *terminals[:3], width, fingers, multiplier))
            else:
                inner = {key: number(value, values, where) for key, value in assigned.items()}
                name = fields[0].lower()
                found += flatten(subckts, target, terminals, inner, f"{path}{name}.")
        else:
            raise HandError(f"{where}: element {fields[0]} is not a transistor, capacitor or subcircuit")
    return found


def charge(role, width, fingers=1):
    if fingers > 1:
        for (known, known_width, known_fingers), value in FINGERED.items():
            if known == role and known_fingers == fingers and abs(known_width - width) < 1e-12:
                return value
        raise HandError(f"no unit charge for a {role} of {width * 1e6:g} um in {fingers} fingers, add it to unitcap.cir")
    one, four = CHARGE[role]
    micron = width * 1e6
    return one + (four - one) * (micron - 1.0) / 3.0


def node_charges(elements):
    """Charge per rising transition of every switching node, with its terminals."""
    nodes = {}

    def add(name, what, value):
        if name not in STATIC:
            entry = nodes.setdefault(name, [0.0, []])
            entry[0] += value
            entry[1].append(what)

    for element in elements:
        if element[0] == "cap":
            _, first, second, value = element
            add(first, "wire", value * VDD)
            add(second, "wire", value * VDD)
            continue
        _, kind, drain, gate, source, width, fingers, multiplier = element
        if drain in STATIC and source in STATIC:
            if kind != "n":
                raise HandError(f"a pmos gate at {gate} with both diffusions static")
            add(gate, "switch", multiplier * charge("switch", width))
        else:
            add(gate, f"gate_{kind}", multiplier * charge(f"gate_{kind}", width))
        for diffusion in (drain, source):
            add(diffusion, f"drain_{kind}", multiplier * charge(f"drain_{kind}", width, fingers))
    return nodes


def rate(name):
    for pattern, value in RATES:
        if fnmatch.fnmatchcase(name, pattern):
            return value
    raise HandError(f"node {name} has no toggle rate in RATES")


def estimate(clkgen, swpair):
    """Per-node table and the total average current in A."""
    top = read_subckts(clkgen)
    elements = flatten(top, "np_clkgen", ["clk", "rst_n", "ph0", "ph1", "ph2", "ph3", "vdd", "0"])
    loads = read_subckts(swpair)
    for phase in range(4):
        elements += flatten(loads, "np_swpair", ["0", "0", "0", f"ph{phase}", "0"], path=f"xl{phase}.")
    table = []
    for name, (value, terminals) in sorted(node_charges(elements).items()):
        table.append((name, rate(name), value, len(terminals)))
    total = sum(toggle * value for _, toggle, value, _ in table if toggle is not None)
    return table, total


def group(name):
    if name in ("ck", "ckb", "ckc", "ckt"):
        return "clock buffers"
    if name.startswith("ph"):
        return "phases and switch gates"
    if re.match(r"^([yp]n?|dn)\d$", name):
        return "retiming inputs, outputs and drivers"
    if name.endswith(".cb"):
        return "flip-flop clock inverters (cb)"
    return "other flip-flop and ring nodes"


def within(hand, simulated, tolerance=TOLERANCE):
    if not simulated > 0:
        raise ValueError("the simulated current must be positive")
    return abs(hand - simulated) / simulated <= tolerance


def digest(path):
    try:
        return identity.identity(path)
    except identity.IdentityError as error:
        raise HandError(str(error))


def read_run(folder):
    values = {}
    for name, separator in (("edges.txt", " = "), ("netlists", " ")):
        path = os.path.join(folder, name)
        try:
            with open(path) as handle:
                for line in handle.read().splitlines():
                    key, found, value = line.partition(separator)
                    if found:
                        values[key] = value
        except OSError as error:
            raise HandError(f"{path}: cannot read ({error.strerror})")
    for key in ("idd_ma", "clkgen_sha256", "swpair_sha256", "corner"):
        if key not in values:
            raise HandError(f"{folder}: no {key}")
    return values


def probe_name(name):
    return name if name.startswith("ph") else f"x1.{name}"


def count_toggles(table, path, begin, end):
    """Rising crossings of VDD/2 per second of every rated node in [begin, end] of a wrdata file."""
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    import edges

    rated = [(name, toggle) for name, toggle, _, _ in table if toggle is not None]
    try:
        times, columns = edges.read_columns(path, [probe_name(name) for name, _ in rated])
    except edges.EdgeError as error:
        raise HandError(str(error))
    if times[0] > begin or times[-1] < end:
        raise HandError(f"{path}: the run does not cover {begin * 1e9:g} to {end * 1e9:g} ns")
    found = []
    for name, toggle in rated:
        rises = [time for time, up in edges.crossings(times, columns[probe_name(name)], VDD / 2)
                 if up and begin <= time < end]
        found.append((name, toggle, len(rises) / (end - begin)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="C V^2 f estimate of the np_clkgen supply current")
    parser.add_argument("clkgen", help="pre-layout np_clkgen netlist")
    parser.add_argument("swpair", help="np_swpair netlist of the loads")
    parser.add_argument("--simulated", help="run folder of run.sh at tt with the same netlists")
    parser.add_argument("--nodes", action="store_true", help="print every node")
    parser.add_argument("--probes", action="store_true", help="print the node voltages that --toggles needs")
    parser.add_argument("--toggles", help="wrdata file of the node voltages, to check the toggle rates")
    arguments = parser.parse_args(argv)

    try:
        table, total = estimate(arguments.clkgen, arguments.swpair)
        if arguments.probes:
            print(" ".join(f"v({probe_name(name)})" for name, toggle, _, _ in table if toggle is not None))
            return 0
        if arguments.toggles:
            # 16 clock periods that end 2 ns before the end of a 16 ns run
            counted = count_toggles(table, arguments.toggles, 6e-9, 14e-9)
            wrong = [(name, toggle, found) for name, toggle, found in counted
                     if abs(found - toggle) * 8e-9 > 1.01]
            for name, toggle, found in wrong:
                print(f"node {name} = {found / 1e6:.0f} MHz counted, {toggle / 1e6:.0f} MHz in RATES")
            print(f"nodes_checked = {len(counted)}")
            print(f"nodes_off_rate = {len(wrong)}")
            return 1 if wrong else 0
        lines = []
        if arguments.nodes:
            for name, toggle, value, count in table:
                shown = "left out" if toggle is None else f"{toggle / 1e6:.0f} MHz"
                lines.append((f"node {name}", f"{value * 1e15:.3f} fC, {count} terminals, {shown}"))
        groups = {}
        for name, toggle, value, _ in table:
            if toggle is not None:
                groups[group(name)] = groups.get(group(name), 0.0) + toggle * value
        for key, value in groups.items():
            lines.append((f"{key} (mA)", f"{value * 1e3:.4f}"))
        left_out = sum(value for _, toggle, value, _ in table if toggle is None)
        lines.append(("left_out_charge_fc", f"{left_out * 1e15:.2f}"))
        lines.append(("clkgen_sha256", digest(arguments.clkgen)))
        lines.append(("swpair_sha256", digest(arguments.swpair)))
        lines.append(("hand_ma", f"{total * 1e3:.4f}"))
        status = 0
        if arguments.simulated:
            run = read_run(arguments.simulated)
            if run["corner"] != "tt":
                raise HandError(f"{arguments.simulated} is at {run['corner']}, the hand figures are for tt")
            if (run["clkgen_sha256"], run["swpair_sha256"]) != (digest(arguments.clkgen), digest(arguments.swpair)):
                raise HandError(f"{arguments.simulated} was run with other netlists")
            simulated = float(run["idd_ma"])
            lines.append(("simulated_ma", f"{simulated:.4f}"))
            lines.append(("difference_percent", f"{100 * (total * 1e3 - simulated) / simulated:+.1f}"))
            if not within(total * 1e3, simulated):
                status = 1
    except (HandError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
