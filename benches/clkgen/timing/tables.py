#!/usr/bin/env python3
import argparse
import os
import sys

PHASES = 4


def read(folder):
    values = {}
    for name, separator in (("netlists", " "), ("edges.txt", " = ")):
        path = os.path.join(folder, name)
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise ValueError(f"{path}: cannot read ({error.strerror})")
        for number, line in enumerate(lines, start=1):
            key, found, value = line.partition(separator)
            if not found:
                raise ValueError(f"{path}:{number}: not a name and value: {line}")
            values[key] = value
    try:
        with open(os.path.join(folder, "cpu")) as handle:
            values["cpu"] = handle.read().strip()
    except OSError as error:
        raise ValueError(f"{folder}/cpu: cannot read ({error.strerror})")
    return values


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="markdown tables of np_clkgen timing runs")
    parser.add_argument("folders", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        runs = [(os.path.basename(folder.rstrip("/")), read(folder)) for folder in arguments.folders]
        edges = []
        gaps = []
        for name, values in runs:
            edges.append([name] + [values[f"ph{phase}_{edge}_ps"] for phase in range(PHASES) for edge in ("rise", "fall")])
            gaps.append([name] + [values[f"gap{phase}_ps"] for phase in range(PHASES)]
                        + [values[f"gap{phase}_ps_0v35"] for phase in range(PHASES)]
                        + [values["alternation_ps"], values["idd_ma"], values["cpu"]])
    except (ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(table(["run"] + [f"ph{phase} {edge}" for phase in range(PHASES) for edge in ("rise", "fall")], edges))
    print()
    print(table(["run"] + [f"gap{phase} 0.6 V" for phase in range(PHASES)] + [f"gap{phase} 0.35 V" for phase in range(PHASES)]
                + ["alternation", "idd (mA)", "CPU (s)"], gaps))
    print()
    for name, values in runs:
        clkgen = values.get("clkgen_source", values["clkgen"])
        swpair = values.get("swpair_source", values["swpair"])
        print(f"{name}: {clkgen} ({values['clkgen_sha256']}), {swpair} ({values['swpair_sha256']})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
