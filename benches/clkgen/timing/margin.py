#!/usr/bin/env python3
import argparse
import sys


class MarginError(Exception):
    pass


def read_results(path):
    """Lines 'PERIOD_PS pass|fail' of a clock-period sweep."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MarginError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})")
    results = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[1] not in ("pass", "fail"):
            raise MarginError(f"{path}:{number}: expected 'PERIOD_PS pass|fail', got '{line.strip()}'")
        try:
            period = float(fields[0])
        except ValueError:
            raise MarginError(f"{path}:{number}: '{fields[0]}' is not a period in ps")
        if not period > 0:
            raise MarginError(f"{path}:{number}: period {fields[0]} ps is not positive")
        if period in results:
            raise MarginError(f"{path}:{number}: period {fields[0]} ps appears twice")
        results[period] = fields[1] == "pass"
    if not results:
        raise MarginError(f"{path}: no results")
    return results


def margin(results, nominal):
    """The shortest period from which every longer period of the sweep down to the nominal passes."""
    if nominal not in results:
        raise MarginError(f"the sweep has no run at the nominal period of {nominal:g} ps")
    if not results[nominal]:
        raise MarginError(f"the cell does not count at the nominal period of {nominal:g} ps")
    shortest = nominal
    for period in sorted(results, reverse=True):
        if period > nominal:
            continue
        if not results[period]:
            break
        shortest = period
    failed = [period for period in results if period < shortest and not results[period]]
    return shortest, (max(failed) if failed else None)


def main(argv=None):
    parser = argparse.ArgumentParser(description="timing margin from a sweep of the clock period")
    parser.add_argument("results", help="lines 'PERIOD_PS pass|fail'")
    parser.add_argument("--nominal", type=float, default=500.0, help="nominal clk period in ps")
    arguments = parser.parse_args(argv)
    try:
        shortest, first_fail = margin(read_results(arguments.results), arguments.nominal)
    except MarginError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"shortest_period_ps = {shortest:g}")
    print(f"highest_clk_ghz = {1000.0 / shortest:.3f}")
    print(f"margin_percent = {100.0 * (arguments.nominal / shortest - 1.0):.1f}")
    print(f"first_failing_period_ps = {first_fail:g}" if first_fail else "first_failing_period_ps = none in the sweep")
    return 0


if __name__ == "__main__":
    sys.exit(main())
