#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "clkgen"))

import corners  # noqa: E402
import edges as edge_timing  # noqa: E402
import elements  # noqa: E402

FS = 500e6
PERIOD = 1 / FS
PATHS = 4
UNITS_C0 = 5
LOAD = 10e-15
AMPLITUDE = 0.05
COLUMNS = ("time", "v(ck0)", "v(ck1)", "v(ck2)", "v(ck3)", "v(out)")
DRIVES = ("cos", "negcos", "sin")
# edges closer than this are one edge
MERGE = 1e-18
# nodes of the circuit: four path capacitors, then com and out
COM = 4
OUT = 5

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$")


class ModelError(Exception):
    pass


def number(text, what="value"):
    """A float with an optional SPICE scale suffix (10f, 2.5p, 500meg)."""
    found = NUMBER.match(text.strip().lower())
    if not found:
        raise ModelError(f"{what} '{text}' is not a number")
    value = float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)
    if not math.isfinite(value):
        raise ModelError(f"{what} '{text}' is not finite")
    return value


def frequency(text):
    """A tone in Hz, or in units of fs with the suffix fs (1fs, 1.01fs)."""
    text = text.strip().lower()
    if text.endswith("fs"):
        return number(text[:-2], "tone") * FS
    return number(text, "tone")


def listed(text, convert):
    parts = [part for part in text.replace(",", " ").split() if part]
    if not parts:
        raise ModelError(f"empty list '{text}'")
    return [convert(part) for part in parts]


def index_list(text):
    def convert(part):
        try:
            return int(part)
        except ValueError:
            raise ModelError(f"harmonic index '{part}' is not an integer")
    return listed(text, convert)


def expm(matrix):
    """Matrix exponential by scaling and squaring of the (6, 6) Pade approximant.

    The squaring runs on E - I, because I + E with E near 1e-10 would round away the slow decay of the
    path capacitors whenever a fast node (a small capacitance behind a small switch) sets the scaling.
    """
    matrix = np.asarray(matrix)
    size = matrix.shape[0]
    norm = np.linalg.norm(matrix, 1)
    if not math.isfinite(norm):
        raise ModelError("matrix exponential of a matrix that is not finite")

    # a norm of at most 1/2 keeps the (6, 6) approximant below 1e-16 relative
    squarings = max(0, math.ceil(math.log2(norm / 0.5))) if norm > 0.5 else 0
    scaled = matrix / 2.0 ** squarings
    degree = 6
    coefficient = 1.0
    power = np.eye(size, dtype=scaled.dtype)
    even = np.eye(size, dtype=scaled.dtype)
    odd = np.zeros((size, size), dtype=scaled.dtype)
    for k in range(1, degree + 1):
        coefficient *= (degree - k + 1) / (k * (2 * degree - k + 1))
        power = power @ scaled
        if k % 2:
            odd = odd + coefficient * power
        else:
            even = even + coefficient * power

    # (even + odd) / (even - odd) - I = 2 odd / (even - odd)
    change = np.linalg.solve(even - odd, 2 * odd)
    for _ in range(squarings):
        change = 2 * change + change @ change
    return np.eye(size, dtype=change.dtype) + change


def decibels(value):
    magnitude = abs(value)
    return 20 * math.log10(magnitude) if magnitude > 0 else -math.inf


class Np4:
    """np4 with ideal switches: R from in to com, Ccom, per path a series switch, C and a read switch, Cout.

    windows holds one (rise, fall) pair in seconds per path. Both switches of a path conduct from rise to
    fall, and the window repeats every period.
    """

    def __init__(self, resistance, series, read, capacitance, com, out, windows, period=PERIOD):
        for name, value in (("resistance", resistance), ("series", series), ("read", read),
                            ("capacitance", capacitance), ("period", period)):
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be positive and finite, got {value}")
        if not (math.isfinite(com) and com >= 0):
            raise ModelError(f"capacitance on com must be zero or positive, got {com}")
        # out floats in a gap, so it needs its own capacitance
        if not (math.isfinite(out) and out > 0):
            raise ModelError(f"capacitance on out must be positive, got {out}")
        if len(windows) != PATHS:
            raise ModelError(f"{len(windows)} windows, not {PATHS}")
        normal = []
        for path, (rise, fall) in enumerate(windows):
            if not (math.isfinite(rise) and math.isfinite(fall) and 0 < fall - rise < period):
                raise ModelError(f"window {path} from {rise} to {fall} s is not shorter than a period")
            start = rise % period
            normal.append((start, start + fall - rise))
        self.resistance = resistance
        self.series = series
        self.read = read
        self.capacitance = capacitance
        self.com = com
        self.out = out
        self.period = period
        self.windows = tuple(normal)
        self.dynamic = [0, 1, 2, 3, COM, OUT] if com > 0 else [0, 1, 2, 3, OUT]
        self.size = len(self.dynamic)
        self.out_state = self.dynamic.index(OUT)
        self.capacitances = np.array([capacitance] * 4 + ([com] if com > 0 else []) + [out])
        # states scaled by sqrt(C) make the conductance part symmetric, which keeps the squaring accurate
        # when a small capacitance sits behind a small resistance
        self.scale = np.concatenate([np.sqrt(self.capacitances / capacitance), [1.0, 1.0]])
        self.cache = {}

    def conducting(self, time):
        """Paths whose window holds time, counting windows of every period."""
        on = []
        for path, (rise, fall) in enumerate(self.windows):
            phase = (time - rise) % self.period
            if phase < fall - rise:
                on.append(path)
        return tuple(on)

    def matrix(self, on, omega):
        """State matrix of the nodes with capacitance and the two input states (cos, sin) of a tone."""
        conductance = np.zeros((6, 6))
        drive = np.zeros(6)

        def connect(first, second, value):
            conductance[first, first] += value
            conductance[second, second] += value
            conductance[first, second] -= value
            conductance[second, first] -= value

        conductance[COM, COM] += 1 / self.resistance
        drive[COM] = 1 / self.resistance
        for path in on:
            connect(COM, path, 1 / self.series)
            connect(path, OUT, 1 / self.read)

        # without capacitance com is eliminated, which R keeps possible in every state
        dynamic = self.dynamic
        if self.com == 0:
            algebraic = [COM]
            inverse = np.linalg.inv(conductance[np.ix_(algebraic, algebraic)])
            coupling = conductance[np.ix_(dynamic, algebraic)]
            back = conductance[np.ix_(algebraic, dynamic)]
            reduced = conductance[np.ix_(dynamic, dynamic)] - coupling @ inverse @ back
            injected = drive[dynamic] - coupling @ inverse @ drive[algebraic]
        else:
            reduced = conductance[np.ix_(dynamic, dynamic)]
            injected = drive[dynamic]
        capacitance = self.capacitances

        size = self.size
        result = np.zeros((size + 2, size + 2))
        result[:size, :size] = -reduced / capacitance[:, None]
        result[:size, size] = injected / capacitance
        result[size, size + 1] = -omega
        result[size + 1, size] = omega
        return result

    def edges(self, begin, end):
        """Window edges in [begin, end], with both ends."""
        times = [begin, end]
        for rise, fall in self.windows:
            first = math.floor((begin - fall) / self.period) - 1
            last = math.ceil((end - rise) / self.period) + 1
            for count in range(first, last + 1):
                for edge in (rise + count * self.period, fall + count * self.period):
                    if begin < edge < end:
                        times.append(edge)
        times.sort()
        merged = [times[0]]
        for time in times[1:]:
            if time - merged[-1] > MERGE:
                merged.append(time)
        merged[-1] = end
        return merged

    def intervals(self):
        """(start, length, conducting paths) of every span of one period from t = 0."""
        times = self.edges(0.0, self.period)
        return [(start, stop - start, self.conducting((start + stop) / 2))
                for start, stop in zip(times[:-1], times[1:])]

    def propagator(self, on, length, omega):
        key = (on, round(length / MERGE), omega)
        if key not in self.cache:
            self.cache[key] = self.exponential(self.matrix(on, omega) * length)
        return self.cache[key]

    def exponential(self, matrix):
        scale = np.concatenate([self.scale, np.ones(matrix.shape[0] - len(self.scale))])
        balanced = expm(matrix * scale[:, None] / scale[None, :])
        return balanced / scale[:, None] * scale[None, :]

    def period_map(self, omega):
        """(spans, transition matrix of each span, one-period map) for a tone of angular frequency omega."""
        spans = self.intervals()
        steps = [self.propagator(on, length, omega) for _, length, on in spans]
        total = np.eye(self.size + 2)
        for step in steps:
            total = step @ total
        return spans, steps, total

    def harmonics(self, tone, indices):
        """{k: H_k(tone)} in periodic steady state, out = sum of H_k exp(j (w + k ws) t) for exp(j w t) in."""
        omega = 2 * math.pi * tone
        spans, steps, total = self.period_map(omega)
        size = self.size

        # steady state: x(T) = exp(j w T) x(0) for the input states (1, -j), which make exp(j w t)
        inputs = np.array([1.0, -1j])
        circuit = total[:size, :size]
        forcing = total[:size, size:] @ inputs
        state = np.linalg.solve(np.exp(1j * omega * self.period) * np.eye(size) - circuit, forcing)
        starts = [np.concatenate([state, inputs])]
        for step in steps[:-1]:
            starts.append(step @ starts[-1])

        # each span adds exp(-j W t1) times the integral of out exp(-j W tau) over the span
        found = {}
        for k in indices:
            angular = omega + k * 2 * math.pi / self.period
            value = 0j
            for (start, length, on), begin in zip(spans, starts):
                augmented = np.zeros((size + 3, size + 3), dtype=complex)
                augmented[:size + 2, :size + 2] = self.matrix(on, omega) - 1j * angular * np.eye(size + 2)
                augmented[size + 2, self.out_state] = 1.0
                row = self.exponential(augmented * length)[size + 2, :size + 2]
                value += np.exp(-1j * angular * start) * (row @ begin)
            found[k] = value / self.period
        return found

    def steady_state(self, tone):
        """Node voltages (four paths, com, out) at t = 0 in periodic steady state for exp(j w t) in."""
        omega = 2 * math.pi * tone
        _, _, total = self.period_map(omega)
        inputs = np.array([1.0, -1j])
        circuit = total[:self.size, :self.size]
        forcing = total[:self.size, self.size:] @ inputs
        state = np.linalg.solve(np.exp(1j * omega * self.period) * np.eye(self.size) - circuit, forcing)
        nodes = [state[path] for path in range(PATHS)]
        nodes.append(state[self.dynamic.index(COM)] if COM in self.dynamic else None)
        nodes.append(state[self.out_state])
        return nodes

    def h0(self, tone):
        return self.harmonics(tone, [0])[0]

    def pair(self):
        """Eigenvalue r exp(j theta) of the one-period map that belongs to the band at +fs."""
        _, _, total = self.period_map(0.0)
        values, vectors = np.linalg.eig(total[:self.size, :self.size])
        mode = np.exp(0.5j * math.pi * np.arange(PATHS))
        scores = []
        for index in range(len(values)):
            paths = vectors[:PATHS, index]
            norm = np.linalg.norm(paths)
            scores.append(abs(np.vdot(mode, paths)) / (2 * norm) if norm > 0 else 0.0)
        value = values[int(np.argmax(scores))]
        radius = float(abs(value))
        angle = math.atan2(value.imag, value.real)

        # the -3 dB half-width of a one-pole band with pole r: cos(dw T) = (4 r - 1 - r^2) / (2 r)
        argument = (4 * radius - 1 - radius ** 2) / (2 * radius)
        width = math.acos(argument) / (math.pi * self.period) if -1 <= argument <= 1 else math.nan
        return {"pair_radius": radius, "pair_angle_deg": math.degrees(angle), "pair_bw_hz": width,
                "pair_centre_shift_hz": angle / (2 * math.pi * self.period)}

    def band(self, resolution=1.0):
        """Peak of |H0| near fs and the -3 dB edges on both sides, by bisection to resolution in Hz."""
        pair = self.pair()
        guess = pair["pair_bw_hz"]
        if not (math.isfinite(guess) and guess > 0):
            guess = 1 / (math.pi * PATHS * (self.resistance + self.series) * self.capacitance)
        centre = 1 / self.period + (pair["pair_centre_shift_hz"] if math.isfinite(pair["pair_centre_shift_hz"]) else 0)

        def magnitude(tone):
            return abs(self.h0(tone))

        # golden section on |H0| within half a bandwidth of the pair's centre
        low, high = centre - guess / 2, centre + guess / 2
        ratio = (math.sqrt(5) - 1) / 2
        inner_low = high - ratio * (high - low)
        inner_high = low + ratio * (high - low)
        value_low, value_high = magnitude(inner_low), magnitude(inner_high)
        while high - low > resolution:
            if value_low < value_high:
                low, inner_low, value_low = inner_low, inner_high, value_high
                inner_high = low + ratio * (high - low)
                value_high = magnitude(inner_high)
            else:
                high, inner_high, value_high = inner_high, inner_low, value_low
                inner_low = high - ratio * (high - low)
                value_low = magnitude(inner_low)
        peak_tone = (low + high) / 2
        if min(peak_tone - (centre - guess / 2), centre + guess / 2 - peak_tone) < 2 * resolution:
            raise ModelError("the peak of |H0| lies at the end of the searched range")
        peak = magnitude(peak_tone)
        level = peak / math.sqrt(2)

        def edge(direction):
            inside = peak_tone
            outside = peak_tone + direction * guess
            for _ in range(60):
                if magnitude(outside) < level:
                    break
                inside, outside = outside, outside + direction * guess
            else:
                raise ModelError("no -3 dB edge within 60 bandwidths of the peak")
            while abs(outside - inside) > resolution:
                middle = (inside + outside) / 2
                if magnitude(middle) < level:
                    outside = middle
                else:
                    inside = middle
            return (inside + outside) / 2

        lower, upper = edge(-1), edge(+1)
        found = {"bw_hz": upper - lower, "centre_hz": (lower + upper) / 2,
                 "centre_shift_hz": (lower + upper) / 2 - 1 / self.period, "f_low_hz": lower, "f_high_hz": upper,
                 "peak_hz": peak_tone, "peak_db": decibels(peak)}
        found.update(pair)
        return found

    def waves(self, periods, step, drive="cos", amplitude=AMPLITUDE, tone=None):
        """(times, rows) from rest on a uniform grid for a cosine, negated cosine or sine input.

        Every switch is open until the first rise of its window at or after t = 0, as a pulse source with
        a positive delay would hold it.
        """
        if drive not in DRIVES:
            raise ModelError(f"drive '{drive}' is not one of {', '.join(DRIVES)}")
        if not (periods >= 1 and math.isfinite(step) and step > 0):
            raise ModelError("waves need one period or more and a positive step")
        tone = 1 / self.period if tone is None else tone
        omega = 2 * math.pi * tone
        end = periods * self.period
        count = int(round(end / step))
        if abs(count * step - end) > 1e-6 * step:
            raise ModelError(f"the step {step} s does not divide {periods} periods")
        grid = [index * step for index in range(count + 1)]

        inputs = {"cos": (amplitude, 0.0), "negcos": (-amplitude, 0.0), "sin": (0.0, -amplitude)}[drive]
        state = np.concatenate([np.zeros(self.size), inputs])
        times = sorted(set(self.edges(0.0, end) + grid))
        merged = [times[0]]
        for time in times[1:]:
            if time - merged[-1] > MERGE:
                merged.append(time)

        def on_from_rest(time):
            return tuple(path for path in self.conducting(time) if time >= self.windows[path][0])

        rows = [self.sample(state)]
        position = 1
        for begin, stop in zip(merged[:-1], merged[1:]):
            state = self.propagator(on_from_rest((begin + stop) / 2), stop - begin, omega) @ state
            while position <= count and abs(grid[position] - stop) <= MERGE:
                rows.append(self.sample(state))
                position += 1
        if position != count + 1:
            raise ModelError("internal error: the grid was not covered")
        return grid, rows

    def sample(self, state):
        return [float(state[path]) for path in range(PATHS)] + [float(state[self.out_state])]


def write_wrdata(path, times, rows):
    """ngspice wrdata layout with wr_singlescale and wr_vecnames."""
    try:
        with open(path, "w") as handle:
            handle.write("".join(f" {name:<15}" for name in COLUMNS) + "\n")
            for time, row in zip(times, rows):
                handle.write("".join(f"{value: .8e} " for value in [time] + row) + "\n")
    except OSError as error:
        raise ModelError(f"{path}: cannot write ({error.strerror})")


def equal_windows(gap=0.0, offset=0.0, period=PERIOD):
    """Quarter windows meeting at their 0.6 V points, each shortened by gap/2 at both ends."""
    length = period / PATHS - gap
    if not (math.isfinite(gap) and length > 0):
        raise ModelError(f"gap {gap} s leaves no window")
    return [(offset + path * period / PATHS + gap / 2, offset + (path + 1) * period / PATHS - gap / 2)
            for path in range(PATHS)]


def read_edges(path):
    """The eight 0.6 V crossings of an edges.txt of benches/clkgen/edges.py, in seconds."""
    try:
        summary = edge_timing.read_summary(path)
        windows = []
        for phase in range(PATHS):
            rise, fall = (edge_timing.summary_number(summary, f"ph{phase}_{side}_ps", path) * 1e-12
                          for side in ("rise", "fall"))
            if not 0 < fall - rise < PERIOD:
                raise ModelError(f"{corners.shown(path)}: ph{phase} falls {fall - rise:.3e} s after it rises")
            windows.append((rise, fall))
    except edge_timing.EdgeError as error:
        raise ModelError(str(error))
    return windows


def parse_windows(text, period=PERIOD):
    """Four START:END pairs in periods, as novtile model --windows takes them."""
    parts = text.replace(",", " ").split()
    if len(parts) != PATHS:
        raise ModelError(f"'{text}' holds {len(parts)} windows, not {PATHS}")
    windows = []
    for part in parts:
        start, found, end = part.partition(":")
        if not found:
            raise ModelError(f"window '{part}' is not START:END")
        windows.append((number(start, "window start") * period, number(end, "window end") * period))
    return windows


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"ideal: {message}\n")


def values_of(corner):
    try:
        values, _ = elements.load()
        return elements.find(values, corner)
    except (elements.ElementError, corners.CornerError) as error:
        raise ModelError(str(error))


def build(arguments, com=None, out=None, code=None, gap=None):
    """An Np4 from the options of the command line, with optional changes to wiring, code or gap."""
    figures = values_of(arguments.corner)
    code = arguments.code if code is None else code
    if not 0 <= code <= 7:
        raise ModelError(f"code {code} is not 0 to 7")
    resistance = arguments.resistance if arguments.resistance is not None else figures.rser_ohm
    series = arguments.series if arguments.series is not None else figures.ron_series_ohm
    read = arguments.read if arguments.read is not None else figures.ron_read_ohm
    capacitance = (arguments.capacitance if arguments.capacitance is not None
                   else (UNITS_C0 + code) * figures.unit_f)
    com = arguments.com if com is None else com
    out = arguments.out if out is None else out
    gap = arguments.gap if gap is None else gap
    if arguments.edges:
        if gap is not None:
            raise ModelError("--gap sets equal windows and cannot go with --edges")
        windows = read_edges(arguments.edges)
    elif arguments.windows:
        if gap is not None:
            raise ModelError("--gap sets equal windows and cannot go with --windows")
        windows = parse_windows(arguments.windows)
    else:
        windows = equal_windows(gap or 0.0, arguments.offset)
    return Np4(resistance, series, read, capacitance, com, arguments.load + out, windows)


def weights(arguments, delta=2e-15):
    """d|H0(fs)|/dC in dB per F on com and on out, central differences of +-delta."""
    if not (math.isfinite(delta) and delta > 0):
        raise ModelError("the step of the difference must be positive")
    slopes = {}
    for node in ("com", "out"):
        levels = []
        for sign in (+1, -1):
            change = {node: getattr(arguments, node) + sign * delta}
            if change[node] < 0:
                raise ModelError(f"{node} {getattr(arguments, node)} F is below the step of {delta} F")
            levels.append(decibels(build(arguments, **change).h0(FS)))
        slopes[node] = (levels[0] - levels[1]) / (2 * delta)
    return slopes


def gap_sweep(arguments, gaps, codes):
    return {code: [decibels(build(arguments, code=code, gap=gap).h0(FS)) for gap in gaps] for code in codes}


def greatest_gap(arguments, codes, reference, drop, limit, scan=5e-12, resolution=0.01e-12):
    """The greatest gap up to limit at which |H0(fs)| of every code stays within drop dB of its value at reference.

    The gaps are scanned upwards from reference in steps of scan and the first failing step is bisected,
    so a curve that rises before it falls is followed to its first crossing.
    """
    floors = {code: decibels(build(arguments, code=code, gap=reference).h0(FS)) - drop for code in codes}

    def holds(gap):
        return all(decibels(build(arguments, code=code, gap=gap).h0(FS)) >= floors[code] for code in codes)

    inside = reference
    while inside < limit:
        outside = min(inside + scan, limit)
        if not holds(outside):
            break
        inside = outside
    else:
        return limit, floors
    while outside - inside > resolution:
        middle = (inside + outside) / 2
        if holds(middle):
            inside = middle
        else:
            outside = middle
    return inside, floors


def main(argv=None):
    parser = Parser(description="np4 with ideal switches, integrated exactly span by span")
    parser.add_argument("--corner", default="tt", help="corner of benches/elements.txt for R, Ron and the unit")
    parser.add_argument("--code", type=int, default=4, help="bank code, 5 + code units a path")
    parser.add_argument("--resistance", type=lambda text: number(text, "--resistance"), help="R in Ohm")
    parser.add_argument("--series", type=lambda text: number(text, "--series"), help="series switch in Ohm")
    parser.add_argument("--read", type=lambda text: number(text, "--read"), help="read switch in Ohm")
    parser.add_argument("--capacitance", type=lambda text: number(text, "--capacitance"), help="path C in F")
    parser.add_argument("--com", type=lambda text: number(text, "--com"), default=0.0, help="wiring on com in F")
    parser.add_argument("--out", type=lambda text: number(text, "--out"), default=0.0,
                        help="wiring on out in F, on top of the load")
    parser.add_argument("--load", type=lambda text: number(text, "--load"), default=LOAD, help="load on out in F")
    timing = parser.add_mutually_exclusive_group()
    timing.add_argument("--edges", help="edges.txt of benches/clkgen/edges.py with the 0.6 V crossings phN_rise_ps "
                        "and phN_fall_ps")
    timing.add_argument("--windows", help="four START:END pairs in periods")
    parser.add_argument("--gap", type=lambda text: number(text, "--gap"),
                        help="gap of the equal quarter windows in s, shortened about their centres")
    parser.add_argument("--offset", type=lambda text: number(text, "--offset"), default=0.0,
                        help="start of the first equal window at no gap, in s")
    commands = parser.add_subparsers(dest="command", required=True)

    htf = commands.add_parser("htf", help="H_k at the tones in periodic steady state")
    htf.add_argument("--fin", default="1fs", help="tones in Hz or in units of fs (1fs,1.01fs,505meg)")
    htf.add_argument("--k", default="0,-2", help="harmonic indices")

    commands.add_parser("band", help="-3 dB bandwidth and centre around fs, and the eigenvalue pair of the band")

    waves = commands.add_parser("waves", help="path nodes and out from rest as an ngspice wrdata file")
    waves.add_argument("--periods", type=int, required=True)
    waves.add_argument("--step", type=lambda text: number(text, "--step"), default=10e-12)
    waves.add_argument("--drive", choices=DRIVES, default="cos")
    waves.add_argument("--amplitude", type=lambda text: number(text, "--amplitude"), default=AMPLITUDE)
    waves.add_argument("--output", required=True)

    weight = commands.add_parser("weights", help="d|H0(fs)|/dC on com and out by central differences")
    weight.add_argument("--delta", type=lambda text: number(text, "--delta"), default=2e-15)

    sweep = commands.add_parser("gaps", help="|H0(fs)| against the common gap of equal windows")
    sweep.add_argument("--gaps", default="0,25p,50p,75p,100p,125p,150p,175p,200p,225p,250p,275p,300p")
    sweep.add_argument("--codes", default="3,4")
    sweep.add_argument("--reference", type=lambda text: number(text, "--reference"), default=100e-12)
    sweep.add_argument("--drop", type=float, default=0.2, help="allowed loss from the reference gap in dB")
    sweep.add_argument("--limit", type=lambda text: number(text, "--limit"), default=450e-12,
                       help="greatest gap searched in s")

    try:
        arguments = parser.parse_args(argv)
    except ModelError as error:
        print(f"ideal: {error}", file=sys.stderr)
        return 1

    try:
        if arguments.command == "htf":
            model = build(arguments)
            indices = index_list(arguments.k)
            print("fin_hz k re im db deg")
            for tone in listed(arguments.fin, frequency):
                for k, value in model.harmonics(tone, indices).items():
                    print(f"{tone:.9e} {k} {value.real:.9e} {value.imag:.9e} {decibels(value):.6f} "
                          f"{math.degrees(math.atan2(value.imag, value.real)):.4f}")
        elif arguments.command == "band":
            model = build(arguments)
            value = model.h0(FS)
            print(f"h0_db {decibels(value):.6f}")
            print(f"h0_deg {math.degrees(math.atan2(value.imag, value.real)):.4f}")
            for name, figure in model.band().items():
                print(f"{name} {figure:.9g}")
        elif arguments.command == "waves":
            if arguments.periods < 1:
                raise ModelError("--periods must be 1 or more")
            model = build(arguments)
            times, rows = model.waves(arguments.periods, arguments.step, arguments.drive, arguments.amplitude)
            write_wrdata(arguments.output, times, rows)
        elif arguments.command == "weights":
            print(f"h0_db {decibels(build(arguments).h0(FS)):.6f}")
            for node, slope in weights(arguments, arguments.delta).items():
                print(f"weight_{node}_mdb_per_ff {slope * 1e3 * 1e-15:.4f}")
        elif arguments.command == "gaps":
            if arguments.edges or arguments.windows:
                raise ModelError("the gap sweep uses equal windows, so --edges and --windows cannot be given")
            gaps = listed(arguments.gaps, lambda text: number(text, "gap"))
            codes = index_list(arguments.codes)
            curves = gap_sweep(arguments, gaps, codes)
            print("gap_ps " + " ".join(f"code{code}_db" for code in codes))
            for index, gap in enumerate(gaps):
                print(f"{gap * 1e12:.1f} " + " ".join(f"{curves[code][index]:.4f}" for code in codes))
            greatest, floors = greatest_gap(arguments, codes, arguments.reference, arguments.drop, arguments.limit)
            for code in codes:
                print(f"floor_code{code}_db {floors[code]:.4f}")
            print(f"greatest_gap_ps {greatest * 1e12:.2f}")
    except ModelError as error:
        print(f"ideal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
