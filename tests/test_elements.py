import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
BENCHES = os.path.join(ROOT, "benches")
sys.path.insert(0, BENCHES)

import corners  # noqa: E402
import elements  # noqa: E402
import identity  # noqa: E402

GOOD = os.path.join(CASES, "corners_elements_good.txt")
RERUN = "rerun benches/clkgen/handover/run.py values"
# leakage.py checks the element values ahead of JOBS, and JOBS=0 stops it before any simulation
JOBS = {"leakage.py": "0"}
LEAKAGE_EDGES = ["--edges", "75,425,575,915,1075,1425,1575,1915", "--rise", "65", "--fall", "54"]

# one change of a device per netlist, each of which must make the element values stale
CHANGES = {
    "np_swpair.spice": ("w=3u", "w=3.1u"),
    "np_rser.spice": ("l=7.47u", "l=7.465u"),
    "np_capunit.spice": ("l=25.8u", "l=25.9u"),
}


def command(*arguments, **environment):
    return subprocess.run(list(arguments), cwd=ROOT, env=dict(os.environ, **environment),
                          capture_output=True, text=True)


def write_cells(folder, change=None):
    """The case netlists in folder, with a comment naming the folder as xschem would write it."""
    os.makedirs(folder, exist_ok=True)
    for name in elements.NETLISTS:
        with open(os.path.join(CASES, f"elements_{name}")) as handle:
            text = handle.read()
        if change and change[0] == name:
            text = text.replace(*change[1])
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(f"** sch_path: {folder}/xschem/{name[:-6]}.sch\n{text}")
    return folder


class StaleTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name
        self.measured = write_cells(os.path.join(self.folder, "measured"))
        self.identities = elements.current(self.measured)
        values, _ = elements.load(GOOD)
        self.path = os.path.join(self.folder, "elements.txt")
        with open(self.path, "w") as handle:
            handle.write(elements.lines("2026-12-23", "build/np4", self.identities, corners.load(), values))

    def changed(self, name):
        old, new = CHANGES[name]
        return write_cells(os.path.join(self.folder, "changed", name), (name, (old, new)))

    def test_case_netlists_change(self):
        for name, (old, _) in CHANGES.items():
            with self.subTest(netlist=name):
                with open(os.path.join(CASES, f"elements_{name}")) as handle:
                    self.assertEqual(handle.read().count(old), 1)
                self.assertNotEqual(identity.identity(os.path.join(self.changed(name), name)), self.identities[name])

    def test_same_netlists_in_another_folder_pass(self):
        other = write_cells(os.path.join(self.folder, "clone", "build", "np4"))
        with open(os.path.join(other, "np_swpair.spice")) as first, \
                open(os.path.join(self.measured, "np_swpair.spice")) as second:
            self.assertNotEqual(first.read(), second.read())
        values, found = elements.load(self.path, cells=other)
        self.assertEqual(found, self.identities)
        self.assertEqual(list(values), corners.names(corners.load(), *elements.MEASURED))

    def test_changed_netlist_fails(self):
        for name in CHANGES:
            with self.subTest(netlist=name):
                cells = self.changed(name)
                now = identity.identity(os.path.join(cells, name))
                reason = (f"{self.path} was measured on {name} {self.identities[name]}, "
                          f"{os.path.join(cells, name)} is now {now}; {RERUN}")
                with self.assertRaisesRegex(elements.ElementError, re.escape(reason)):
                    elements.load(self.path, cells=cells)

    def test_without_cells_no_check(self):
        values, _ = elements.load(self.path)
        self.assertIn("tt", values)

    def test_missing_or_empty_netlist_fails(self):
        cells = write_cells(os.path.join(self.folder, "partial"))
        os.remove(os.path.join(cells, "np_rser.spice"))
        with self.assertRaisesRegex(elements.ElementError, r"np_rser.spice: cannot read .*; run make cells"):
            elements.load(self.path, cells=cells)
        with open(os.path.join(cells, "np_rser.spice"), "w") as handle:
            handle.write("* np_rser\n")
        with self.assertRaisesRegex(elements.ElementError, r"np_rser.spice: no netlist lines; run make cells"):
            elements.load(self.path, cells=cells)

    def test_compare_of_a_snapshot(self):
        elements.compare(self.path, self.identities, {"np_swpair.spice": self.identities["np_swpair.spice"]},
                         self.measured)
        with self.assertRaisesRegex(elements.ElementError, "np_swpair.spice is now 0123456789abcdef"):
            elements.compare(self.path, self.identities, {"np_swpair.spice": "0123456789abcdef"}, self.measured)

    def readers(self, cells):
        edges = os.path.join(self.folder, "edges.txt")
        with open(edges, "w") as handle:
            handle.write("tt 47.22 45.54\n")
        return {
            "windows.py": [sys.executable, "benches/clkgen/leakage/windows.py", "--cells", cells,
                           "--edges", os.path.join(self.folder, "no_such_edges.txt")],
            "run.py sweep": [sys.executable, "benches/clkgen/handover/run.py", "sweep", "--cells", cells,
                             "--edges", edges, "--corners", "tt", "--cases", "nokit", "--name", "elements_refused"],
            "leakage.py": [sys.executable, "benches/clkgen/leakage/leakage.py", "--cells", cells, *LEAKAGE_EDGES,
                           "--name", "elements_refused"],
        }

    def test_readers_refuse_a_changed_netlist(self):
        cells = self.changed("np_swpair.spice")
        for name, arguments in self.readers(cells).items():
            with self.subTest(reader=name):
                result = command(*arguments, ELEMENT_TABLE=self.path, JOBS=JOBS.get(name, "1"))
                self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
                lines = result.stderr.strip().splitlines()
                self.assertEqual(len(lines), 1, result.stderr)
                self.assertIn(f"{self.path} was measured on np_swpair.spice", lines[0])
                self.assertTrue(lines[0].endswith(RERUN), lines[0])
        self.assertFalse(os.path.exists(os.path.join(ROOT, "build", "clkgen", "handover", "elements_refused")))
        self.assertFalse(os.path.exists(os.path.join(ROOT, "build", "clkgen", "leakage", "elements_refused")))

    def test_readers_accept_the_same_netlists_elsewhere(self):
        # each reader passes the check and then stops on a later input, before any simulation
        cells = write_cells(os.path.join(self.folder, "clone", "build", "np4"))
        later = {
            "windows.py": "no_such_edges.txt: cannot read",
            "run.py sweep": "unknown case nokit",
            "leakage.py": "JOBS must be at least 1",
        }
        for name, arguments in self.readers(cells).items():
            with self.subTest(reader=name):
                result = command(*arguments, ELEMENT_TABLE=self.path, JOBS=JOBS.get(name, "1"))
                self.assertNotEqual(result.returncode, 0)
                self.assertNotIn(RERUN, result.stderr)
                self.assertIn(later[name], result.stderr)
        self.assertFalse(os.path.exists(os.path.join(ROOT, "build", "clkgen", "leakage", "elements_refused")))

    def test_elements_command_checks_cells(self):
        result = command(sys.executable, "benches/elements.py", "--table", self.path,
                         "--cells", self.changed("np_capunit.spice"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("measured on np_capunit.spice", result.stderr)
        result = command(sys.executable, "benches/elements.py", "--table", self.path, "--cells", self.measured)
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_committed_file_matches_the_cells(self):
        values, _ = elements.load(elements.TABLE, cells=elements.CELLS)
        self.assertIn("tt", values)


class NoteTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name
        self.cells = write_cells(os.path.join(self.folder, "cells"))
        values, _ = elements.load(GOOD)
        self.path = os.path.join(self.folder, "elements.txt")
        with open(self.path, "w") as handle:
            handle.write(elements.lines("2026-12-23", "build/np4", elements.current(self.cells), corners.load(),
                                        values))
        self.note = f"note: ELEMENT_TABLE is set, read the element values from {self.path}"

    def test_every_reader_notes_the_override(self):
        edges = os.path.join(self.folder, "edges.txt")
        with open(edges, "w") as handle:
            handle.write("tt 47.22 45.54\n")
        readers = {
            "elements.py": [sys.executable, "benches/elements.py", "--cells", self.cells],
            "windows.py": [sys.executable, "benches/clkgen/leakage/windows.py", "--cells", self.cells,
                           "--edges", os.path.join(self.folder, "no_such_edges.txt")],
            "run.py sweep": [sys.executable, "benches/clkgen/handover/run.py", "sweep", "--cells", self.cells,
                             "--edges", edges, "--corners", "tt", "--cases", "nokit", "--name", "elements_noted"],
            "leakage.py": [sys.executable, "benches/clkgen/leakage/leakage.py", "--cells", self.cells,
                           *LEAKAGE_EDGES, "--name", "elements_noted"],
        }
        for name, arguments in readers.items():
            with self.subTest(reader=name):
                result = command(*arguments, ELEMENT_TABLE=self.path, JOBS=JOBS.get(name, "1"))
                self.assertEqual(result.stderr.splitlines().count(self.note), 1, result.stderr)
                result = command(*arguments, JOBS=JOBS.get(name, "1"))
                self.assertNotIn("note:", result.stderr)

    def test_note_once_per_process(self):
        errors = io.StringIO()
        with mock.patch.object(corners, "NOTED", set()), mock.patch.dict(os.environ, {"ELEMENT_TABLE": self.path}), \
                contextlib.redirect_stderr(errors):
            elements.load()
            elements.load()
            elements.load(self.path)
        self.assertEqual(errors.getvalue().splitlines(), [self.note])

    def test_no_note_for_a_refused_file(self):
        stale = write_cells(os.path.join(self.folder, "stale"), ("np_swpair.spice", CHANGES["np_swpair.spice"]))
        errors = io.StringIO()
        with mock.patch.object(corners, "NOTED", set()), mock.patch.dict(os.environ, {"ELEMENT_TABLE": self.path}), \
                contextlib.redirect_stderr(errors):
            with self.assertRaises(elements.ElementError):
                elements.load(cells=stale)
        self.assertEqual(errors.getvalue(), "")


if __name__ == "__main__":
    unittest.main()
