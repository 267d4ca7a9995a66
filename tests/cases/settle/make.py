#!/usr/bin/env python3
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))

FS = 500e6
PERIOD = 1 / FS
STEPS = 8
PERIODS = 14
AMPLITUDE = 0.05

# identical uncoupled paths that decay by a fixed factor a period towards a sampled cosine at fs
GAIN = 0.8
PHASE = -0.2


def node(path, time, decay):
    steady = AMPLITUDE * GAIN * math.cos(math.pi * path / 2 + PHASE)
    return steady * (1 - decay ** (time / PERIOD))


def output(time, decay):
    # the transient turns with the conducting path, as the band at fs does
    turn = math.cos(2 * math.pi * FS * time + PHASE)
    return AMPLITUDE * GAIN * turn + 0.002 - 0.01 * decay ** (time / PERIOD) * turn


def write(name, decay, last_period=PERIODS, replace=None):
    lines = [" time            v(ck0)          v(ck1)          v(ck2)          v(ck3)          v(out)          "]
    for index in range(last_period * STEPS + 1):
        time = index * PERIOD / STEPS
        values = [time] + [node(path, time, decay) for path in range(4)] + [output(time, decay)]
        lines.append("".join(f"{value: .8e} " for value in values))
    if replace:
        row, column, text = replace
        fields = lines[row].split()
        fields[column] = text
        lines[row] = " ".join(fields)
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")


write("good.dat", 0.9)
write("growing.dat", 1.05)
write("truncated.dat", 0.9, last_period=9)
write("garbled.dat", 0.9, replace=(40, 3, "1.2x-3"))
