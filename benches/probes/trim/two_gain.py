#!/usr/bin/env python3
import math
import sys

TARGET_MHZ = 7.2

# the second review's nominal part: (code, -3 dB bandwidth, centre offset from fs), in MHz
CODES = ((3, 8.1, 0.20), (4, 7.2, 0.18))
TWO_OFFSETS = (1.8, -3.6)
THREE_OFFSETS = (-3.6, 0.0, 1.8)


def power(offset, bandwidth, centre):
    """|H|^2 of a single-pole band-pass, peak 1, at an offset from fs."""
    return 1.0 / (1.0 + ((offset - centre) / (bandwidth / 2)) ** 2)


def two_gain_bandwidth(offsets, powers):
    """Bandwidth of a single pole centred on fs through two |H|^2 values."""
    (near, far), (near_power, far_power) = offsets, powers
    ratio = near_power / far_power
    if not (math.isfinite(ratio) and ratio > 0) or ratio == 1.0:
        raise ValueError(f"no single-pole fit through gains at {offsets} MHz")
    square = (far**2 - ratio * near**2) / (ratio - 1.0)
    if square <= 0:
        raise ValueError(f"no single-pole fit through gains at {offsets} MHz")
    return 2 * math.sqrt(square)


def quadratic_fit(offsets, powers):
    """Peak, centre and bandwidth from 1/|H|^2 as a quadratic in frequency through three points."""
    if len(offsets) != 3 or len(set(offsets)) != 3 or len(powers) != 3:
        raise ValueError("the quadratic fit needs three gains at three offsets")
    if not all(math.isfinite(value) and value > 0 for value in powers):
        raise ValueError(f"gains must be positive and finite, got {powers}")
    (x0, x1, x2), (y0, y1, y2) = offsets, [1.0 / value for value in powers]

    # divided differences give c2 f^2 + c1 f + c0
    first = (y1 - y0) / (x1 - x0)
    c2 = ((y2 - y1) / (x2 - x1) - first) / (x2 - x0)
    c1 = first - c2 * (x0 + x1)
    c0 = y0 - c1 * x0 - c2 * x0**2
    if c2 <= 0:
        raise ValueError("1/|H|^2 does not open upwards: no band-pass through these gains")
    centre = -c1 / (2 * c2)
    floor = c0 - c1**2 / (4 * c2)
    if floor <= 0:
        raise ValueError("the fitted peak is not finite")
    return 1.0 / floor, centre, 2 * math.sqrt(floor / c2)


def nearest_code(readings, target):
    """The code whose bandwidth reading is nearest the target; a tie keeps the lower code."""
    if not readings:
        raise ValueError("no code to choose from")
    return min(sorted(readings), key=lambda code: abs(readings[code] - target))


def main():
    two, three = {}, {}
    print(f"{'code':>4} {'true':>6} {'centre':>6} {'two-gain':>8} {'quadratic':>9} {'centre fit':>10}")
    for code, bandwidth, centre in CODES:
        two[code] = two_gain_bandwidth(TWO_OFFSETS, [power(x, bandwidth, centre) for x in TWO_OFFSETS])
        _, centre_fit, three[code] = quadratic_fit(
            THREE_OFFSETS, [power(x, bandwidth, centre) for x in THREE_OFFSETS])
        print(f"{code:>4} {bandwidth:>6.2f} {centre:>6.2f} {two[code]:>8.2f} {three[code]:>9.2f} {centre_fit:>10.2f}")
    print(f"target {TARGET_MHZ} MHz: two gains pick code {nearest_code(two, TARGET_MHZ)}, "
          f"the quadratic fit picks code {nearest_code(three, TARGET_MHZ)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
