#!/usr/bin/env python3
"""Post-processing of the np4 handover study: edge times, crossings, gaps, H0 and the tables.

Subcommands:
  edges FILE [--vdd V] [--after T]        10-90 % rise and fall times of a wrdata file of ph0..ph3
  gaps FILE --level V [--after T]         gaps between adjacent phases at one level
  tables SUMMARY                          tables per corner and the figures of the rule
"""
import argparse
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "probes", "wiring"))
sys.path.insert(0, os.path.join(HERE, "..", ".."))

import corners as corner_table  # noqa: E402
import h0_extract  # noqa: E402

# specification rows that the study holds the gaps against
GAIN_ROW_DB = -2.5
REJECTION_ROW_DB = -30.0

# cases of the study: name, code, tone as a multiple of fs, row
CASES = {
    "code3": (3, 1, "gain"),
    "code4": (4, 1, "gain"),
    "code0_4fs": (0, 4, "rejection"),
}


class HandoverError(Exception):
    pass


# ---------------------------------------------------------------- waveforms


def read_columns(path):
    """Time and value columns of a wrdata file, with or without a header line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise HandoverError(f"{path}: cannot read ({error.strerror})")
    times = []
    columns = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "time" and not times:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise HandoverError(f"{path}:{number}: not a number: {line.strip()}")
        if not all(math.isfinite(value) for value in numbers):
            raise HandoverError(f"{path}:{number}: not finite: {line.strip()}")
        if columns is None:
            columns = [[] for _ in numbers[1:]]
        if len(numbers) != len(columns) + 1:
            raise HandoverError(f"{path}:{number}: expected {len(columns) + 1} columns, got {len(numbers)}")
        if times and numbers[0] <= times[-1]:
            raise HandoverError(f"{path}:{number}: time does not increase")
        times.append(numbers[0])
        for column, value in zip(columns, numbers[1:]):
            column.append(value)
    if len(times) < 2 or not columns:
        raise HandoverError(f"{path}: too few samples")
    return times, columns


def crossings(times, values, level, direction):
    """Times where values cross level upwards ("rise") or downwards ("fall"), interpolated linearly.

    A rise is counted where a sample below the level is followed by one at or above it, a fall where a
    sample above the level is followed by one at or below it, so a sample exactly on the level is one crossing.
    """
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction}")
    found = []
    for index in range(len(times) - 1):
        first, second = values[index], values[index + 1]
        if direction == "rise":
            hit = first < level <= second
        else:
            hit = first > level >= second
        if hit:
            fraction = (level - first) / (second - first)
            found.append(times[index] + fraction * (times[index + 1] - times[index]))
    return found


def transitions(times, values, low, high, direction):
    """(start, end) of every complete transition between the levels low and high.

    A rise runs from the last upward crossing of low to the upward crossing of high that ends it, a fall
    from the last downward crossing of high to the downward crossing of low. A transition whose start lies
    before the first sample (the file starts inside it) is left out.
    """
    if not low < high:
        raise ValueError("low must be below high")
    if direction == "rise":
        starts, ends = crossings(times, values, low, "rise"), crossings(times, values, high, "rise")
    elif direction == "fall":
        starts, ends = crossings(times, values, high, "fall"), crossings(times, values, low, "fall")
    else:
        raise ValueError(f"direction must be rise or fall, not {direction}")
    found = []
    previous_end = -math.inf
    for end in ends:
        candidates = [start for start in starts if previous_end < start <= end]
        if candidates:
            found.append((candidates[-1], end))
        previous_end = end
    return found


def edge_times(times, values, vdd, after=-math.inf):
    """Mean 10-90 % rise and fall times of the transitions that start after `after`, with their counts."""
    low, high = 0.1 * vdd, 0.9 * vdd
    result = {}
    for direction in ("rise", "fall"):
        durations = [end - start for start, end in transitions(times, values, low, high, direction) if start > after]
        if not durations:
            raise HandoverError(f"no complete {direction} between {low:g} V and {high:g} V after {after:g} s")
        result[direction] = (sum(durations) / len(durations), max(durations) - min(durations), len(durations))
    return result


def handover_gaps(times, phases, level, after=-math.inf, limit=None):
    """Gaps at one level: for every fall of phase k after `after`, the nearest rise of phase k+1 minus it.

    Returns one list per handover k (phase k to phase k+1, phase 3 to phase 0). limit, if given, is the
    largest |gap| accepted; a fall with no rise of the next phase that near stops the measurement.
    """
    count = len(phases)
    if count < 2:
        raise HandoverError("need at least two phases")
    result = []
    for index in range(count):
        falls = [time for time in crossings(times, phases[index], level, "fall") if time > after]
        rises = crossings(times, phases[(index + 1) % count], level, "rise")
        gaps = []
        for fall in falls:
            if not rises:
                raise HandoverError(f"phase {(index + 1) % count} never rises through {level:g} V")
            nearest = min(rises, key=lambda rise: abs(rise - fall))
            gap = nearest - fall
            if limit is not None and abs(gap) > limit:
                # the last fall of the file may have no following rise yet
                if fall == falls[-1] and nearest < fall:
                    continue
                raise HandoverError(f"fall of phase {index} at {fall:.6g} s has no rise of phase "
                                    f"{(index + 1) % count} within {limit:g} s")
            gaps.append(gap)
        if not gaps:
            raise HandoverError(f"no handover from phase {index} after {after:g} s")
        result.append(gaps)
    return result


def ramp_gap(gap, trise, tfall, level, vdd, reference=0.6):
    """Gap at `level` of linear ramps whose gap at `reference` is `gap` (rise and fall 0 to 100 %)."""
    return gap - (reference - level) / vdd * (trise + tfall)


def full_ramp(t1090):
    """0-100 % time of a linear ramp with the given 10-90 % time."""
    return t1090 / 0.8


# ---------------------------------------------------------------- transfer


def transfer(cos_path, negcos_path, sin_path, fin, amplitude, window_periods):
    """H0(fin) over the last `window_periods` tone periods, and over the window before it.

    Returns (h0, h0 of the previous window, component at -fin). The window must hold a whole number of
    tone periods; h0_extract checks that the step divides the tone period and the file holds whole periods.
    """
    try:
        waves = [h0_extract.read_waveform(path) for path in (cos_path, negcos_path, sin_path)]
        _, _, _, available = h0_extract.grid(waves[0][0], fin)
        last = available - window_periods
        if last - window_periods < 0:
            raise HandoverError(f"{available} tone periods in the file, fewer than two windows of {window_periods}")
        h0, alias = h0_extract.harmonic_transfer(*waves, fin, amplitude, last, window_periods)
        previous, _ = h0_extract.harmonic_transfer(*waves, fin, amplitude, last - window_periods, window_periods)
    except h0_extract.ExtractionError as error:
        raise HandoverError(str(error))
    return h0, previous, alias


def decibels(value):
    return h0_extract.decibels(value)


# ---------------------------------------------------------------- summary and rule


SUMMARY_FIELDS = ("corner", "case", "gap_ps", "gap035_ps", "h0_db", "h0_deg", "previous_db", "alias_db",
                  "settle", "seconds")


def read_summary(path):
    """Rows of a summary file: a header line naming SUMMARY_FIELDS, then one line per case and gap."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise HandoverError(f"{path}: cannot read ({error.strerror})")
    if not lines or tuple(lines[0]) != SUMMARY_FIELDS:
        raise HandoverError(f"{path}: the first line must name the fields {' '.join(SUMMARY_FIELDS)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(SUMMARY_FIELDS):
            raise HandoverError(f"{path}: row {number}: expected {len(SUMMARY_FIELDS)} fields, got {len(fields)}")
        row = dict(zip(SUMMARY_FIELDS, fields))
        try:
            for key in SUMMARY_FIELDS[2:]:
                row[key] = float(row[key])
        except ValueError:
            raise HandoverError(f"{path}: row {number}: not a number in {' '.join(fields)}")
        rows.append(row)
    return rows


def curve(rows, corner, case):
    """(gaps, h0_db) of one corner and case, sorted by gap; two rows at one gap are an error."""
    points = {}
    for row in rows:
        if row["corner"] == corner and row["case"] == case:
            if row["gap_ps"] in points:
                raise HandoverError(f"{corner} {case}: two rows at gap {row['gap_ps']:g} ps")
            points[row["gap_ps"]] = row["h0_db"]
    gaps = sorted(points)
    return gaps, [points[gap] for gap in gaps]


def worst(rows, cases, sense):
    """Worst figure per gap over all corners and the given cases: the lowest for "min", the highest for "max".

    Returns {gap: (value, corner, case)}. A gap must be present for every corner and case that appears,
    so a missing run cannot make a corner look better than it is.
    """
    if sense not in ("min", "max"):
        raise ValueError("sense must be min or max")
    selected = [row for row in rows if row["case"] in cases]
    if not selected:
        raise HandoverError(f"no rows for {' '.join(cases)}")
    pairs = sorted({(row["corner"], row["case"]) for row in selected})
    gaps = sorted({row["gap_ps"] for row in selected})
    result = {}
    for gap in gaps:
        candidates = []
        for corner, case in pairs:
            values = [row["h0_db"] for row in selected
                      if row["corner"] == corner and row["case"] == case and row["gap_ps"] == gap]
            if len(values) != 1:
                raise HandoverError(f"{corner} {case}: {len(values)} rows at gap {gap:g} ps")
            candidates.append((values[0], corner, case))
        pick = min(candidates) if sense == "min" else max(candidates, key=lambda item: item[0])
        result[gap] = pick
    return result


def passes(value, limit, sense):
    return value >= limit if sense == "min" else value <= limit


def limit_crossing(gaps, values, limit, sense, start, direction):
    """Gap where the curve first fails the limit, walking from `start` towards lower or higher gaps.

    sense "min": a value passes at or above the limit (gain), "max": at or below it (rejection).
    The crossing is interpolated linearly between the last passing and the first failing point.
    Returns None if every point in that direction passes, so the limit lies beyond the sweep.
    """
    if direction not in ("down", "up"):
        raise ValueError("direction must be down or up")
    if sense not in ("min", "max"):
        raise ValueError("sense must be min or max")
    if list(gaps) != sorted(gaps) or len(set(gaps)) != len(gaps):
        raise HandoverError("gaps must increase")
    if start not in gaps:
        raise HandoverError(f"start {start:g} ps is not a point of the sweep")
    index = list(gaps).index(start)
    if not passes(values[index], limit, sense):
        raise HandoverError(f"the curve fails {limit:g} dB already at {start:g} ps")
    step = -1 if direction == "down" else 1
    while 0 <= index + step < len(gaps):
        following = index + step
        if not passes(values[following], limit, sense):
            fraction = (limit - values[index]) / (values[following] - values[index])
            return gaps[index] + fraction * (gaps[following] - gaps[index])
        index = following
    return None


def slope(gaps, values, first, second):
    """Change of the figure per ps from gap `first` to gap `second` (dB per ps)."""
    lookup = dict(zip(gaps, values))
    for gap in (first, second):
        if gap not in lookup:
            raise HandoverError(f"gap {gap:g} ps is not a point of the sweep")
    return (lookup[second] - lookup[first]) / (second - first)


def curve_crossings(rows, cases, limit, sense, direction):
    """Crossing of the limit for every corner and case, each walked from its own best point.

    Returns (crossings, worst): crossings is a list of (corner, case, gap or None), worst the one that
    limits the gap most, the highest crossing when walking down (least gap) and the lowest when walking up
    (greatest gap). A curve that never fails is None and limits nothing; worst is None if no curve fails.
    A curve that fails even at its best point gives +inf walking down and -inf walking up, so no gap passes.
    """
    pairs = sorted({(row["corner"], row["case"]) for row in rows if row["case"] in cases})
    if not pairs:
        raise HandoverError(f"no rows for {' '.join(cases)}")
    found = []
    for corner, case in pairs:
        gaps, values = curve(rows, corner, case)
        best = max(values) if sense == "min" else min(values)
        start = gaps[values.index(best)]
        if not passes(best, limit, sense):
            found.append((corner, case, math.inf if direction == "down" else -math.inf))
            continue
        found.append((corner, case, limit_crossing(gaps, values, limit, sense, start, direction)))
    failing = [item for item in found if item[2] is not None]
    if not failing:
        return found, None
    pick = max if direction == "down" else min
    return found, pick(failing, key=lambda item: item[2])


def format_gap(value):
    if value is None:
        return "beyond the sweep"
    if math.isinf(value):
        return "fails at every gap"
    return f"{value:.1f} ps"


def tables(rows, gain_margin, rejection_margin, out=None):
    """Markdown tables per corner, in the order of the corner table, and the figures of the rule."""
    out = sys.stdout if out is None else out
    order = corner_table.names(corner_table.load())
    corners = [corner for corner in order if any(row["corner"] == corner for row in rows)]
    corners += sorted({row["corner"] for row in rows} - set(corners))
    for corner in corners:
        print(f"### {corner}\n", file=out)
        print("| gap at 0.6 V (ps) | gap at 0.35 V (ps) | code 3 \\|H0(fs)\\| (dB) | code 4 \\|H0(fs)\\| (dB) "
              "| code 0 \\|H0(4fs)\\| (dB) | gain margin (dB) | rejection margin (dB) |", file=out)
        print("|---|---|---|---|---|---|---|", file=out)
        gaps = sorted({row["gap_ps"] for row in rows if row["corner"] == corner})
        for gap in gaps:
            cells = {}
            gap035 = None
            for row in rows:
                if row["corner"] == corner and row["gap_ps"] == gap:
                    cells[row["case"]] = row["h0_db"]
                    gap035 = row["gap035_ps"]
            text = [f"{gap:g}", f"{gap035:.1f}"]
            for case in CASES:
                text.append(f"{cells[case]:.3f}" if case in cells else "")
            gains = [cells[case] for case in ("code3", "code4") if case in cells]
            text.append(f"{min(gains) - GAIN_ROW_DB:.3f}" if gains else "")
            text.append(f"{REJECTION_ROW_DB - cells['code0_4fs']:.2f}" if "code0_4fs" in cells else "")
            print("| " + " | ".join(text) + " |", file=out)
        print(file=out)

    gain_cases = [case for case in ("code3", "code4") if any(row["case"] == case for row in rows)]
    print("### worst corner per gap\n", file=out)
    print("| gap at 0.6 V (ps) | worst \\|H0(fs)\\| (dB) | corner, case | worst \\|H0(4fs)\\| (dB) | corner |", file=out)
    print("|---|---|---|---|---|", file=out)
    gain = worst(rows, gain_cases, "min") if gain_cases else {}
    rejection = worst(rows, ["code0_4fs"], "max") if any(row["case"] == "code0_4fs" for row in rows) else {}
    for gap in sorted(set(gain) | set(rejection)):
        text = [f"{gap:g}"]
        text += [f"{gain[gap][0]:.3f}", f"{gain[gap][1]}, {gain[gap][2]}"] if gap in gain else ["", ""]
        text += [f"{rejection[gap][0]:.2f}", rejection[gap][1]] if gap in rejection else ["", ""]
        print("| " + " | ".join(text) + " |", file=out)
    print(file=out)

    print("### figures of the rule\n", file=out)
    if gain:
        gaps = sorted(gain)
        values = [gain[gap][0] for gap in gaps]
        start = max(gaps, key=lambda gap: gain[gap][0])
        print(f"- best worst-corner gain {gain[start][0]:.3f} dB at {start:g} ps", file=out)
        for limit, name in ((GAIN_ROW_DB, "gain row"), (GAIN_ROW_DB + gain_margin, f"gain row + {gain_margin:g} dB")):
            try:
                low = limit_crossing(gaps, values, limit, "min", start, "down")
                high = limit_crossing(gaps, values, limit, "min", start, "up")
                print(f"- {name} ({limit:g} dB): fails below {format_gap(low)} and above {format_gap(high)}", file=out)
            except HandoverError as error:
                print(f"- {name} ({limit:g} dB): {error}", file=out)
        if 0 in gaps:
            for overlap in (10, 20, 40):
                if -overlap in gaps:
                    print(f"- gain change from 0 to {overlap} ps of overlap: "
                          f"{-slope(gaps, values, 0, -overlap):+.4f} dB per ps", file=out)
        for limit in (GAIN_ROW_DB, GAIN_ROW_DB + gain_margin):
            for direction, word in (("down", "least"), ("up", "greatest")):
                found, limiting = curve_crossings(rows, gain_cases, limit, "min", direction)
                each = ", ".join(f"{corner} {case} {format_gap(gap)}" for corner, case, gap in found)
                pick = "none fails" if limiting is None else f"{limiting[0]} {limiting[1]} {format_gap(limiting[2])}"
                print(f"- {word} gap for {limit:g} dB per corner: {pick} ({each})", file=out)
        for corner in sorted({row["corner"] for row in rows}):
            for case in gain_cases:
                gaps_c, values_c = curve(rows, corner, case)
                if 0 in gaps_c:
                    figures = [f"{-slope(gaps_c, values_c, 0, -overlap):+.4f} from 0 to -{overlap} ps"
                               for overlap in (10, 20) if -overlap in gaps_c]
                    if 20 in gaps_c:
                        figures.insert(0, f"{-slope(gaps_c, values_c, 20, 0):+.4f} from 20 to 0 ps")
                    print(f"- {corner} {case}: gain change per ps of less gap, " + ", ".join(figures), file=out)
    if rejection:
        gaps = sorted(rejection)
        values = [rejection[gap][0] for gap in gaps]
        start = min(gaps, key=lambda gap: rejection[gap][0])
        print(f"- best worst-corner rejection {rejection[start][0]:.2f} dB at {start:g} ps", file=out)
        for limit, name in ((REJECTION_ROW_DB, "rejection row"),
                            (REJECTION_ROW_DB - rejection_margin, f"rejection row - {rejection_margin:g} dB")):
            try:
                low = limit_crossing(gaps, values, limit, "max", start, "down")
                high = limit_crossing(gaps, values, limit, "max", start, "up")
                print(f"- {name} ({limit:g} dB): fails below {format_gap(low)} and above {format_gap(high)}", file=out)
            except HandoverError as error:
                print(f"- {name} ({limit:g} dB): {error}", file=out)
        for limit in (REJECTION_ROW_DB, REJECTION_ROW_DB - rejection_margin):
            for direction, word in (("down", "least"), ("up", "greatest")):
                found, limiting = curve_crossings(rows, ["code0_4fs"], limit, "max", direction)
                each = ", ".join(f"{corner} {format_gap(gap)}" for corner, _, gap in found)
                pick = "none fails" if limiting is None else f"{limiting[0]} {format_gap(limiting[2])}"
                print(f"- {word} gap for {limit:g} dB per corner: {pick} ({each})", file=out)


# ---------------------------------------------------------------- command line


def main(argv=None):
    parser = argparse.ArgumentParser(description="post-processing of the np4 handover study")
    commands = parser.add_subparsers(dest="command", required=True)
    edges = commands.add_parser("edges", help="10-90 %% rise and fall times of every column")
    edges.add_argument("file")
    edges.add_argument("--vdd", type=float, default=1.2)
    edges.add_argument("--after", type=float, default=-math.inf, help="count transitions that start after this time (s)")
    gaps = commands.add_parser("gaps", help="gaps between adjacent phases at one level")
    gaps.add_argument("file")
    gaps.add_argument("--level", type=float, required=True)
    gaps.add_argument("--after", type=float, default=-math.inf)
    gaps.add_argument("--limit", type=float, default=250e-12, help="largest |gap| accepted (s)")
    table = commands.add_parser("tables", help="tables per corner and the figures of the rule")
    table.add_argument("summary")
    table.add_argument("--gain-margin", type=float, default=0.3, help="gain margin kept above the row (dB)")
    table.add_argument("--rejection-margin", type=float, default=3.0, help="rejection margin kept below the row (dB)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "edges":
            times, columns = read_columns(arguments.file)
            for index, column in enumerate(columns):
                result = edge_times(times, column, arguments.vdd, arguments.after)
                rise, fall = result["rise"], result["fall"]
                print(f"column {index + 1} rise_ps {rise[0] * 1e12:.2f} fall_ps {fall[0] * 1e12:.2f} "
                      f"spread_ps {max(rise[1], fall[1]) * 1e12:.2f} edges {rise[2]} {fall[2]}")
        elif arguments.command == "gaps":
            times, columns = read_columns(arguments.file)
            result = handover_gaps(times, columns, arguments.level, arguments.after, arguments.limit)
            for index, values in enumerate(result):
                mean = sum(values) / len(values)
                print(f"handover {index} to {(index + 1) % len(result)} gap_ps {mean * 1e12:.2f} "
                      f"spread_ps {(max(values) - min(values)) * 1e12:.2f} count {len(values)}")
        else:
            tables(read_summary(arguments.summary), arguments.gain_margin, arguments.rejection_margin)
    except (HandoverError, corner_table.CornerError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
