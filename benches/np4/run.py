#!/usr/bin/env python3
import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
BUILD = os.path.join(ROOT, "build", "np4_bench")
DECK = os.path.join(HERE, "np4.cir")
PHASE_TABLE = os.path.join(HERE, "phases.txt")
TIMING = os.path.join(ROOT, "build", "clkgen", "timing")
CELLS = os.path.join(ROOT, "build", "np4")
EXTRACTED_CLKGEN = os.path.join(ROOT, "build", "extracted", "np_clkgen.spice")
NOVTILE = os.path.join(ROOT, "target", "release", "novtile")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "clkgen", "handover"))
sys.path.insert(0, os.path.join(ROOT, "benches", "clkgen", "timing"))
sys.path.insert(0, os.path.join(ROOT, "benches", "clkgen"))
# last, so that `run` stays the handover study's module
sys.path.append(HERE)

import corners as corner_table  # noqa: E402
import edges as edge_reader  # noqa: E402
import identity  # noqa: E402
import instance  # noqa: E402
import run as study  # noqa: E402

FS = 500e6
PERIOD = 1 / FS
CLK_PERIOD = PERIOD / 4
VDD = 1.2
AMPLITUDE = 0.05
LOAD = "10f"
UNITS_C0 = 5
DRIVES = (("cos", 90), ("negcos", -90), ("sin", 0))
CELL_NAMES = ("np_swpair", "np_rser", "np_capunit")

# clk's first rising edge crosses 0.6 V at 265 ps, and in the clock generator's runs ph0 is launched by
# the edges at 0.765 ns + 2 ns k, so the pulses are placed at the same times
LAUNCH = 0.765e-9
# the ring counts from about 2.3 ns, so the fitted periods start at whole periods after 6 ns
START = 6e-9


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- table of ideal pulses

PHASE_COLUMNS = ("corner", "ph0_rise_ps", "ph0_fall_ps", "ph1_rise_ps", "ph1_fall_ps", "ph2_rise_ps",
                 "ph2_fall_ps", "ph3_rise_ps", "ph3_fall_ps", "rise_1090_ps", "fall_1090_ps")


def measure_phases(corner):
    """0.6 V crossings of the four phases and the mean 10-90 % times of a corner run of the extracted cell."""
    folder = os.path.join(TIMING, f"extracted_{corner}")
    waveform = os.path.join(folder, "edges.dat")
    if not os.path.isfile(waveform):
        raise BenchError(f"{corner_table.shown(waveform)} is missing, run "
                         f"CASES=extracted CORNERS={corner} benches/clkgen/timing/run.sh corners")
    figures = {}
    for threshold in (0.6, 0.12, 1.08):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "clkgen", "edges.py"), waveform,
                                 "--periods", "4", "--least-delay", "200e-12", "--threshold", str(threshold)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"edges.py on {corner_table.shown(waveform)}: {result.stderr.strip()}")
        values = {}
        for line in result.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                values[name.strip()] = value.strip()
        figures[threshold] = values
    return phase_row(corner, figures, corner_table.shown(waveform))


def phase_row(corner, figures, source):
    """The table row of a corner from edges.py's figures at 0.6 V, 0.12 V and 1.08 V (10 and 90 %)."""
    period = PERIOD * 1e12

    # each threshold may pick another reference clk edge, so the crossings are compared in absolute time
    def absolute(threshold, name):
        return float(figures[threshold]["first_clock_edge_ns"]) * 1e3 + float(figures[threshold][name])

    def apart(late, early):
        return (late - early + period / 2) % period - period / 2

    row = [corner]
    try:
        for phase in range(4):
            for edge in ("rise", "fall"):
                row.append(float(figures[0.6][f"ph{phase}_{edge}_ps"]))
        # a rise passes 10 % first, a fall passes 90 % first
        rises = [apart(absolute(1.08, f"ph{p}_rise_ps"), absolute(0.12, f"ph{p}_rise_ps")) for p in range(4)]
        falls = [apart(absolute(0.12, f"ph{p}_fall_ps"), absolute(1.08, f"ph{p}_fall_ps")) for p in range(4)]
    except KeyError as error:
        raise BenchError(f"edges.py on {source} printed no {error}")
    except ValueError as error:
        raise BenchError(f"edges.py on {source} printed a value that is not a number ({error})")
    if not all(math.isfinite(value) for value in row[1:] + rises + falls):
        raise BenchError(f"edges.py on {source} printed a value that is not finite")
    if min(rises + falls) <= 0:
        raise BenchError(f"{source}: a 10-90 % time is not positive")
    row.append(sum(rises) / 4)
    row.append(sum(falls) / 4)
    return row


def phases_command(arguments):
    table = corner_table.load()
    names = corner_table.names(table, "locked", "crossing")
    rows = [measure_phases(name) for name in names]
    sources = []
    for name in names:
        source = os.path.join(TIMING, f"extracted_{name}", "netlists")
        if not os.path.isfile(source):
            raise BenchError(f"{corner_table.shown(source)} is missing")
        with open(source) as handle:
            fields = dict(line.split(None, 1) for line in handle.read().splitlines() if " " in line)
        if not identity.well_formed(fields.get("clkgen_sha256", "")):
            raise BenchError(f"{corner_table.shown(source)} names no clkgen_sha256")
        sources.append(fields["clkgen_sha256"])
    if len(set(sources)) != 1:
        raise BenchError(f"the corner runs used different clock generators: {' '.join(sorted(set(sources)))}")
    date = datetime.date.today().isoformat()
    with open(PHASE_TABLE, "w") as handle:
        handle.write(f"# generated by benches/np4/run.py phases on {date} from the corner runs of "
                     f"benches/clkgen/timing/run.sh, clkgen {sources[0]} (benches/identity.py)\n")
        handle.write("# 0.6 V crossings after the launching clk edge and mean 10-90 % times of the four phases, ps\n")
        handle.write("# " + " ".join(PHASE_COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join([row[0]] + [f"{value:.3f}" for value in row[1:]]) + "\n")
    print(f"wrote {corner_table.shown(PHASE_TABLE)} for {' '.join(names)}")


def load_phases(path=PHASE_TABLE):
    """{corner: {column: ps}} of the pulse table; a missing or garbled table stops the bench."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"{corner_table.shown(path)}: {error.strerror}, run benches/np4/run.py phases")
    table = {}
    measured = None
    for number, line in enumerate(lines, 1):
        found = re.search(r"\bclkgen ([0-9a-f]{16})\b", line) if line.startswith("#") else None
        if found:
            measured = found.group(1)
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(PHASE_COLUMNS):
            raise BenchError(f"{corner_table.shown(path)}:{number}: {len(fields)} fields, "
                             f"expected {len(PHASE_COLUMNS)}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise BenchError(f"{corner_table.shown(path)}:{number}: a value is not a number")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{corner_table.shown(path)}:{number}: a value is not finite")
        table[fields[0]] = dict(zip(PHASE_COLUMNS[1:], values))
    if measured is None:
        raise BenchError(f"{corner_table.shown(path)} names no clkgen identity in its header")
    return table, measured


def current_phases(corners, path=PHASE_TABLE, netlist=EXTRACTED_CLKGEN):
    """The pulse table, refused when it was measured on another np_clkgen or lacks a corner."""
    table, measured = load_phases(path)
    if not os.path.isfile(netlist):
        raise BenchError(f"{corner_table.shown(netlist)} is missing, so the pulse table cannot be checked")
    present = identity.identity(netlist)
    if present != measured:
        raise BenchError(f"{corner_table.shown(path)} was measured on np_clkgen {measured}, and "
                         f"{corner_table.shown(netlist)} is {present}: run the corner runs of "
                         "benches/clkgen/timing/run.sh with CASES=extracted, then run.py phases")
    missing = [corner for corner in corners if corner not in table]
    if missing:
        raise BenchError(f"{corner_table.shown(path)} holds no row for {' '.join(missing)}")
    return table


def pulse_lines(phases, gap=None):
    """Four pulse sources whose 0.6 V crossings fall on the measured ones, with linear ramps of 10-90 % times.

    With a gap, every window is a quarter period less the gap, centred where the four measured windows
    are centred on average, and placed a quarter period apart.
    """
    rise = phases["rise_1090_ps"] * 1e-12 / 0.8
    fall = phases["fall_1090_ps"] * 1e-12 / 0.8
    centre = sum((phases[f"ph{phase}_rise_ps"] + phases[f"ph{phase}_fall_ps"]) / 2 - phase * PERIOD * 1e12 / 4
                 for phase in range(4)) / 4 * 1e-12
    lines = []
    for phase in range(4):
        up = LAUNCH + phases[f"ph{phase}_rise_ps"] * 1e-12
        down = LAUNCH + phases[f"ph{phase}_fall_ps"] * 1e-12
        if gap is not None:
            middle = LAUNCH + centre + phase * PERIOD / 4
            up, down = middle - (PERIOD / 4 - gap) / 2, middle + (PERIOD / 4 - gap) / 2
        delay = (up - rise / 2) % PERIOD
        width = down - up - rise / 2 - fall / 2
        if width <= 0:
            raise BenchError(f"phase {phase} is too short for its ramps")
        lines.append(f"vph{phase} ph{phase} 0 pulse(0 {{vdd}} {delay:.6g} {rise:.6g} {fall:.6g} {width:.6g} {PERIOD:.6g})")
    return lines


# ---------------------------------------------------------------- runs

def parse_time(text, what):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"(-?[0-9]*\.?[0-9]+(?:e-?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise BenchError(f"{what} '{text}' is not a value such as 4f or 3u")
    return float(match.group(1)) * units.get(match.group(2), 1.0)


def snapshot(folder, series, read, phases):
    """Copies the netlists into folder/cells with the switch widths of the run; returns their identities."""
    cells = os.path.join(folder, "cells")
    found = study.snapshot_cells(CELLS, cells, CELL_NAMES)
    swpair = os.path.join(cells, "np_swpair.spice")
    with open(swpair) as handle:
        text = handle.read()
    widths = {"XMser": series, "XMrd": read}
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in widths:
            if not any(field.startswith("w=") for field in fields):
                raise BenchError(f"{fields[0]} of np_swpair has no w=")
            fields = [f"w={widths[fields[0]] * 1e6:g}u" if field.startswith("w=") else field for field in fields]
            widths.pop(fields[0])
            line = " ".join(fields)
        lines.append(line)
    if widths:
        raise BenchError(f"np_swpair has no device {' '.join(widths)}")
    if (series, read) != (3e-6, 1e-6):
        lines.insert(0, f"* np_swpair of build/np4 with the series switch at {series * 1e6:g} um and the read "
                        f"switch at {read * 1e6:g} um, written by benches/np4/run.py")
    with open(swpair, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    found["np_swpair.spice"] = identity.identity(swpair)
    if phases == "clkgen":
        if not os.path.isfile(EXTRACTED_CLKGEN):
            raise BenchError(f"{corner_table.shown(EXTRACTED_CLKGEN)} is missing, run "
                             "signoff extract signoff/np4.toml np_clkgen")
        shutil.copy(EXTRACTED_CLKGEN, cells)
        found["np_clkgen.spice"] = identity.identity(os.path.join(cells, "np_clkgen.spice"))
    with open(os.path.join(folder, "netlists.txt"), "w") as handle:
        for name, value in sorted(found.items()):
            handle.write(f"{name} {value}\n")
    return found


def input_lines(tone, drive, cm, amplitude=AMPLITUDE):
    """The input: one tone on a multiple of fs with its drive, or cosines at offsets from fs in series.

    A tone is a whole multiple of fs, or a list of offsets from fs in Hz that share the 50 mV peak.
    """
    if isinstance(tone, int):
        phase = dict(DRIVES).get(drive, 90)
        return f"vin in 0 dc {cm:g} sin({cm:g} {amplitude:g} {tone * FS:.9g} 0 0 {phase})\n"
    lines = []
    node = "in"
    for index, offset in enumerate(tone):
        following = f"tone{index}"
        lines.append(f"vin{index} {node} {following} sin(0 {amplitude / len(tone):.6g} {FS + offset:.9g} 0 0 90)")
        node = following
    lines.append(f"vcm {node} 0 dc {cm:g}")
    return "\n".join(lines) + "\n"


def pulse_windows(phases, gap=None):
    """(rise, fall) of each pulse through 0.6 V, in seconds."""
    windows = []
    for line in pulse_lines(phases, gap):
        fields = line.split("pulse(")[1].rstrip(")").split()
        delay, rise, fall, width = (float(value) for value in fields[2:6])
        windows.append((delay + rise / 2, delay + rise + width + fall / 2))
    return windows


def ideal_model(corner, code, phases, settings):
    """The ideal-switch model of a run: element values of benches/elements.txt, the pulses' windows."""
    import ideal
    import elements

    try:
        values, _ = elements.load()
        figures = elements.find(values, corner)
        return ideal.Np4(figures.rser_ohm, figures.ron_series_ohm, figures.ron_read_ohm,
                         (settings.c0 + code) * figures.unit_f, settings.wire_com,
                         settings.wire_out + parse_time(LOAD, "load"), pulse_windows(phases, settings.gap))
    except (elements.ElementError, corner_table.CornerError, ideal.ModelError) as error:
        raise BenchError(f"the ideal model: {error}")


def model_start(corner, code, tone, drive, phases, settings):
    """.ic lines that start the run at the periodic steady state of the ideal-switch model.

    The model takes the windows between the pulses' 0.6 V crossings and the element values of
    benches/elements.txt, so the run starts off by the model's error alone.
    """
    import ideal

    try:
        state = ideal_model(corner, code, phases, settings).steady_state(tone * FS)
    except ideal.ModelError as error:
        raise BenchError(f"the ideal model: {error}")
    amplitude = settings.amplitude
    factor = {"cos": amplitude, "negcos": -amplitude, "sin": -1j * amplitude}[drive]
    nodes = ["ck0", "ck1", "ck2", "ck3", "com", "out"]
    return ".ic " + " ".join(f"v({node})={(factor * value).real:.9g}"
                             for node, value in zip(nodes, state) if value is not None) + "\n"


def write_run(folder, cells, corner, code, tone, drive, phase_mode, phases, settings):
    os.makedirs(folder, exist_ok=True)
    study.kit_spiceinit(folder)
    entry = corner_table.find(corner_table.load(), corner)
    periods = settings.periods
    stop = START + periods * PERIOD + 20e-12
    with open(os.path.join(folder, "params.inc"), "w") as handle:
        handle.write(corner_table.library_lines(entry))
        if settings.solver == "klu":
            handle.write(".option klu\n")
        # the operating point with np_clkgen at ss_cold and +50 mV on in gave NaN without a path to
        # ground at every node; 1 TOhm draws 50 fA from a 50 mV path node, whose 9 pF it discharges in 9 s
        handle.write(".option rshunt=1e12\n")
        handle.write(f".param vdd={VDD} load={LOAD}\n")
        amplitude = settings.band if drive == "band" else settings.amplitude
        handle.write(input_lines(tone, drive, settings.cm, amplitude))
        handle.write(f".param wire_com={settings.wire_com:g} wire_out={settings.wire_out:g}\n")
        handle.write(f".param tstep={settings.step:g} tstop={stop:.9g} measure_from={START:.9g} "
                     f"measure_to={START + periods * PERIOD:.9g}\n")
        for name in CELL_NAMES:
            handle.write(f".include {os.path.join(cells, name + '.spice')}\n")
        if phase_mode == "clkgen":
            netlist = os.path.join(cells, "np_clkgen.spice")
            handle.write(f".include {netlist}\n")
            handle.write(instance.instance_line(netlist, "np_clkgen", "xclk", {
                "clk": "clk", "rst_n": "rst_n", "ph0": "ph0", "ph1": "ph1", "ph2": "ph2", "ph3": "ph3",
                "vdd": "vdd", "vss": "0"}) + "\n")
        else:
            for line in pulse_lines(phases[corner], settings.gap):
                handle.write(line + "\n")
            # the band is read from the transient of a start from rest, which a steady start would leave out
            if settings.start_from == "model" and drive != "band":
                handle.write(model_start(corner, code, tone, drive, phases[corner], settings))
    with open(os.path.join(folder, "paths.inc"), "w") as handle:
        handle.write(f"* path capacitor of code {code}: {settings.c0} units of C0 and {code} bank units\n")
        handle.write(".subckt np_pathcap top\n")
        for unit in range(settings.c0 + code):
            handle.write(f"xu{unit} top 0 np_capunit\n")
        handle.write(".ends np_pathcap\n")


def run_one(folder):
    """Runs ngspice in a written folder and records its CPU seconds; a failed run stops the sweep."""
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with open(os.path.join(folder, "cpu"), "w") as handle:
        handle.write(f"{cpu:.1f}\n")
    if process.returncode != 0:
        raise BenchError(f"ngspice failed in {corner_table.shown(folder)}, see ngspice.log")
    if not os.path.isfile(os.path.join(folder, "waves.dat")):
        raise BenchError(f"{corner_table.shown(folder)}: ngspice wrote no waves.dat")
    return cpu


# ---------------------------------------------------------------- grid

def run_name(corner, code, tone, drive):
    return f"{corner}_code{code}_{tone}fs_{drive}"


def planned_runs(settings):
    """(corner, code, tone, drive) of the sweep.

    Every code gets a band run at fs, a cosine at the small amplitude of --band whose settling gives the
    bandwidth; the gain codes get the three drives at fs, and every other tone the three drives, at the
    amplitude of the benches.
    """
    runs = []
    for corner in settings.corners:
        for code in settings.codes:
            for tone in settings.tones:
                if tone == 1:
                    runs.append((corner, code, tone, "band"))
                    if code not in settings.gain_codes:
                        continue
                for drive, _ in DRIVES:
                    runs.append((corner, code, tone, drive))
    return runs


def settle(files, tone, periods, start, amplitude=AMPLITUDE):
    """The figures that novtile settle prints for one run (the fit) or three (the fit and H_k)."""
    if not os.access(NOVTILE, os.X_OK):
        raise BenchError(f"{corner_table.shown(NOVTILE)} is missing, run make novtile")
    command = [NOVTILE, "settle", "--fs", f"{FS:g}", "--start", f"{start:.9g}", "--periods", str(periods)]
    if len(files) == 3:
        command += ["--tone", f"{tone}fs", "--amplitude", f"{amplitude:g}", "--k", "0,-2"]
    result = subprocess.run(command + files, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"novtile settle on {corner_table.shown(files[0])}: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 2:
            try:
                figures[fields[0]] = float(fields[1])
            except ValueError:
                raise BenchError(f"novtile settle printed '{line}'")
        elif len(fields) == 3 and fields[0] == "steady":
            figures[f"steady {fields[1]}"] = float(fields[2])
    return figures


def read_cpu(folder):
    path = os.path.join(folder, "cpu")
    try:
        with open(path) as handle:
            return float(handle.read())
    except (OSError, ValueError):
        raise BenchError(f"{corner_table.shown(path)} is missing or garbled")


def read_idd(folder):
    path = os.path.join(folder, "ngspice.log")
    try:
        with open(path) as handle:
            for line in handle:
                match = re.match(r"\s*idd_avg\s*=\s*([-+0-9.eE]+)\s", line + " ")
                if match:
                    return -float(match.group(1)) * 1e3
    except OSError as error:
        raise BenchError(f"{corner_table.shown(path)}: {error.strerror}")
    except ValueError:
        raise BenchError(f"{corner_table.shown(path)}: idd_avg is not a number")
    raise BenchError(f"{corner_table.shown(path)} holds no idd_avg")


class Settings:
    pass


def settings_from(arguments):
    settings = Settings()
    table = corner_table.load()
    settings.corners = arguments.corners.split(",") if arguments.corners else corner_table.names(table, "locked")
    for corner in settings.corners:
        corner_table.find(table, corner)
    try:
        settings.codes = [int(item) for item in arguments.codes.split(",")]
        settings.gain_codes = [int(item) for item in arguments.gain_codes.split(",")] if arguments.gain_codes else []
        settings.tones = [int(item) for item in arguments.tones.split(",")]
    except ValueError:
        raise BenchError("--codes, --gain-codes and --tones take comma lists of whole numbers")
    if not all(0 <= code <= 7 for code in settings.codes + settings.gain_codes):
        raise BenchError("codes run from 0 to 7")
    if not all(tone in (1, 2, 4, 8) for tone in settings.tones):
        raise BenchError("--tones takes multiples 1, 2, 4 or 8 of fs")
    settings.series = parse_time(arguments.series, "--series")
    settings.read = parse_time(arguments.read, "--read")
    settings.cm = float(arguments.cm)
    com, _, out = arguments.wire.partition(",")
    settings.wire_com = parse_time(com, "--wire")
    settings.wire_out = parse_time(out or com, "--wire")
    settings.step = parse_time(arguments.step, "--step")
    settings.solver = arguments.solver
    settings.periods = arguments.periods
    settings.fit = arguments.fit or arguments.periods
    if settings.fit < 6 or settings.fit > settings.periods:
        raise BenchError("--fit takes 6 to --periods periods")
    settings.phases = arguments.phases
    settings.c0 = arguments.c0
    settings.start_from = arguments.start_from
    if settings.start_from == "model" and settings.phases != "pulses":
        raise BenchError("--start-from model needs --phases pulses, because np_clkgen starts its phases after reset")
    settings.amplitude = parse_time(arguments.amplitude, "--amplitude")
    settings.band = parse_time(arguments.band, "--band")
    settings.gap = parse_time(arguments.gap, "--gap") if arguments.gap is not None else None
    if settings.gap is not None and (settings.phases != "pulses" or not 0 <= settings.gap < PERIOD / 4):
        raise BenchError("--gap takes 0 to 500p, with --phases pulses")
    if not 1 <= settings.c0 <= 12:
        raise BenchError("--c0 takes 1 to 12 units")
    return settings


def sweep_command(arguments, collect_only=False):
    settings = settings_from(arguments)
    folder = os.path.join(BUILD, arguments.name)
    phases = current_phases(settings.corners) if settings.phases == "pulses" else None
    runs = planned_runs(settings)
    if not collect_only:
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "options.txt"), "w") as handle:
            handle.write(" ".join(sys.argv[1:]) + "\n")
        found = snapshot(folder, settings.series, settings.read, settings.phases)
        cells = os.path.join(folder, "cells")
        tasks = []
        for corner, code, tone, drive in runs:
            run = os.path.join(folder, run_name(corner, code, tone, drive))
            if os.path.isfile(os.path.join(run, "waves.dat")) and arguments.keep:
                continue
            shutil.rmtree(run, ignore_errors=True)
            write_run(run, cells, corner, code, tone, drive, settings.phases, phases, settings)
            tasks.append(lambda run=run: run_one(run))
        print(f"{arguments.name}: {len(tasks)} runs of {len(runs)}, netlists "
              + " ".join(f"{name} {value}" for name, value in sorted(found.items())), flush=True)
        study.parallel(study.jobs_from_environment(), tasks)
    collect(folder, settings)


def collect(folder, settings):
    start = START
    rows = []
    for corner in settings.corners:
        figures = {}
        for code in settings.codes:
            for tone in settings.tones:
                groups = []
                if tone == 1:
                    groups.append(("band", ["band"], settings.band))
                if tone != 1 or code in settings.gain_codes:
                    groups.append(("drives", [drive for drive, _ in DRIVES], settings.amplitude))
                for kind, drives, amplitude in groups:
                    files = [os.path.join(folder, run_name(corner, code, tone, drive), "waves.dat")
                             for drive in drives]
                    result = settle(files, tone, settings.fit, start, amplitude)
                    cpu = sum(read_cpu(os.path.dirname(path)) for path in files)
                    figures[(code, tone, kind)] = (result, cpu)
        rows.append((corner, figures))
    report(folder, settings, rows)


def report(folder, settings, rows):
    lines = [f"# {' '.join(sys.argv[1:])}", f"# the first {settings.fit} of {settings.periods} periods fitted, "
             f"from {START * 1e9:g} ns"]
    for corner, figures in rows:
        lines.append(f"== {corner}")
        bandwidth = {}
        total = 0.0
        for (code, tone, kind), (result, cpu) in sorted(figures.items()):
            total += cpu
            parts = [f"code {code}", f"tone {tone}fs", kind]
            if kind == "band":
                bandwidth[code] = result["bw_hz"]
                parts.append(f"bw_mhz {result['bw_hz'] / 1e6:.4f}")
                parts.append(f"shift_khz {result['centre_shift_hz'] / 1e3:.1f}")
            else:
                parts.append(f"h0_db {result['h0_db']:.4f}")
                parts.append(f"h-2_db {result['h-2_db']:.2f}")
            parts.append(f"left {result['transient_left']:.2e}")
            parts.append(f"cpu_s {cpu:.0f}")
            lines.append("  ".join(parts))
        codes = sorted(bandwidth)
        if len(codes) >= 2:
            lines.append(f"bw_ratio {bandwidth[codes[0]] / bandwidth[codes[-1]]:.4f} (code {codes[0]} over {codes[-1]})")
            steps = [f"{bandwidth[low] / bandwidth[high]:.4f}" for low, high in zip(codes, codes[1:])]
            lines.append("bw_steps " + " ".join(steps) + f" (codes {' '.join(map(str, codes))})")
        if settings.phases == "clkgen":
            first = os.path.join(folder, run_name(corner, settings.codes[0], settings.tones[0],
                                                  "band" if settings.tones[0] == 1 else "cos"))
            lines.append(f"idd_ma {read_idd(first):.4f}")
        lines.append(f"cpu_s {total:.0f}")
    text = "\n".join(lines) + "\n"
    with open(os.path.join(folder, f"summary_fit{settings.fit}.txt"), "w") as handle:
        handle.write(text)
    print(text, end="")


def tones_command(arguments):
    """Cosines around fs in shared runs, for the bandwidth from a tone sweep (tones.py measures them)."""
    settings = settings_from(arguments)
    if len(settings.corners) != 1 or len(settings.codes) != 1:
        raise BenchError("tones takes one corner and one code")
    try:
        groups = [[float(item) * 1e6 for item in group.split(",")] for group in arguments.offsets.split(";")]
    except ValueError:
        raise BenchError("--offsets takes groups of offsets in MHz, such as -16,-8,4,12;-12,-4,8,16")
    folder = os.path.join(BUILD, arguments.name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "options.txt"), "w") as handle:
        handle.write(" ".join(sys.argv[1:]) + "\n")
    phases = current_phases(settings.corners) if settings.phases == "pulses" else None
    snapshot(folder, settings.series, settings.read, settings.phases)
    cells = os.path.join(folder, "cells")
    tasks = []
    for index, group in enumerate(groups):
        run = os.path.join(folder, f"group{index}")
        shutil.rmtree(run, ignore_errors=True)
        write_run(run, cells, settings.corners[0], settings.codes[0], group, "cos", settings.phases, phases, settings)
        with open(os.path.join(run, "offsets"), "w") as handle:
            handle.write(" ".join(f"{offset:.0f}" for offset in group) + "\n")
        tasks.append(lambda run=run: run_one(run))
    study.parallel(study.jobs_from_environment(), tasks)


def main(argv=None):
    parser = argparse.ArgumentParser(description="np4 before the tiler: switch pairs, resistor and path capacitors")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("phases", help="the table of ideal pulses from the clock generator's corner runs")
    helps = {"sweep": "runs a grid of corners, codes and tones under build/np4_bench/NAME, then its figures",
             "collect": "the figures of finished runs, with the options of the sweep",
             "tones": "cosines around fs that share runs, for tones.py"}
    for name in ("sweep", "collect", "tones"):
        sub = commands.add_parser(name, help=helps[name])
        if name == "tones":
            sub.add_argument("--offsets", required=True, help="groups of offsets from fs in MHz, ';' between runs")
        sub.add_argument("--name", required=True, help="folder under build/np4_bench")
        sub.add_argument("--corners", help="comma list of corners of benches/corners.txt [locked ones]")
        sub.add_argument("--codes", default="0,3,4,7")
        sub.add_argument("--gain-codes", default="3,4", help="codes that get all three drives at fs")
        sub.add_argument("--tones", default="1,4", help="tones in multiples of fs")
        sub.add_argument("--phases", choices=("clkgen", "pulses"), default="clkgen")
        sub.add_argument("--series", default="3u", help="series switch width")
        sub.add_argument("--read", default="1u", help="read switch width")
        sub.add_argument("--cm", default="0", help="input common mode, V")
        sub.add_argument("--wire", default="4f,4f", help="wiring on com and out")
        sub.add_argument("--amplitude", default="50m", help="peak input, V")
        sub.add_argument("--band", default="5m", help="peak input of the band runs, V")
        sub.add_argument("--gap", help="equal windows with this gap between the 0.6 V crossings (pulses)")
        sub.add_argument("--start-from", choices=("rest", "model"), default="rest",
                         help="operating point at t = 0, or the ideal-switch model's steady state")
        sub.add_argument("--c0", type=int, default=UNITS_C0, help="np_capunit units of C0")
        sub.add_argument("--periods", type=int, default=8, help="periods simulated after the start")
        sub.add_argument("--fit", type=int, help="periods fitted from the start [all of --periods]")
        sub.add_argument("--step", default="10p")
        sub.add_argument("--solver", choices=("klu", "default"), default="klu")
        sub.add_argument("--keep", action="store_true", help="keep runs that finished")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "phases":
            phases_command(arguments)
        elif arguments.command == "tones":
            tones_command(arguments)
        else:
            sweep_command(arguments, collect_only=arguments.command == "collect")
    except (BenchError, corner_table.CornerError, study.CellError, instance.NetlistError,
            identity.IdentityError, OSError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
