#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
NOVTILE = os.path.join(ROOT, "target", "release", "novtile")
START = "6n"
LEAST = 6
TOLERANCE = {"h0_db": 0.01, "bw_hz": 0.01}


class PeriodError(Exception):
    pass


def settle(files, tone, periods, start=START, amplitude="50m"):
    """The figures that novtile settle prints for one run (the fit) or three (the fit and H_k)."""
    if not os.access(NOVTILE, os.X_OK):
        raise PeriodError(f"{NOVTILE} is missing, run make novtile")
    command = [NOVTILE, "settle", "--start", str(start), "--periods", str(periods)]
    if len(files) == 3:
        command += ["--tone", f"{tone}fs", "--amplitude", str(amplitude), "--k", "0,-2"]
    result = subprocess.run(command + files, capture_output=True, text=True)
    if result.returncode != 0:
        raise PeriodError(f"novtile settle over {periods} periods: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "steady":
            fields = [f"steady {fields[1]}", fields[2]]
        try:
            if len(fields) != 2:
                raise ValueError
            figures[fields[0]] = float(fields[1])
        except ValueError:
            raise PeriodError(f"novtile settle printed '{line}'")
    return figures


def figure(files, periods, tone, name):
    figures = settle(files, tone, periods)
    if name not in figures:
        raise PeriodError(f"novtile settle over {periods} periods printed no {name}")
    return figures[name]


def within(name, value, reference):
    if name == "bw_hz":
        return abs(value / reference - 1) <= TOLERANCE[name]
    return abs(value - reference) <= TOLERANCE[name]


def least_count(name, figures):
    """figures: {P: (value over P, value over 4 P)}; the least P from which every longer one holds."""
    if not figures:
        raise PeriodError("no fits to compare")
    counts = sorted(figures)
    found = None
    for count in reversed(counts):
        value, reference = figures[count]
        if not within(name, value, reference):
            break
        found = count
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="periods of the settling fit against a fit four times as long")
    parser.add_argument("runs", nargs="+", help="one band run folder, or the cos, negcos and sin folders")
    parser.add_argument("--simulated", type=int, required=True, help="periods the runs simulated after 6 ns")
    parser.add_argument("--tone", type=int, default=1)
    arguments = parser.parse_args(argv)
    if len(arguments.runs) not in (1, 3):
        print("periods.py: give one band run or three runs", file=sys.stderr)
        return 1
    name = "bw_hz" if len(arguments.runs) == 1 else "h0_db"
    files = [os.path.join(folder, "waves.dat") for folder in arguments.runs]
    most = arguments.simulated // 4
    if most < LEAST:
        print(f"periods.py: {arguments.simulated} periods allow no fit of {LEAST} against one four times as long",
              file=sys.stderr)
        return 1
    try:
        figures = {}
        for count in range(LEAST, most + 1):
            figures[count] = (figure(files, count, arguments.tone, name),
                              figure(files, 4 * count, arguments.tone, name))
            value, reference = figures[count]
            print(f"periods {count} {name} {value:.6g} against {reference:.6g} over {4 * count}")
        count = least_count(name, figures)
    except PeriodError as error:
        print(f"periods.py: {error}", file=sys.stderr)
        return 1
    if count is None:
        print(f"least_periods none: no count up to {most} holds {name} within its tolerance")
        return 1
    print(f"least_periods {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
