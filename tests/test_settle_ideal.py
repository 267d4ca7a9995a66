import concurrent.futures
import os
import shutil
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "np4"))

import ideal  # noqa: E402

NOVTILE = os.path.join(ROOT, "target", "release", "novtile")
DECK = os.path.join(ROOT, "benches", "np4", "ideal_switch.cir")
BUILD = os.path.join(ROOT, "build", "np4_ideal")

# code 4 at tt of benches/elements.txt, 15 fF on com and 15 fF on out in all
VALUES = {"rser": 1000.31, "rseries": 214.17, "rread": 699.99, "cpath": 9 * 1.00259e-12,
          "ccom": 15e-15, "cout": 15e-15}
OFFSET = 10e-12
GAPS = {"gap0": 0.0, "gap200": 200e-12}
SHORT = 8
LONG = 32
FITTED = 8
STEP = 10e-12
DRIVES = (("cos", 90), ("negcos", -90), ("sin", 0))
JOBS = 2


def model(gap):
    return ideal.Np4(VALUES["rser"], VALUES["rseries"], VALUES["rread"], VALUES["cpath"], VALUES["ccom"],
                     VALUES["cout"], ideal.equal_windows(gap, OFFSET))


def settle(start, periods, files, three=False):
    """The figures that novtile settle prints, by name."""
    if not os.access(NOVTILE, os.X_OK):
        raise AssertionError(f"{NOVTILE} is missing, run cargo build --release --locked")
    command = [NOVTILE, "settle", "--fs", "500e6", "--start", repr(start), "--periods", str(periods)]
    if three:
        command += ["--tone", "1fs", "--amplitude", "50m", "--k", "0,-2"]
    result = subprocess.run(command + files, capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"novtile settle failed: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.rpartition(" ")
        try:
            figures[name] = float(value)
        except ValueError:
            raise AssertionError(f"novtile settle printed an unparsed line: {line}")
    return figures


def ngspice(folder, gap, phase, periods):
    """One run of the deck in its own folder, from rest; returns its waves.dat."""
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not on the path")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    with open(os.path.join(folder, "params.inc"), "w") as handle:
        handle.write(" ".join([".param"] + [f"{name}={value!r}" for name, value in VALUES.items()]) + "\n")
        handle.write(f".param gap={gap!r} offset={OFFSET!r} amplitude=50m phase={phase}\n")
        handle.write(f".param periods={periods} tstep={STEP!r} tmax=1p\n")
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    waves = os.path.join(folder, "waves.dat")
    if result.returncode != 0 or not os.path.isfile(waves):
        raise AssertionError(f"ngspice failed in {folder}, see ngspice.log there")
    return waves


class ModelWaves(unittest.TestCase):
    """novtile settle on the model's own waveform from rest against the model's frequency sweep."""

    def test_bandwidth_agrees_with_the_sweep(self):
        for name, gap in GAPS.items():
            with self.subTest(gap=name):
                folder = os.path.join(BUILD, f"model_{name}")
                os.makedirs(folder, exist_ok=True)
                circuit = model(gap)
                files = []
                for drive, _ in DRIVES:
                    times, rows = circuit.waves(SHORT, STEP, drive)
                    files.append(os.path.join(folder, f"{drive}.dat"))
                    ideal.write_wrdata(files[-1], times, rows)
                fitted = settle(0.0, FITTED, files[:1])
                band = circuit.band()
                self.assertLess(abs(fitted["bw_hz"] / band["bw_hz"] - 1), 0.005,
                                f"settle {fitted['bw_hz']:.1f} Hz, sweep {band['bw_hz']:.1f} Hz")


class IdealSwitchDeck(unittest.TestCase):
    """The deck run for 8 and for 32 periods from rest with the three drives."""

    @classmethod
    def setUpClass(cls):
        jobs = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            for name, gap in GAPS.items():
                for periods in (SHORT, LONG):
                    for drive, phase in DRIVES:
                        folder = os.path.join(BUILD, f"deck_{name}_{periods}_{drive}")
                        jobs[(name, periods, drive)] = pool.submit(ngspice, folder, gap, phase, periods)
        cls.failures = {}
        cls.waves = {}
        for key, job in jobs.items():
            try:
                cls.waves[key] = job.result()
            except AssertionError as error:
                cls.failures[key] = str(error)

    def files(self, name, periods):
        missing = [self.failures[key] for key in self.failures if key[:2] == (name, periods)]
        if missing:
            raise AssertionError(missing[0])
        return [self.waves[(name, periods, drive)] for drive, _ in DRIVES]

    def test_short_run_gives_the_steady_gain_of_the_long_one(self):
        for name in GAPS:
            with self.subTest(gap=name):
                short = settle(0.0, FITTED, self.files(name, SHORT), three=True)
                long = settle((LONG - FITTED) * ideal.PERIOD, FITTED, self.files(name, LONG), three=True)
                self.assertLess(abs(short["h0_db"] - long["h0_db"]), 0.01,
                                f"short {short['h0_db']:.5f} dB, long {long['h0_db']:.5f} dB")

    def test_short_run_gives_the_bandwidth_of_the_model(self):
        for name, gap in GAPS.items():
            with self.subTest(gap=name):
                short = settle(0.0, FITTED, self.files(name, SHORT), three=True)
                band = model(gap).band()
                self.assertLess(abs(short["bw_hz"] / band["bw_hz"] - 1), 0.01,
                                f"settle {short['bw_hz']:.1f} Hz, sweep {band['bw_hz']:.1f} Hz")


if __name__ == "__main__":
    unittest.main()
