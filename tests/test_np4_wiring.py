import concurrent.futures
import importlib.util
import math
import os
import shutil
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
BENCH = os.path.join(ROOT, "benches", "np4")
sys.path.insert(0, BENCH)

# the handover study has a module of the same name, which another test may have loaded already
specification = importlib.util.spec_from_file_location("np4_run", os.path.join(BENCH, "run.py"))
run = importlib.util.module_from_spec(specification)
specification.loader.exec_module(run)

FOLDER = os.path.join(ROOT, "build", "tests", "np4_wiring")
PERIODS = 64
CODE = 4
EXTRA = 20e-15


def settings(wire_out):
    chosen = run.Settings()
    chosen.c0, chosen.cm, chosen.gap = run.UNITS_C0, 0.0, None
    chosen.wire_com, chosen.wire_out = 4e-15, wire_out
    chosen.step, chosen.solver, chosen.periods = 10e-12, "klu", PERIODS
    chosen.start_from, chosen.amplitude, chosen.band = "rest", run.AMPLITUDE, 5e-3
    return chosen


class WiringWeight(unittest.TestCase):
    """The weight of `out` at tt, code 4, kit switches on pulses of the committed edges against the
    ideal-switch model on the same windows; the two agreed within 7 % in doc/feasibility.md."""

    def test_the_weight_of_out_agrees_with_the_ideal_model(self):
        # the committed pulse table stands for the extracted cell here, because CI extracts no np_clkgen
        phases = run.load_phases()[0]["tt"]
        shutil.rmtree(FOLDER, ignore_errors=True)
        os.makedirs(FOLDER)
        run.snapshot(FOLDER, 3e-6, 1e-6, "pulses")
        cells = os.path.join(FOLDER, "cells")

        folders = {}
        for wire in (4e-15, 4e-15 + EXTRA):
            for drive, _ in run.DRIVES:
                folder = os.path.join(FOLDER, f"out{wire * 1e15:.0f}f_{drive}")
                run.write_run(folder, cells, "tt", CODE, 1, drive, "pulses", {"tt": phases}, settings(wire))
                folders[(wire, drive)] = folder
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            list(pool.map(run.run_one, folders.values()))

        gains = {}
        for wire in (4e-15, 4e-15 + EXTRA):
            files = [os.path.join(folders[(wire, drive)], "waves.dat") for drive, _ in run.DRIVES]
            gains[wire] = run.settle(files, 1, PERIODS, run.START)["h0_db"]
        kit = (gains[4e-15 + EXTRA] - gains[4e-15]) / (EXTRA * 1e15) * 1e3

        model = {}
        for wire in (4e-15, 4e-15 + EXTRA):
            value = run.ideal_model("tt", CODE, phases, settings(wire)).h0(run.FS)
            model[wire] = 20 * math.log10(abs(value))
        ideal = (model[4e-15 + EXTRA] - model[4e-15]) / (EXTRA * 1e15) * 1e3

        print(f"\nweight of out at tt, code 4: kit {kit:.2f}, ideal {ideal:.2f} mdB per fF")
        self.assertLess(kit, 0)
        self.assertLess(abs(kit / ideal - 1), 0.15, f"kit {kit:.2f}, ideal {ideal:.2f} mdB per fF")


if __name__ == "__main__":
    unittest.main()
