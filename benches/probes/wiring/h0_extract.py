#!/usr/bin/env python3
import argparse
import cmath
import math
import sys


class ExtractionError(Exception):
    pass


def read_waveform(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ExtractionError(f"{path}: cannot read waveform ({error.strerror})")

    times = []
    values = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if number == 1 and fields[0] == "time":
            continue
        if len(fields) != 2:
            raise ExtractionError(f"{path}:{number}: expected two columns, got {len(fields)}")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise ExtractionError(f"{path}:{number}: not a number: {line.strip()}")
        if not (math.isfinite(time) and math.isfinite(value)):
            raise ExtractionError(f"{path}:{number}: not finite: {line.strip()}")
        times.append(time)
        values.append(value)

    if len(times) < 3:
        raise ExtractionError(f"{path}: {len(times)} samples, too few")
    return times, values


def grid(times, fs):
    """Check the time axis and return (start, step, samples per period, whole periods)."""
    count = len(times)
    span = times[-1] - times[0]
    if span <= 0:
        raise ExtractionError("time axis does not increase")
    step = span / (count - 1)

    # printed times carry about nine digits, so allow a small jitter per sample
    for index, time in enumerate(times):
        if abs(time - (times[0] + index * step)) > 0.01 * step:
            raise ExtractionError(f"sample {index} is off the uniform step of {step:.6g} s")

    per_period = 1.0 / (fs * step)
    if abs(per_period - round(per_period)) > 1e-3:
        raise ExtractionError(f"step {step:.6g} s does not divide the period ({per_period:.6f} samples)")
    per_period = round(per_period)

    periods = (count - 1) / per_period
    if abs(periods - round(periods)) > 1e-9:
        raise ExtractionError(f"window of {periods:.4f} periods is not a whole number of periods")
    return times[0], step, per_period, round(periods)


def components(times, values, fs, first, periods):
    """Coefficients of exp(+j w t) and exp(-j w t) over periods [first, first + periods)."""
    start, step, per_period, available = grid(times, fs)
    if first < 0 or periods < 1 or first + periods > available:
        raise ExtractionError(f"periods {first} to {first + periods} are outside the {available} in the file")

    begin = first * per_period
    count = periods * per_period
    offset = 2 * math.pi * fs * (start + begin * step)
    positive = 0j
    negative = 0j
    for index in range(count):
        angle = offset + 2 * math.pi * (index % per_period) / per_period
        rotor = cmath.exp(-1j * angle)
        positive += values[begin + index] * rotor
        negative += values[begin + index] * rotor.conjugate()
    return positive / count, negative / count


def harmonic_transfer(cos_wave, negcos_wave, sin_wave, fs, amplitude, first, periods):
    """H0(fs) and H-2(fs) from the cosine, negated cosine and sine runs."""
    waves = (cos_wave, negcos_wave, sin_wave)
    reference = waves[0][0]
    for times, _ in waves[1:]:
        if len(times) != len(reference) or abs(times[0] - reference[0]) > 1e-15 or abs(times[-1] - reference[-1]) > 1e-15:
            raise ExtractionError("the three runs do not share one time axis")

    cosine = [(plus - minus) / 2 for plus, minus in zip(cos_wave[1], negcos_wave[1])]
    clock = [(plus + minus) / 2 for plus, minus in zip(cos_wave[1], negcos_wave[1])]
    sine = [value - part for value, part in zip(sin_wave[1], clock)]

    # response to exp(j w t) is the cosine response plus j times the sine response
    cos_plus, cos_minus = components(reference, cosine, fs, first, periods)
    sin_plus, sin_minus = components(reference, sine, fs, first, periods)
    h0 = (cos_plus + 1j * sin_plus) / amplitude
    h_minus2 = (cos_minus + 1j * sin_minus) / amplitude
    return h0, h_minus2


def decibels(value):
    magnitude = abs(value)
    return 20 * math.log10(magnitude) if magnitude > 0 else -math.inf


def main(argv=None):
    parser = argparse.ArgumentParser(description="H0(fs) of the wiring probe")
    parser.add_argument("--fs", type=float, required=True)
    parser.add_argument("--amplitude", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True, help="periods per window, the last window is the result")
    parser.add_argument("cos")
    parser.add_argument("negcos")
    parser.add_argument("sin")
    arguments = parser.parse_args(argv)

    try:
        waves = [read_waveform(path) for path in (arguments.cos, arguments.negcos, arguments.sin)]
        _, _, _, available = grid(waves[0][0], arguments.fs)
        last = available - arguments.periods
        h0, h_minus2 = harmonic_transfer(*waves, arguments.fs, arguments.amplitude, last, arguments.periods)
        previous, _ = harmonic_transfer(*waves, arguments.fs, arguments.amplitude, last - arguments.periods, arguments.periods)
    except ExtractionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"h0_db {decibels(h0):.4f}")
    print(f"h0_phase_deg {math.degrees(cmath.phase(h0)):.3f}")
    print(f"h0_previous_window_db {decibels(previous):.4f}")
    print(f"h_minus2_db {decibels(h_minus2):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
