#!/usr/bin/env python3
import argparse
import cmath
import math
import sys

TOLERANCE_DB = 0.02
# the magnitude hardly moves with gamma, so the phase is what shows a wrong R, C or read phase
TOLERANCE_DEG = 0.01
MAXIMUM_PERIODS = 5000


def closed_form(gamma, paths):
    """H0(fs) of an N-path filter with ideal switches, gamma = (Ts/N)/(R C)."""
    if not (gamma > 0 and math.isfinite(gamma)):
        raise ValueError(f"gamma must be positive and finite, got {gamma}")
    if paths < 2:
        raise ValueError(f"at least two paths are needed, got {paths}")

    # one window in units of Ts/N, so the input phase advances by theta per window
    theta = 2 * math.pi / paths
    pole = complex(gamma, theta)
    forced = gamma / pole
    start = forced * (cmath.exp(1j * theta) - math.exp(-gamma)) / (1 - math.exp(-gamma))
    return forced + (start - forced) * (1 - cmath.exp(-pole)) / pole


def integrated(gamma, paths, steps=400, settle=None):
    """The same H0 by RK4 integration of the switched RC paths under exp(j w t)."""
    if not (gamma > 0 and math.isfinite(gamma)):
        raise ValueError(f"gamma must be positive and finite, got {gamma}")
    if paths < 2 or steps < 2 or steps % 2:
        raise ValueError("need two or more paths and an even step count")

    theta = 2 * math.pi / paths
    step = 1.0 / steps

    # a path decays by exp(-gamma) per period, so 30 / gamma periods settle it to 1e-13
    if settle is None:
        settle = math.ceil(30 / gamma)
    if settle > MAXIMUM_PERIODS:
        raise ValueError(f"gamma {gamma:.3g} needs {settle} periods to settle, more than {MAXIMUM_PERIODS}")

    def slope(time, voltage):
        return gamma * (cmath.exp(1j * theta * time) - voltage)

    weights = [1] + [4 if index % 2 else 2 for index in range(1, steps)] + [1]
    voltages = [0j] * paths
    total = 0j
    for period in range(settle + 1):
        for path in range(paths):
            begin = period * paths + path
            voltage = voltages[path]
            samples = [voltage]
            for index in range(steps):
                time = begin + index * step
                k1 = slope(time, voltage)
                k2 = slope(time + step / 2, voltage + step / 2 * k1)
                k3 = slope(time + step / 2, voltage + step / 2 * k2)
                k4 = slope(time + step, voltage + step * k3)
                voltage += step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
                samples.append(voltage)
            voltages[path] = voltage

            # simpson sum of the output times exp(-j w t), last period only
            if period == settle:
                for index, (weight, sample) in enumerate(zip(weights, samples)):
                    total += weight * sample * cmath.exp(-1j * theta * (begin + index * step))
    return total * step / 3 / paths


def decibels(value):
    return 20 * math.log10(abs(value))


def main(argv=None):
    parser = argparse.ArgumentParser(description="H0(fs) of an N-path filter with ideal switches")
    parser.add_argument("--fs", type=float, required=True)
    parser.add_argument("--paths", type=int, required=True)
    parser.add_argument("--resistance", type=float, required=True)
    parser.add_argument("--capacitance", type=float, required=True)
    parser.add_argument("--simulated-db", type=float, help="simulated |H0(fs)| to compare with the closed form")
    parser.add_argument("--simulated-deg", type=float, help="simulated phase of H0(fs) to compare with the closed form")
    arguments = parser.parse_args(argv)

    values = (arguments.fs, arguments.resistance, arguments.capacitance)
    if not all(math.isfinite(value) and value > 0 for value in values):
        print("error: fs, resistance and capacitance must be positive and finite", file=sys.stderr)
        return 1
    if arguments.paths < 2:
        print("error: at least two paths are needed", file=sys.stderr)
        return 1
    for simulated in (arguments.simulated_db, arguments.simulated_deg):
        if simulated is not None and not math.isfinite(simulated):
            print("error: simulated value is not finite", file=sys.stderr)
            return 1

    gamma = 1 / (arguments.fs * arguments.paths * arguments.resistance * arguments.capacitance)
    exact = closed_form(gamma, arguments.paths)
    try:
        check = integrated(gamma, arguments.paths)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    limit = math.sin(math.pi / arguments.paths) ** 2 / (math.pi / arguments.paths) ** 2

    print(f"gamma {gamma:.6f}")
    print(f"h0_closed_db {decibels(exact):.4f}")
    print(f"h0_closed_phase_deg {math.degrees(cmath.phase(exact)):.3f}")
    print(f"h0_integrated_db {decibels(check):.4f}")
    print(f"h0_small_gamma_db {decibels(limit):.4f}")

    # the closed form and the integration share no algebra, so a gap means a bug here
    if abs(decibels(check) - decibels(exact)) > 1e-4:
        print("error: closed form and integration disagree", file=sys.stderr)
        return 1

    if arguments.simulated_db is not None:
        difference = arguments.simulated_db - decibels(exact)
        print(f"difference_db {difference:+.5f}")
        if abs(difference) > TOLERANCE_DB:
            print(f"error: simulated value is {difference:+.5f} dB off, limit {TOLERANCE_DB} dB", file=sys.stderr)
            return 1
    if arguments.simulated_deg is not None:
        lag = arguments.simulated_deg - math.degrees(cmath.phase(exact))
        lag = (lag + 180) % 360 - 180
        print(f"difference_deg {lag:+.4f}")
        if abs(lag) > TOLERANCE_DEG:
            print(f"error: simulated phase is {lag:+.4f} deg off, limit {TOLERANCE_DEG} deg", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
