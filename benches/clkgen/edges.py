#!/usr/bin/env python3
import argparse
import bisect
import math
import sys

PHASES = 4


class EdgeError(Exception):
    pass


def column_index(header, name):
    for index, label in enumerate(header):
        if label == name or label == f"v({name})":
            return index
    return None


def read_columns(path, names):
    """Time and the named columns of an ngspice wrdata file with a header line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise EdgeError(f"{path}: cannot read waveform ({reason})")

    if not lines or not lines[0].split():
        raise EdgeError(f"{path}: no header line (set wr_vecnames before wrdata)")
    header = lines[0].split()
    if header[0] != "time":
        raise EdgeError(f"{path}:1: header does not start with time")
    indices = []
    for name in names:
        index = column_index(header, name)
        if index is None or index == 0:
            raise EdgeError(f"{path}:1: no column named {name}")
        indices.append(index)

    times = []
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise EdgeError(f"{path}:{number}: expected {len(header)} columns, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise EdgeError(f"{path}:{number}: not a number: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise EdgeError(f"{path}:{number}: not finite: {line.strip()}")
        if times and values[0] < times[-1]:
            raise EdgeError(f"{path}:{number}: time goes backwards")
        times.append(values[0])
        for column, index in zip(columns, indices):
            column.append(values[index])

    if len(times) < 2:
        raise EdgeError(f"{path}: {len(times)} samples, too few")
    return times, dict(zip(names, columns))


def read_summary(path):
    """{name: value} of the 'name = value' lines that this script prints (an edges.txt)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise EdgeError(f"{path}: cannot read ({reason})")
    summary = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals or not name.strip():
            raise EdgeError(f"{path}:{number}: not 'name = value': {line}")
        summary[name.strip()] = value.strip()
    return summary


def summary_number(summary, name, path):
    if name not in summary:
        raise EdgeError(f"{path}: no {name}")
    try:
        value = float(summary[name])
    except ValueError:
        raise EdgeError(f"{path}: {name} = {summary[name]} is not a number")
    if not math.isfinite(value):
        raise EdgeError(f"{path}: {name} = {summary[name]} is not finite")
    return value


def crossings(times, values, threshold):
    """Times and directions (True rising) where values pass the threshold, linearly interpolated."""
    found = []
    high = values[0] >= threshold
    for index in range(1, len(values)):
        now = values[index] >= threshold
        if now != high:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            found.append((t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), now))
            high = now
    return found


def rising(edges):
    return [time for time, up in edges if up]


def clock_period(edges):
    if len(edges) < 2:
        raise EdgeError(f"clk has {len(edges)} rising edges, too few")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    for first, second in zip(edges, edges[1:]):
        if abs(second - first - period) > 0.01 * period:
            raise EdgeError(f"clk is not periodic near {first * 1e9:.3f} ns")
    return period


def anchor(edges, clock_edges, clock, delay):
    """Index of the last clock edge at least delay before the last ph0 pulse wider than a quarter clock period."""
    pulses = [time for index, (time, up) in enumerate(edges)
              if up and (index + 1 == len(edges) or edges[index + 1][0] - time > clock / 4)]
    if not pulses:
        raise EdgeError("ph0 never rises through the threshold")
    index = bisect.bisect_right(clock_edges, pulses[-1] - delay) - 1
    if index < 0:
        raise EdgeError("ph0 rises before the first clk edge")
    return index


def select_periods(times, clock_edges, clock, start, delay, periods):
    """Reference edges of the last whole periods, each followed by a whole ph0 segment."""
    references = []
    index = start % PHASES
    while index < len(clock_edges):
        edge = clock_edges[index] + delay
        if edge - 1.5 * clock >= times[0] and edge + (2 * PHASES - 1.5) * clock <= times[-1]:
            references.append(clock_edges[index])
        index += PHASES
    if len(references) < periods:
        raise EdgeError(f"the run holds {len(references)} whole periods, {periods} asked for")
    return references[-periods:]


def pulse(edges, begin, end, phase, threshold, reference):
    """Rise and fall of one phase in [begin, end)."""
    low = bisect.bisect_left(edges, (begin,))
    high = bisect.bisect_left(edges, (end,))
    inside = edges[low:high]
    where = f"ph{phase} at {threshold:g} V in the period at {reference * 1e9:.3f} ns"
    if not inside:
        raise EdgeError(f"{where}: no crossing")
    if len(inside) > 2:
        raise EdgeError(f"{where}: {len(inside)} crossings, a glitch")
    if len(inside) == 1:
        raise EdgeError(f"{where}: one crossing only")
    (rise, up), (fall, _) = inside
    if not up:
        raise EdgeError(f"{where}: falls before it rises")
    return rise, fall


def measure(times, column, phases, clock, references, delay, threshold):
    """Edges, gaps and windows at one threshold, per period, relative to the reference edge."""
    edges = {phase: crossings(times, column[name], threshold) for phase, name in enumerate(phases)}
    rows = []
    for reference in references:
        rises, falls = [], []
        for phase in range(PHASES):
            begin = reference + delay + (phase - 1.5) * clock
            rise, fall = pulse(edges[phase], begin, begin + PHASES * clock, phase, threshold, reference)
            rises.append(rise - reference)
            falls.append(fall - reference)
        for phase in range(1, PHASES):
            for verb, values in (("rises", rises), ("falls", falls)):
                if values[phase] <= values[phase - 1]:
                    raise EdgeError(f"phases out of order at {threshold:g} V in the period at {reference * 1e9:.3f} ns: "
                                    f"ph{phase} {verb} before ph{phase - 1}")

        after = reference + PHASES * clock
        begin = after + delay - 1.5 * clock
        following, _ = pulse(edges[0], begin, begin + PHASES * clock, 0, threshold, after)
        following -= reference
        if following <= rises[PHASES - 1]:
            raise EdgeError(f"phases out of order at {threshold:g} V in the period at {reference * 1e9:.3f} ns: "
                            f"ph0 of the next period rises before ph3")
        nexts = rises[1:] + [following]
        rows.append({
            "reference": reference,
            "rise": rises,
            "fall": falls,
            "gap": [nexts[phase] - falls[phase] for phase in range(PHASES)],
            "window": [falls[phase] - rises[phase] for phase in range(PHASES)],
        })
    return rows


def summarize(rows, period):
    count = len(rows)

    def mean(key, phase):
        return sum(row[key][phase] for row in rows) / count

    result = {key: [mean(key, phase) for phase in range(PHASES)] for key in ("rise", "fall", "gap", "window")}
    gaps = result["gap"]
    result["least"] = min(range(PHASES), key=lambda phase: gaps[phase])
    result["greatest"] = max(range(PHASES), key=lambda phase: gaps[phase])
    windows = result["window"]
    result["alternation"] = (windows[0] + windows[2]) / 2 - (windows[1] + windows[3]) / 2
    result["spread"] = max(max(row[key][phase] for row in rows) - min(row[key][phase] for row in rows)
                           for key in ("rise", "fall") for phase in range(PHASES))
    result["windows"] = [(result["rise"][phase] / period, result["fall"][phase] / period) for phase in range(PHASES)]
    return result


def average(times, values, begin, end):
    """Time average over [begin, end] by the trapezoid rule, with the ends interpolated."""
    def at(time):
        index = bisect.bisect_left(times, time)
        if index == 0:
            return values[0]
        t0, t1 = times[index - 1], times[index]
        if t1 == t0:
            return values[index]
        return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)

    if begin < times[0] or end > times[-1]:
        raise EdgeError("the supply window is outside the run")
    low = bisect.bisect_right(times, begin)
    high = bisect.bisect_left(times, end)
    points = [(begin, at(begin))] + list(zip(times[low:high], values[low:high])) + [(end, at(end))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - begin)


def suffix(threshold, primary):
    if threshold == primary:
        return ""
    return "_" + f"{threshold:g}".replace(".", "v").replace("-", "m")


def report_lines(result, tag):
    ps = 1e12
    lines = []
    for phase in range(PHASES):
        lines.append((f"ph{phase}_rise_ps{tag}", f"{result['rise'][phase] * ps:.3f}"))
        lines.append((f"ph{phase}_fall_ps{tag}", f"{result['fall'][phase] * ps:.3f}"))
    for phase in range(PHASES):
        lines.append((f"gap{phase}_ps{tag}", f"{result['gap'][phase] * ps:.3f}"))
    for key in ("least", "greatest"):
        phase = result[key]
        lines.append((f"gap_{key}_ps{tag}", f"{result['gap'][phase] * ps:.3f}"))
        lines.append((f"gap_{key}_handover{tag}", f"ph{phase}-ph{(phase + 1) % PHASES}"))
    for phase in range(PHASES):
        lines.append((f"window{phase}_ps{tag}", f"{result['window'][phase] * ps:.3f}"))
    lines.append((f"alternation_ps{tag}", f"{result['alternation'] * ps:.3f}"))
    lines.append((f"edge_spread_ps{tag}", f"{result['spread'] * ps:.3f}"))
    lines.append((f"windows{tag}", " ".join(f"{start:.6f}:{end:.6f}" for start, end in result["windows"])))
    return lines


def analyse(path, periods, thresholds, clock_name="clk", phases=("ph0", "ph1", "ph2", "ph3"),
            clock_threshold=0.6, supply=None, delay=0.0):
    if periods < 1:
        raise EdgeError(f"periods must be at least 1, got {periods}")
    if not 0 <= delay:
        raise EdgeError(f"least delay must not be negative, got {delay}")
    names = [clock_name, *phases] + ([supply] if supply else [])
    times, column = read_columns(path, names)

    clock_edges = rising(crossings(times, column[clock_name], clock_threshold))
    clock = clock_period(clock_edges)
    start = anchor(crossings(times, column[phases[0]], thresholds[0]), clock_edges, clock, delay)
    references = select_periods(times, clock_edges, clock, start, delay, periods)

    period = PHASES * clock
    record = [("clock_period_ps", f"{clock * 1e12:.3f}"), ("periods", str(periods)),
              ("first_clock_edge_ns", f"{references[0] * 1e9:.4f}")]
    per_edge = []
    for threshold in thresholds:
        rows = measure(times, column, phases, clock, references, delay, threshold)
        record.append((f"threshold_v{suffix(threshold, thresholds[0])}", f"{threshold:g}"))
        record.extend(report_lines(summarize(rows, period), suffix(threshold, thresholds[0])))
        for number, row in enumerate(rows):
            for phase in range(PHASES):
                for edge in ("rise", "fall"):
                    per_edge.append((number, f"{threshold:g}", f"ph{phase}", edge,
                                     f"{row[edge][phase] * 1e12:.3f}", f"{row['reference'] * 1e9:.4f}"))

    if supply:
        mean = average(times, column[supply], references[0], references[0] + periods * period)
        record.append(("idd_ma", f"{-mean * 1e3:.4f}"))
    return record, per_edge


def main(argv=None):
    parser = argparse.ArgumentParser(description="edge timing of the four np_clkgen phases")
    parser.add_argument("waveform", help="ngspice wrdata file written with wr_singlescale and wr_vecnames")
    parser.add_argument("--periods", type=int, required=True, help="whole periods of four clk cycles at the end")
    parser.add_argument("--threshold", type=float, default=0.6)
    parser.add_argument("--second-threshold", type=float)
    parser.add_argument("--clock", default="clk")
    parser.add_argument("--clock-threshold", type=float, default=0.6)
    parser.add_argument("--phases", nargs=PHASES, default=["ph0", "ph1", "ph2", "ph3"], metavar="NAME")
    parser.add_argument("--least-delay", type=float, default=0.0,
                        help="seconds; the reference is the last clk edge at least this long before ph0 rises")
    parser.add_argument("--supply", help="column of the supply source current, averaged and printed as idd_ma")
    parser.add_argument("--csv", help="file for one row per edge")
    arguments = parser.parse_args(argv)

    thresholds = [arguments.threshold]
    if arguments.second_threshold is not None and arguments.second_threshold != arguments.threshold:
        thresholds.append(arguments.second_threshold)
    try:
        if not all(math.isfinite(value) for value in thresholds + [arguments.clock_threshold, arguments.least_delay]):
            raise EdgeError("thresholds and the least delay must be finite")
        record, per_edge = analyse(arguments.waveform, arguments.periods, thresholds, arguments.clock,
                                   tuple(arguments.phases), arguments.clock_threshold, arguments.supply,
                                   arguments.least_delay)
        if arguments.csv:
            try:
                with open(arguments.csv, "w") as handle:
                    handle.write("period,threshold_v,phase,edge,time_ps,clock_edge_ns\n")
                    for row in per_edge:
                        handle.write(",".join(str(field) for field in row) + "\n")
            except OSError as error:
                raise EdgeError(f"{arguments.csv}: cannot write ({error.strerror})")
    except EdgeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in record:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
