#!/usr/bin/env python3
"""Runs of the np4 handover study.

  run.py edges                 10-90 % edges of ph0 from copies of the clock generator's sizing deck, per corner
  run.py values                the element values per corner (np_rser, one np_capunit, switch on-resistance)
                               into benches/elements.txt
  run.py sweep [options]       the gap sweep with ideal pulses of those edges, then the summary and the tables
  run.py collect [options]     the summary and the tables of finished runs, with the options of the sweep

Every ngspice run has a folder of its own under build/clkgen/handover/. JOBS sets the number of runs at
a time (4 unless set). PDK_ROOT must point at the folder that holds ihp-sg13g2. The corners come from
benches/corners.txt and the switch pairs from novtile's netlists in build/np4 (make cells). The sweep stops
when benches/elements.txt was measured on other netlists than those of build/np4.
"""
import argparse
import concurrent.futures
import datetime
import math
import os
import resource
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", "..", ".."))
BUILD = os.path.join(ROOT, "build", "clkgen", "handover")
SIZING = os.path.join(ROOT, "benches", "clkgen", "sizing")
DECK = os.path.join(HERE, "handover.cir")
CELLS = os.path.join(ROOT, "build", "np4")
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "clkgen", "timing"))

import corners as corner_table  # noqa: E402
import elements  # noqa: E402
import handover  # noqa: E402
import identity  # noqa: E402
import instance  # noqa: E402

FS = 500e6
PERIOD = 1 / FS
VDD = 1.2
AMPLITUDE = 0.05
LOAD = "10f"
# common offset of the clocks: phase 0 rises through 0.6 V at T0 + gap/2
T0 = 100e-12
WINDOW = 20          # periods written after the settling time
RESULT_PERIODS = 10  # periods per extraction window: the last window is the result, the one before the check
UNITS_C0 = 5         # cap_cmim units of C0; code k adds k units
UNIT = "w=25.8u l=25.8u"
# margins the rule keeps to the gain row (-2.5 dB) and the rejection row (-30 dB), see results.md
GAIN_MARGIN_DB = 0.3
REJECTION_MARGIN_DB = 3.0

# the decks connect novtile's cells by position
PORTS = {
    "np_swpair": ("com", "cap", "out", "ph", "vss"),
    "np_rser": ("a", "b", "vss"),
    "np_capunit": ("top", "bot"),
}
DRIVES = (("cos", 90), ("negcos", -90), ("sin", 0))
GAPS_PS = (-40, -20, -10, 0, 20, 40, 80, 120, 160, 200)

# Settling: the slowest mode of the start-up decays with 4 (R + Ron) C per window of a quarter period,
# and a gap g shortens the window, so tau = 4 (R + Ron) C Ts/4 / (Ts/4 - g). R + Ron and the unit are those
# of the slowest corner of benches/elements.txt (series switch at a gate drive of 1.2 V), and every corner
# settles for the same count. SETTLE_TAU time constants leave exp(-8) = 3.4e-4 of the start-up, 0.003 dB.
SETTLE_TAU = 8


class CellError(Exception):
    pass


def slowest_product():
    """(corner, (R + Ron_series) C_unit) of the slowest corner of the element values."""
    values, _ = elements.load()
    return elements.slowest(values)


def settle_periods(code, gap_ps, scale=1.0, product=None):
    if product is None:
        product = slowest_product()[1]
    window = PERIOD / 4 - max(gap_ps, 0) * 1e-12
    tau = 4 * product * (UNITS_C0 + code) * (PERIOD / 4) / window
    return math.ceil(scale * SETTLE_TAU * tau / PERIOD)


def snapshot_cells(cells, folder, names):
    """Copies novtile's netlists of the named cells into folder and returns {file: identity}.

    Runs copy their netlists from this snapshot, so a later make cells cannot reach runs still waiting.
    """
    for name in names:
        source = os.path.join(cells, f"{name}.spice")
        if not os.path.isfile(source) or os.path.getsize(source) == 0:
            raise CellError(f"{corner_table.shown(source)} is missing, run make cells from the repository root")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    found = {}
    for name in names:
        source = os.path.join(cells, f"{name}.spice")
        target = os.path.join(folder, f"{name}.spice")
        shutil.copy(source, target)
        try:
            ports = tuple(port.lower() for port in instance.subckt_ports(target, name))
            found[f"{name}.spice"] = identity.identity(target)
        except (instance.NetlistError, identity.IdentityError) as error:
            raise CellError(f"{corner_table.shown(source)}: {error}")
        if ports != PORTS[name]:
            raise CellError(f"{corner_table.shown(source)}: {name} has the ports {' '.join(ports)}, "
                            f"the decks connect {' '.join(PORTS[name])}")
    return found


def copy_cells(snapshot, folder, names):
    for name in names:
        shutil.copy(os.path.join(snapshot, f"{name}.spice"), folder)


def kit_spiceinit(folder):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        sys.exit("PDK_ROOT must point at the folder that holds ihp-sg13g2")
    shutil.copy(os.path.join(kit, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write("set num_threads=1\n")


def ngspice(folder, deck):
    """Runs ngspice in folder, writes its wall and CPU seconds beside the log and returns the wall seconds.

    A run that fails stops the study.
    """
    environment = dict(os.environ, PDK="ihp-sg13g2")
    begin = time.monotonic()
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                       env=environment)
        except OSError as error:
            raise RuntimeError(f"cannot run ngspice: {error.strerror}")
        # the usage of this child alone, which runs beside others of the same pool
        _, status, usage = os.wait4(process.pid, 0)
    seconds = time.monotonic() - begin
    if os.waitstatus_to_exitcode(status) != 0:
        raise RuntimeError(f"ngspice failed in {folder}, see ngspice.log")
    with open(os.path.join(folder, "seconds"), "w") as handle:
        handle.write(f"{seconds:.1f}\n")
    with open(os.path.join(folder, "cpu"), "w") as handle:
        handle.write(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    return seconds


def parallel(jobs, tasks):
    """Runs the callables in tasks, JOBS at a time, and returns their results in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task) for task in tasks]
        return [future.result() for future in futures]


def jobs_from_environment():
    try:
        jobs = int(os.environ.get("JOBS", "4"))
    except ValueError:
        sys.exit(f"JOBS must be a whole number, not {os.environ['JOBS']}")
    if jobs < 1:
        sys.exit("JOBS must be at least 1")
    return jobs


# ---------------------------------------------------------------- edges of the clock generator


def edges_command(arguments):
    jobs = jobs_from_environment()
    table = corner_table.load()
    base = os.path.join(BUILD, "edges")
    cells = os.path.join(base, "cells")
    snapshot_cells(arguments.cells, cells, ["np_swpair"])
    with open(os.path.join(SIZING, "sizing.cir")) as handle:
        deck = handle.read()
    if deck.count(".lib cornerMOSlv.lib mos_tt\n") != 1 or deck.count(".temp 27\n") != 1:
        sys.exit("sizing.cir no longer holds one '.lib cornerMOSlv.lib mos_tt' and one '.temp 27'")

    def one(corner):
        folder = os.path.join(base, corner)
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
        kit_spiceinit(folder)
        with open(os.path.join(folder, "sizing.cir"), "w") as handle:
            handle.write(deck.replace(".lib cornerMOSlv.lib mos_tt\n", f".lib cornerMOSlv.lib {table[corner].mos}\n")
                         .replace(".temp 27\n", f".temp {corner_table.temperature(table[corner])}\n"))
        shutil.copy(os.path.join(SIZING, "np_clkgen_hand.spice"), folder)
        copy_cells(cells, folder, ["np_swpair"])
        seconds = ngspice(folder, "sizing.cir")
        print(f"edges {corner} done in {seconds:.1f} s", flush=True)
        times, phases = handover.read_columns(os.path.join(folder, "ph.dat"))
        edges = handover.edge_times(times, phases[0], VDD, arguments.after)
        gaps = {level: handover.handover_gaps(times, phases, level, arguments.after, 250e-12) for level in (0.6, 0.35)}
        return corner, edges, gaps

    results = parallel(jobs, [lambda corner=corner: one(corner) for corner in corner_table.names(table, "locked")])
    lines = ["# corner, 10-90 % rise and fall of ph0 (ps), from copies of benches/clkgen/sizing/sizing.cir",
             "# corner rise_ps fall_ps"]
    report = ["# corner, gaps of the sizing deck between adjacent phases (ps, mean of the four handovers "
              f"after {arguments.after:g} s), 10-90 % edges of ph0 with their spread and count",
              "corner gap06_ps gap06_spread_ps gap035_ps gap035_spread_ps rise_ps fall_ps spread_ps edges"]
    for corner, edges, gaps in results:
        rise, fall = edges["rise"], edges["fall"]
        lines.append(f"{corner} {rise[0] * 1e12:.2f} {fall[0] * 1e12:.2f}")
        figures = []
        for level in (0.6, 0.35):
            values = [gap for handover_gaps in gaps[level] for gap in handover_gaps]
            figures.append(f"{sum(values) / len(values) * 1e12:.2f} {(max(values) - min(values)) * 1e12:.2f}")
        report.append(f"{corner} {' '.join(figures)} {rise[0] * 1e12:.2f} {fall[0] * 1e12:.2f} "
                      f"{max(rise[1], fall[1]) * 1e12:.2f} {rise[2]}")
    with open(os.path.join(base, "edges.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(base, "sizing_gaps.txt"), "w") as handle:
        handle.write("\n".join(report) + "\n")
    print("\n".join(lines + [""] + report))


# ---------------------------------------------------------------- element values


def read_values(path):
    """Elements of a values.txt that values.cir printed."""
    figures = {}
    try:
        with open(path) as handle:
            for line in handle:
                name, equals, value = line.partition("=")
                if equals:
                    figures[name.strip()] = float(value)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"{path}: cannot read the element values ({error})")
    names = ("rser_ohm", "ron_series_ohm", "ron_read_ohm", "unit_pf")
    if not all(name in figures and math.isfinite(figures[name]) and figures[name] > 0 for name in names):
        raise RuntimeError(f"{path}: expected positive {', '.join(names)}")
    return elements.Elements(figures["rser_ohm"], figures["ron_series_ohm"], figures["ron_read_ohm"],
                             figures["unit_pf"] * 1e-12)


def values_command(arguments):
    jobs = jobs_from_environment()
    table = corner_table.load()
    base = os.path.join(BUILD, "values")
    cells = os.path.join(base, "cells")
    names = ["np_swpair", "np_rser", "np_capunit"]
    identities = snapshot_cells(arguments.cells, cells, names)

    def one(corner):
        folder = os.path.join(base, corner)
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
        kit_spiceinit(folder)
        write_corner(folder, corner)
        copy_cells(cells, folder, names)
        ngspice(folder, os.path.join(HERE, "values.cir"))
        return corner, read_values(os.path.join(folder, "values.txt"))

    measured = dict(parallel(jobs, [lambda corner=corner: one(corner)
                                    for corner in corner_table.names(table, *elements.MEASURED)]))
    text = elements.lines(datetime.date.today().isoformat(), corner_table.shown(arguments.cells), identities,
                          table, measured)
    with open(arguments.out, "w") as handle:
        handle.write(text)
    values, _ = elements.load(arguments.out, table)
    for corner, figures in values.items():
        print(f"{corner} rppd {figures.rser_ohm:.2f} Ohm, series switch {figures.ron_series_ohm:.2f} Ohm, "
              f"read switch {figures.ron_read_ohm:.2f} Ohm, np_capunit {figures.unit_f * 1e12:.5f} pF")
    print(f"wrote {corner_table.shown(arguments.out)}")


# ---------------------------------------------------------------- sweep


def read_edges(path):
    """{corner: (rise, fall)} in seconds, 10-90 %, from lines 'corner rise_ps fall_ps'."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        sys.exit(f"{path}: cannot read edges ({error.strerror}); run.py edges writes build/clkgen/handover/edges/edges.txt")
    edges = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if len(fields) != 3:
            sys.exit(f"{path}:{number}: expected 'corner rise_ps fall_ps'")
        try:
            rise, fall = float(fields[1]), float(fields[2])
        except ValueError:
            sys.exit(f"{path}:{number}: not a number: {line.strip()}")
        if not (0 < rise < 200 and 0 < fall < 200):
            sys.exit(f"{path}:{number}: edge times must lie between 0 and 200 ps")
        edges[fields[0]] = (rise * 1e-12, fall * 1e-12)
    return edges


def pulse_times(gap, rise1090, fall1090):
    """Linear ramps (0-100 %) of the given 10-90 % times, checked against the pulse's room."""
    trise, tfall = handover.full_ramp(rise1090), handover.full_ramp(fall1090)
    delay = T0 + gap / 2 - trise / 2
    width = PERIOD / 4 - gap - trise / 2 - tfall / 2
    if delay < 0 or width < 0:
        raise ValueError(f"gap {gap * 1e12:g} ps with edges of {rise1090 * 1e12:g} and {fall1090 * 1e12:g} ps "
                         "does not fit the pulse")
    return trise, tfall


def write_corner(folder, corner):
    with open(os.path.join(folder, "corner.inc"), "w") as handle:
        handle.write(corner_table.library_lines(corner_table.find(corner_table.load(), corner)))


def write_run(folder, corner, code, fin, gap, trise, tfall, settle, window, step, phase, clockcheck, cells=None):
    """One run folder; cells is the snapshot of np_swpair that handover.cir includes."""
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    kit_spiceinit(folder)
    write_corner(folder, corner)
    if cells is not None:
        copy_cells(cells, folder, ["np_swpair"])
    with open(os.path.join(folder, "params.inc"), "w") as handle:
        handle.write(f".param fs={FS:.6g} fin={fin:.6g} amplitude={AMPLITUDE:g} phase={phase} vdd={VDD:g}\n"
                     f".param t0={T0:.6g} gap={gap:.6g} trise={trise:.6g} tfall={tfall:.6g} load={LOAD}\n"
                     f".param settle={settle} window={window} tstep={step} clockcheck={clockcheck}\n")
    with open(os.path.join(folder, "paths.inc"), "w") as handle:
        handle.write(f"* path capacitor of code {code}: {UNITS_C0} units of C0 and {code} bank units\n")
        handle.write(".subckt np_pathcap top\n")
        for unit in range(UNITS_C0 + code):
            handle.write(f"xu{unit} top 0 cap_cmim {UNIT}\n")
        handle.write(".ends np_pathcap\n")


def sweep_command(arguments):
    jobs = jobs_from_environment()
    table = corner_table.load()
    edges = read_edges(arguments.edges)
    corners = arguments.corners.split(",") if arguments.corners else corner_table.names(table, "locked")
    cases = arguments.cases.split(",")
    gaps_ps = [float(gap) for gap in arguments.gaps.split(",")]
    values, _ = elements.load(cells=arguments.cells)
    slowest, product = elements.slowest(values)
    for corner in corners:
        corner_table.find(table, corner)
        if corner not in edges:
            sys.exit(f"{arguments.edges}: no edges for corner {corner}")
    for case in cases:
        if case not in handover.CASES:
            sys.exit(f"unknown case {case}, choose from {' '.join(handover.CASES)}")
    base = os.path.join(BUILD, arguments.name)
    os.makedirs(base, exist_ok=True)
    cells = os.path.join(base, "cells")
    snapshot_cells(arguments.cells, cells, ["np_swpair"])
    print(f"settling for {slowest}, (R + Ron) C of one unit {product * 1e9:.4f} ns", flush=True)
    for corner in corners:
        for gap in gaps_ps:
            try:
                pulse_times(gap * 1e-12, *edges[corner])
            except ValueError as error:
                sys.exit(f"{corner}: {error}")

    tasks = []
    clock_tasks = []
    for corner in corners:
        rise1090, fall1090 = edges[corner]
        for gap_ps in gaps_ps:
            gap = gap_ps * 1e-12
            trise, tfall = pulse_times(gap, rise1090, fall1090)
            folder = os.path.join(base, corner, "clocks", f"g{gap_ps:g}")

            def clock(folder=folder, corner=corner, gap=gap, trise=trise, tfall=tfall):
                write_run(folder, corner, 0, FS, gap, trise, tfall, 0, 3, "1p", 90, 1, cells)
                return ngspice(folder, DECK)

            clock_tasks.append(clock)
            for case in cases:
                code, multiple, _ = handover.CASES[case]
                settle = settle_periods(code, gap_ps, arguments.settle_scale, product)
                for drive, phase in DRIVES:
                    folder = os.path.join(base, corner, case, f"g{gap_ps:g}", drive)

                    def run(folder=folder, corner=corner, code=code, multiple=multiple, gap=gap, trise=trise,
                            tfall=tfall, settle=settle, phase=phase, label=f"{corner} {case} {gap_ps:g} ps {drive}"):
                        write_run(folder, corner, code, multiple * FS, gap, trise, tfall, settle, WINDOW,
                                  arguments.step, phase, 0, cells)
                        seconds = ngspice(folder, DECK)
                        print(f"{label} done in {seconds:.1f} s (settle {settle})", flush=True)
                        return seconds

                    tasks.append(run)

    begin = time.monotonic()
    parallel(jobs, clock_tasks + tasks)
    wall = time.monotonic() - begin
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{len(clock_tasks)} clock checks and {len(tasks)} runs in {wall:.0f} s, "
          f"children CPU {cpu.ru_utime + cpu.ru_stime:.0f} s")
    collect(base, corners, cases, gaps_ps, edges, arguments.step)


def collect(base, corners, cases, gaps_ps, edges, step):
    """Clock check, extraction and summary of a finished sweep."""
    clocks = ["# measured on the clock check runs: gaps at 0.6 and 0.35 V (mean of the four handovers, ps), "
              "10-90 % edges of p0 (ps)",
              "corner gap_ps gap06_ps gap035_ps ramp035_ps rise_ps fall_ps"]
    step_seconds = float(step.rstrip("p")) * 1e-12
    for corner in corners:
        rise1090, fall1090 = edges[corner]
        for gap_ps in gaps_ps:
            trise, tfall = pulse_times(gap_ps * 1e-12, rise1090, fall1090)
            times, phases = handover.read_columns(os.path.join(base, corner, "clocks", f"g{gap_ps:g}", "clocks.dat"))
            measured = {}
            for level in (0.6, 0.35):
                values = [gap for gaps in handover.handover_gaps(times, phases, level, PERIOD, PERIOD / 4) for gap in gaps]
                measured[level] = sum(values) / len(values)
            ramp035 = handover.ramp_gap(gap_ps * 1e-12, trise, tfall, 0.35, VDD)
            found = handover.edge_times(times, phases[0], VDD)
            # the sources are piecewise linear, so the clocks must give back the set figures
            for name, value, target in (("gap at 0.6 V", measured[0.6], gap_ps * 1e-12),
                                        ("gap at 0.35 V", measured[0.35], ramp035),
                                        ("rise", found["rise"][0], rise1090), ("fall", found["fall"][0], fall1090)):
                if abs(value - target) > 0.05e-12:
                    sys.exit(f"{corner} {gap_ps:g} ps: clock check {name} {value * 1e12:.3f} ps, set {target * 1e12:.3f} ps")
            figures = (measured[0.6], measured[0.35], ramp035, found["rise"][0], found["fall"][0])
            # adding 0.0 turns a rounded -0.00 into 0.00
            clocks.append(f"{corner} {gap_ps:g} " + " ".join(f"{round(value * 1e12, 2) + 0.0:.2f}" for value in figures))
    with open(os.path.join(base, "clocks.txt"), "w") as handle:
        handle.write("\n".join(clocks) + "\n")

    rows = [" ".join(handover.SUMMARY_FIELDS)]
    rows.insert(0, "# edges (10-90 %, ps): " + ", ".join(
        f"{corner} {edges[corner][0] * 1e12:.2f} / {edges[corner][1] * 1e12:.2f}" for corner in corners)
        + f"; step {step}; result over the last {RESULT_PERIODS} periods of {WINDOW}")
    for corner in corners:
        rise1090, fall1090 = edges[corner]
        for case in cases:
            code, multiple, _ = handover.CASES[case]
            for gap_ps in gaps_ps:
                trise, tfall = pulse_times(gap_ps * 1e-12, rise1090, fall1090)
                folder = os.path.join(base, corner, case, f"g{gap_ps:g}")
                paths = [os.path.join(folder, drive, "out.dat") for drive, _ in DRIVES]
                h0, previous, alias = handover.transfer(*paths, multiple * FS, AMPLITUDE, RESULT_PERIODS * multiple)
                seconds = sum(float(open(os.path.join(folder, drive, "seconds")).read()) for drive, _ in DRIVES)
                with open(os.path.join(folder, DRIVES[0][0], "params.inc")) as handle:
                    settle = handle.read().split("settle=")[1].split()[0]
                rows.append(f"{corner} {case} {gap_ps:g} "
                            f"{handover.ramp_gap(gap_ps * 1e-12, trise, tfall, 0.35, VDD) * 1e12:.2f} "
                            f"{handover.decibels(h0):.4f} {math.degrees(math.atan2(h0.imag, h0.real)):.3f} "
                            f"{handover.decibels(previous):.4f} {handover.decibels(alias):.2f} {settle} {seconds:.1f}")
    with open(os.path.join(base, "summary.txt"), "w") as handle:
        handle.write("\n".join(rows) + "\n")
    print("\n".join(rows))
    print()
    handover.tables(handover.read_summary(os.path.join(base, "summary.txt")), GAIN_MARGIN_DB, REJECTION_MARGIN_DB)


def collect_command(arguments):
    corners = arguments.corners.split(",") if arguments.corners else corner_table.names(corner_table.load(), "locked")
    cases = arguments.cases.split(",")
    gaps_ps = [float(gap) for gap in arguments.gaps.split(",")]
    collect(os.path.join(BUILD, arguments.name), corners, cases, gaps_ps, read_edges(arguments.edges), arguments.step)


def main(argv=None):
    parser = argparse.ArgumentParser(description="runs of the np4 handover study")
    commands = parser.add_subparsers(dest="command", required=True)
    edges = commands.add_parser("edges", help="10-90 %% edges of ph0 from the sizing deck at every corner")
    edges.add_argument("--after", type=float, default=4e-9, help="measure transitions after this time (s)")
    values = commands.add_parser("values", help="element values per corner")
    values.add_argument("--out", default=elements.TABLE, help="elements file to write")
    for command in (edges, values):
        command.add_argument("--cells", default=CELLS, help="folder of novtile's netlists")
    for name in ("sweep", "collect"):
        sweep = commands.add_parser(name, help="the gap sweep" if name == "sweep" else "summary of a finished sweep")
        sweep.add_argument("--edges", default=os.path.join(BUILD, "edges", "edges.txt"),
                           help="file of 'corner rise_ps fall_ps' lines, 10-90 %%")
        sweep.add_argument("--name", default="sweep", help="folder under build/clkgen/handover")
        sweep.add_argument("--corners", help="corners of benches/corners.txt, the locked ones unless given")
        sweep.add_argument("--cases", default=",".join(handover.CASES))
        sweep.add_argument("--gaps", default=",".join(f"{gap:g}" for gap in GAPS_PS), help="gaps at 0.6 V in ps")
        sweep.add_argument("--settle-scale", type=float, default=1.0, help="multiplies every settling count")
        sweep.add_argument("--step", default="1p", help="maximum step and grid of the output, in ps with the suffix p")
        if name == "sweep":
            sweep.add_argument("--cells", default=CELLS, help="folder of novtile's netlists")
    arguments = parser.parse_args(argv)
    handlers = {"edges": edges_command, "values": values_command, "sweep": sweep_command, "collect": collect_command}
    try:
        handlers[arguments.command](arguments)
    except (corner_table.CornerError, elements.ElementError, CellError) as error:
        sys.exit(f"run.py {arguments.command}: {error}")


if __name__ == "__main__":
    main()
