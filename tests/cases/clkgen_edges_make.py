#!/usr/bin/env python3
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

CLOCK = 500.0
PERIOD = 4 * CLOCK
FIRST_EDGE = 250.0
CLOCK_RAMP = 30.0
PHASE_RAMP = 40.0
RISE0 = 400.0
PERIODS = 5
END = FIRST_EDGE + CLOCK_RAMP / 2 + PERIODS * PERIOD + 2 * CLOCK
GRID = 250.0

# gaps are rise of phase k+1 minus fall of phase k, windows fall minus rise of phase k, both at 0.6 V in ps
CASES = {
    "rising": {"gaps": (40.0, 55.0, 70.0, 85.0), "windows": (440.0, 435.0, 440.0, 435.0)},
    "falling": {"gaps": (85.0, 70.0, 55.0, 40.0), "windows": (436.0, 439.5, 436.0, 438.5)},
    "just_open": {"gaps": (60.0, 0.25, 60.0, 70.0), "windows": (452.5, 452.25, 452.5, 452.5)},
    "just_shut": {"gaps": (60.0, -0.25, 60.0, 70.0), "windows": (452.5, 452.75, 452.5, 452.5)},
    "flat": {"gaps": (60.0, 60.0, 60.0, 60.0), "windows": (440.0,) * 4, "peak": (2, 2, 0.55)},
    "glitch": {"gaps": (60.0, 60.0, 60.0, 60.0), "windows": (440.0,) * 4, "glitch": (1, 2, 1500.0)},
    "order": {"gaps": (60.0, 60.0, 60.0, 60.0), "windows": (440.0,) * 4, "early": (2, 2, 880.0)},
    "garbled": {"gaps": (60.0, 60.0, 60.0, 60.0), "windows": (440.0,) * 4, "replace": (150, 3, "0.6x12")},
    "nonfinite": {"gaps": (60.0, 60.0, 60.0, 60.0), "windows": (440.0,) * 4, "replace": (150, 4, "nan")},
    "no_column": {"gaps": (60.0, 60.0, 60.0, 60.0), "windows": (440.0,) * 4, "header": "v(phi2)"},
}

# the supply draws 0.3 mA and a 4 mA triangle 50 ps wide in every clock cycle, 0.5 mA on average
SUPPLY_BASE = 0.3e-3
SUPPLY_PEAK = 4e-3
SUPPLY_START = 100.0
SUPPLY_WIDTH = 50.0


def reference(period):
    return FIRST_EDGE + CLOCK_RAMP / 2 + period * PERIOD


def schedule(case):
    """Rise and fall at 0.6 V of every phase relative to the reference edge."""
    gaps, windows = case["gaps"], case["windows"]
    if abs(sum(gaps) + sum(windows) - PERIOD) > 1e-9:
        raise ValueError("gaps and windows do not fill the period")
    rises, falls = [], []
    time = RISE0
    for phase in range(4):
        rises.append(time)
        falls.append(time + windows[phase])
        time = falls[-1] + gaps[phase]
    return rises, falls


def expected(case, threshold=0.6):
    """Edges at a threshold, for ramps of PHASE_RAMP from 0 to 1.2 V centred on the 0.6 V crossing."""
    shift = (0.6 - threshold) / 1.2 * PHASE_RAMP
    rises, falls = schedule(case)
    return [rise - shift for rise in rises], [fall + shift for fall in falls]


def clock_points():
    points = [(0.0, 0.0)]
    start = FIRST_EDGE
    while start < END:
        points += [(start, 0.0), (start + CLOCK_RAMP, 1.2),
                   (start + CLOCK / 2, 1.2), (start + CLOCK / 2 + CLOCK_RAMP, 0.0)]
        start += CLOCK
    return points


def phase_points(case, phase):
    rises, falls = schedule(case)
    points = [(0.0, 0.0)]
    for period in range(PERIODS + 1):
        base = reference(period)
        rise, fall = base + rises[phase], base + falls[phase]
        peak = 1.2
        if case.get("peak") and case["peak"][:2] == (phase, period):
            peak = case["peak"][2]
        if case.get("early") and case["early"][:2] == (phase, period):
            rise = base + case["early"][2]
        ramp = PHASE_RAMP * peak / 1.2
        points += [(rise - PHASE_RAMP / 2, 0.0), (rise - PHASE_RAMP / 2 + ramp, peak),
                   (fall + PHASE_RAMP / 2 - ramp, peak), (fall + PHASE_RAMP / 2, 0.0)]
        if case.get("glitch") and case["glitch"][:2] == (phase, period):
            spike = base + case["glitch"][2]
            points += [(spike - 10.0, 0.0), (spike, 0.9), (spike + 10.0, 0.0)]
    return sorted(points)


def supply_points():
    points = [(0.0, -SUPPLY_BASE)]
    start = FIRST_EDGE + CLOCK_RAMP / 2
    while start < END:
        begin = start + SUPPLY_START
        points += [(begin, -SUPPLY_BASE), (begin + SUPPLY_WIDTH / 2, -SUPPLY_BASE - SUPPLY_PEAK),
                   (begin + SUPPLY_WIDTH, -SUPPLY_BASE)]
        start += CLOCK
    return points


def sample(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def lines(name):
    case = CASES[name]
    signals = [clock_points()] + [phase_points(case, phase) for phase in range(4)] + [supply_points()]
    times = {round(time, 6) for points in signals for time, _ in points if 0 <= time <= END}
    times |= {index * GRID for index in range(int(END // GRID) + 1)}
    times.add(END)

    labels = ["time", "v(clk)", "v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "i(vdd)"]
    if case.get("header"):
        labels[4] = case["header"]
    text = [" " + "".join(f"{label:<16}" for label in labels).rstrip()]
    for time in sorted(times):
        values = [time * 1e-12] + [sample(points, time) for points in signals]
        text.append(" " + "  ".join(f"{value:.8e}" for value in values))
    if case.get("replace"):
        row, column, value = case["replace"]
        fields = text[row].split()
        fields[column] = value
        text[row] = " " + "  ".join(fields)
    return [line + "\n" for line in text]


def main():
    # tests/test_clkgen_edges.py writes the cases itself; this writes them into a folder to look at
    if len(sys.argv) != 2:
        print("usage: clkgen_edges_make.py FOLDER", file=sys.stderr)
        return 2
    for name in CASES:
        with open(os.path.join(sys.argv[1], f"clkgen_edges_{name}.dat"), "w") as handle:
            handle.writelines(lines(name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
