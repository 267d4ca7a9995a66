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
HANDOVER = os.path.join(BENCHES, "clkgen", "handover")
RUNS = os.path.join(ROOT, "build", "tests")
sys.path.insert(0, BENCHES)
sys.path.insert(0, HANDOVER)

import corners  # noqa: E402
import elements  # noqa: E402
import run  # noqa: E402

MISSING_SECTION = os.path.join(CASES, "corners_missing_section.txt")
GARBLED = os.path.join(CASES, "corners_garbled.txt")
DUPLICATE = os.path.join(CASES, "corners_duplicate.txt")
ELEMENTS_GOOD = os.path.join(CASES, "corners_elements_good.txt")
ELEMENTS_MISSING = os.path.join(CASES, "corners_elements_missing.txt")
ELEMENTS_GARBLED = os.path.join(CASES, "corners_elements_garbled.txt")
LIMITS = os.path.join(ROOT, "signoff", "np4.limits.toml")

# the reason each bad table must give, with its file and line
BAD_TABLES = {
    MISSING_SECTION: "corners_missing_section.txt:3: expected 6 fields",
    GARBLED: "corners_garbled.txt:3: expected 6 fields",
}


def write(folder, text):
    path = os.path.join(folder, "table.txt")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def command(*arguments, **environment):
    return subprocess.run(list(arguments), cwd=ROOT, env=dict(os.environ, **environment),
                          capture_output=True, text=True)


class TableTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

    def test_committed_table(self):
        table = corners.load()
        self.assertEqual(corners.names(table, "locked"), ["tt", "ss_hot", "ff_cold"])
        self.assertEqual(corners.names(table, "crossing"), ["ss_low", "ff_high", "ss_cold", "ff_hot"])
        self.assertEqual(corners.names(table, "mismatch"), ["tt_mismatch"])
        self.assertEqual(table["ff_cold"], corners.Corner("ff_cold", "mos_ff", "res_bcs", "cap_bcs", -40.0, "locked"))
        self.assertEqual(corners.library_lines(table["ss_hot"]),
                         ".lib cornerMOSlv.lib mos_ss\n.lib cornerRES.lib res_wcs\n"
                         ".lib cornerCAP.lib cap_wcs\n.temp 85\n")

    def test_sections_exist_in_the_kit(self):
        kit = os.environ.get("PDK_ROOT")
        self.assertTrue(kit, "PDK_ROOT is not set")
        models = os.path.join(kit, "ihp-sg13g2", "libs.tech", "ngspice", "models")
        found = {}
        for name in ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"):
            with open(os.path.join(models, name)) as handle:
                found[name] = set(re.findall(r"^\.lib\s+(\S+)", handle.read(), re.IGNORECASE | re.MULTILINE))
        for corner in corners.load().values():
            with self.subTest(corner=corner.name):
                self.assertIn(corner.mos, found["cornerMOSlv.lib"])
                self.assertIn(corner.res, found["cornerRES.lib"])
                self.assertIn(corner.cap, found["cornerCAP.lib"])

    def test_bad_tables_fail(self):
        for path, reason in BAD_TABLES.items():
            with self.subTest(path=os.path.basename(path)):
                with self.assertRaisesRegex(corners.CornerError, re.escape(reason)):
                    corners.load(path)
        with self.assertRaisesRegex(corners.CornerError, "corners_duplicate.txt:4: corner tt is listed twice"):
            corners.load(DUPLICATE)
        with self.assertRaisesRegex(corners.CornerError, "cannot read the corner table"):
            corners.load(os.path.join(CASES, "corners_no_such_table.txt"))

    def test_bad_fields_fail(self):
        good = "tt mos_tt res_typ cap_typ 27 locked\n"
        cases = {
            "tt res_typ mos_tt cap_typ 27 locked\n": "'res_typ' is not a mos_",
            "tt mos_tt res_typ res_typ 27 locked\n": "'res_typ' is not a cap_",
            "tt mos_tt res_typ cap_typ hot locked\n": "temperature 'hot' is not a number",
            "tt mos_tt res_typ cap_typ nan locked\n": "out of range",
            "tt mos_tt res_typ cap_typ 27 signoff\n": "set 'signoff'",
            "Tt mos_tt res_typ cap_typ 27 locked\n": "not a corner name",
            "tt mos_tt res_typ cap_typ 27 crossing\n": "no locked corner",
            "": "no locked corner",
        }
        self.assertEqual(list(corners.load(write(self.folder, good))), ["tt"])
        for text, reason in cases.items():
            with self.subTest(text=text):
                with self.assertRaisesRegex(corners.CornerError, re.escape(reason)):
                    corners.load(write(self.folder, text))

    def test_unknown_name_fails(self):
        with self.assertRaisesRegex(corners.CornerError, "no corner named nokit"):
            corners.find(corners.load(), "nokit")

    def test_environment_names_the_table(self):
        with mock.patch.dict(os.environ, {"CORNER_TABLE": GARBLED}):
            with self.assertRaises(corners.CornerError):
                corners.load()


class LimitsTest(unittest.TestCase):
    def test_locked_set_equals_the_limits(self):
        self.assertEqual(corners.limits_differences(corners.load(), corners.read_limits(LIMITS)), [])
        result = command(sys.executable, "benches/corners.py", "limits", "signoff/np4.limits.toml")
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_a_corner_only_in_the_limits(self):
        differences = corners.limits_differences(corners.load(),
                                                 corners.read_limits(os.path.join(CASES, "corners_limits_extra.toml")))
        self.assertEqual(differences, ["ss_cold is a corner of the limits but not locked in the table"])

    def test_another_supply_fails(self):
        differences = corners.limits_differences(
            corners.load(), corners.read_limits(os.path.join(CASES, "corners_limits_low_supply.toml")))
        self.assertEqual(len(differences), 1)
        self.assertTrue(differences[0].startswith("tt: table") and "1.1" in differences[0], differences)

    def test_a_corner_only_in_the_table_and_another_temperature(self):
        differences = corners.limits_differences(corners.load(),
                                                 corners.read_limits(os.path.join(CASES, "corners_limits_hotter.toml")))
        self.assertEqual(len(differences), 2)
        self.assertIn("ff_cold is locked in the table but not a corner of the limits", differences)
        self.assertTrue(any(line.startswith("ss_hot: table") and "125.0" in line for line in differences))
        result = command(sys.executable, "benches/corners.py", "limits", "tests/cases/corners_limits_hotter.toml")
        self.assertEqual(result.returncode, 1)
        self.assertIn("ff_cold is locked in the table", result.stderr)

    def test_typical_passives_by_default(self):
        self.assertEqual(corners.read_limits(LIMITS)["tt"], ("mos_tt", "res_typ", "cap_typ", 27.0, 1.2))

    def test_missing_or_garbled_limits_fail(self):
        with self.assertRaisesRegex(corners.CornerError, "cannot read"):
            corners.read_limits(os.path.join(CASES, "corners_no_such_limits.toml"))
        with self.assertRaises(corners.CornerError):
            corners.read_limits(GARBLED)
        with self.assertRaisesRegex(corners.CornerError, "no \\[\\[corner\\]\\] entries"):
            corners.read_limits(os.path.join(ROOT, "Cargo.toml"))


class EveryReaderTest(unittest.TestCase):
    """Each reader of the corner table stops on a bad table with the reader's one-line reason."""

    def assert_refused(self, result, reason):
        self.assertNotEqual(result.returncode, 0, result.stdout + result.stderr)
        lines = result.stderr.strip().splitlines()
        self.assertEqual(len(lines), 1, result.stderr)
        self.assertIn(reason, lines[0])

    def readers(self):
        summary = os.path.join(CASES, "handover_summary.txt")
        return {
            "corners.py": [sys.executable, "benches/corners.py", "names"],
            "elements.py": [sys.executable, "benches/elements.py"],
            "run.py values": [sys.executable, "benches/clkgen/handover/run.py", "values",
                              "--out", os.path.join(RUNS, "corners_refused_elements.txt")],
            "run.py edges": [sys.executable, "benches/clkgen/handover/run.py", "edges"],
            "run.py sweep": [sys.executable, "benches/clkgen/handover/run.py", "sweep", "--edges", summary],
            "handover.py tables": [sys.executable, "benches/clkgen/handover/handover.py", "tables", summary],
            "windows.py": [sys.executable, "benches/clkgen/leakage/windows.py", "--edges", summary],
            "leakage.py": [sys.executable, "benches/clkgen/leakage/leakage.py", "--edges",
                           "75,425,575,915,1075,1425,1575,1915", "--rise", "65", "--fall", "54",
                           "--name", "corners_refused"],
            "rser_op.py": [sys.executable, "tests/rser_op.py", "tests/cases/rser_good.spice", "1k",
                           "--run-dir", os.path.join(RUNS, "corners_refused_rser_op")],
            "run.sh corners": ["bash", "benches/clkgen/timing/run.sh", "corners"],
            "run.sh mc": ["bash", "benches/clkgen/timing/run.sh", "mc"],
            "run.sh unitcap": ["bash", "benches/clkgen/timing/run.sh", "unitcap"],
        }

    def test_bad_tables_fail_in_every_reader(self):
        for path, reason in BAD_TABLES.items():
            for name, arguments in self.readers().items():
                with self.subTest(table=os.path.basename(path), reader=name):
                    self.assert_refused(command(*arguments, CORNER_TABLE=path), reason)

    def test_an_override_is_noted_by_every_reader(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "corners.txt")
            shutil.copy(corners.TABLE, path)
            note = f"note: CORNER_TABLE is set, read the corners from {path}"
            # every reader gets past the table and stops on a later input, before any simulation
            readers = self.readers()
            nocells = os.path.join(RUNS, "corners_nocells")
            readers["run.py values"] += ["--cells", nocells]
            readers["run.py edges"] += ["--cells", nocells]
            readers["rser_op.py"] += ["--ngspice", "true"]
            readers["leakage.py"] += ["--cells", nocells]
            readers["run.sh one"] = ["bash", "benches/clkgen/timing/run.sh", "one",
                                     os.path.join(RUNS, "corners_noted"), "nokit", "a", "b", "none"]
            del readers["run.sh corners"], readers["run.sh mc"], readers["run.sh unitcap"]
            for name, arguments in readers.items():
                with self.subTest(reader=name):
                    result = command(*arguments, CORNER_TABLE=path)
                    lines = result.stderr.splitlines()
                    # run.sh calls corners.py once per look-up, and each call notes the table
                    if name.startswith("run.sh"):
                        self.assertIn(note, lines, result.stderr)
                    else:
                        self.assertEqual(lines.count(note), 1, result.stderr)
                    result = command(*arguments)
                    self.assertNotIn("note:", result.stderr)
        self.assertFalse(os.path.exists(os.path.join(ROOT, "build", "clkgen", "leakage", "corners_refused")))

    def test_note_once_per_process(self):
        errors = io.StringIO()
        with mock.patch.object(corners, "NOTED", set()), mock.patch.dict(os.environ, {"CORNER_TABLE": corners.TABLE}), \
                contextlib.redirect_stderr(errors):
            corners.load()
            corners.load()
            corners.load(corners.TABLE)
        self.assertEqual(errors.getvalue().splitlines(),
                         ["note: CORNER_TABLE is set, read the corners from benches/corners.txt"])

    def test_sweep_refuses_an_unknown_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            edges = write(folder, "tt 47.22 45.54\nnokit 47.22 45.54\n")
            result = command(sys.executable, "benches/clkgen/handover/run.py", "sweep", "--corners", "tt,nokit",
                             "--edges", edges, "--name", "corners_refused")
        self.assert_refused(result, "no corner named nokit")
        self.assertFalse(os.path.exists(os.path.join(ROOT, "build", "clkgen", "handover", "corners_refused")))

    def test_run_sh_refuses_an_unknown_corner(self):
        folder = os.path.join(RUNS, "corners_run_one")
        shutil.rmtree(folder, ignore_errors=True)
        result = command("bash", "benches/clkgen/timing/run.sh", "one", folder, "nokit", "a", "b", "none")
        self.assert_refused(result, "no corner named nokit")
        self.assertFalse(os.path.exists(folder))
        result = command("bash", "benches/clkgen/timing/run.sh", "corners", CORNERS="tt nokit")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no corner named nokit", result.stderr)

    def test_rser_op_refuses_an_unknown_corner(self):
        result = command(sys.executable, "tests/rser_op.py", "tests/cases/rser_good.spice", "1k",
                         "--corner", "nokit", "--run-dir", os.path.join(RUNS, "corners_rser_op_nokit"))
        self.assertEqual(result.returncode, 2)
        self.assert_refused(result, "no corner named nokit")


class ElementsTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

    def test_committed_file(self):
        values, identities = elements.load()
        self.assertEqual(list(values), corners.names(corners.load(), "locked", "crossing"))
        self.assertEqual(sorted(identities), sorted(elements.NETLISTS))
        with open(elements.TABLE) as handle:
            first = handle.readline()
        self.assertRegex(first, r"^# generated by benches/clkgen/handover/run.py values on \d{4}-\d\d-\d\d from ")

    def test_good_case(self):
        values, identities = elements.load(ELEMENTS_GOOD)
        self.assertEqual(values["ss_hot"], elements.Elements(1106.1, 250.4, 825.5, 1.1027e-12))
        self.assertEqual(identities["np_swpair.spice"], "0123456789abcdef")

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(elements.ElementError, "no values for ff_hot"):
            elements.load(ELEMENTS_MISSING)

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(elements.ElementError, "corners_elements_garbled.txt:5: expected 9 fields"):
            elements.load(ELEMENTS_GARBLED)

    def test_bad_lines_fail(self):
        with open(ELEMENTS_GOOD) as handle:
            text = handle.read()
        tt = "tt mos_tt res_typ cap_typ 27 999.7 214.2 699.9 1.0026"
        cases = {
            text.replace(tt, tt.replace("999.7", "x")): "not a number",
            text.replace(tt, tt.replace("999.7", "-999.7")): "must be positive",
            text.replace(tt, tt.replace("999.7", "inf")): "must be positive",
            text.replace(tt, tt.replace("27", "85")): "the table now gives mos_tt res_typ cap_typ 27",
            text.replace(tt, tt.replace("tt ", "nokit ", 1)): "nokit is not a corner of the corner table",
            text + tt + "\n": "corner tt is listed twice",
            text.split("\n", 1)[1]: "no '# generated by",
            text.replace("np_rser.spice 0123456789abcdef", "np_rser.spice 0123"): "no identity of np_rser.spice",
            text.replace(elements.COLUMNS, "# corner r ron"): "no column line",
            "": "no '# generated by",
        }
        for case, reason in cases.items():
            with self.subTest(reason=reason):
                with self.assertRaisesRegex(elements.ElementError, re.escape(reason)):
                    elements.load(write(self.folder, case))
        with self.assertRaisesRegex(elements.ElementError, "cannot read the element values"):
            elements.load(os.path.join(CASES, "corners_no_such_elements.txt"))

    def test_written_text_reads_back(self):
        table = corners.load()
        values = elements.load(ELEMENTS_GOOD)[0]
        identities = dict.fromkeys(elements.NETLISTS, "fedcba9876543210")
        path = write(self.folder, elements.lines("2026-12-23", "build/np4", identities, table, values))
        again, found = elements.load(path)
        self.assertEqual(found, identities)
        for name in values:
            self.assertAlmostEqual(again[name].rser_ohm, values[name].rser_ohm, places=2)
            self.assertAlmostEqual(again[name].unit_f, values[name].unit_f, delta=1e-18)

    def test_slowest_in_both_orders(self):
        slow = elements.Elements(1100.0, 250.0, 800.0, 1.1e-12)
        fast = elements.Elements(900.0, 190.0, 600.0, 0.9e-12)
        self.assertEqual(elements.slowest({"a": slow, "b": fast})[0], "a")
        self.assertEqual(elements.slowest({"a": fast, "b": slow})[0], "b")
        # a smaller R + Ron with a larger unit can still be the slower product
        wide = elements.Elements(1000.0, 200.0, 700.0, 1.25e-12)
        self.assertEqual(elements.slowest({"a": slow, "b": wide})[0], "b")
        self.assertAlmostEqual(elements.slowest({"a": slow})[1], 1350.0 * 1.1e-12)
        with self.assertRaises(elements.ElementError):
            elements.slowest({"a": slow}, ["nokit"])
        with self.assertRaises(elements.ElementError):
            elements.slowest({})

    def test_readers_refuse_a_bad_file(self):
        for path, reason in ((ELEMENTS_MISSING, "no values for ff_hot"), (ELEMENTS_GARBLED, "expected 9 fields")):
            with self.subTest(path=os.path.basename(path)):
                result = command(sys.executable, "benches/clkgen/leakage/windows.py", "--edges", "none",
                                 ELEMENT_TABLE=path)
                self.assertEqual(result.returncode, 1)
                self.assertIn(reason, result.stderr)
                result = command(sys.executable, "benches/clkgen/leakage/leakage.py", "--edges",
                                 "75,425,575,915,1075,1425,1575,1915", "--rise", "65", "--fall", "54",
                                 "--name", "corners_refused", ELEMENT_TABLE=path)
                self.assertEqual(result.returncode, 1)
                self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
                self.assertIn(reason, result.stderr)
                result = command(sys.executable, "benches/elements.py", ELEMENT_TABLE=path)
                self.assertEqual(result.returncode, 1)
                self.assertIn(reason, result.stderr)
                with mock.patch.dict(os.environ, {"ELEMENT_TABLE": path}):
                    with self.assertRaisesRegex(elements.ElementError, reason):
                        run.settle_periods(4, 0)


class SwitchNetlistTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

    def test_decks_type_no_switch(self):
        decks = [os.path.join(HANDOVER, "handover.cir"), os.path.join(HANDOVER, "values.cir"),
                 os.path.join(BENCHES, "clkgen", "sizing", "sizing.cir")]
        for deck in decks:
            with self.subTest(deck=os.path.basename(deck)):
                with open(deck) as handle:
                    text = handle.read()
                self.assertIn(".include np_swpair.spice\n", text)
                self.assertNotIn("sg13_lv_nmos", text)
                self.assertEqual(len(re.findall(r"^x\w+ (\S+ ){5}np_swpair$", text, re.MULTILINE)),
                                 2 if deck.endswith("values.cir") else 4)

    def test_snapshot_copies_the_netlist(self):
        cells = os.path.join(self.folder, "cells")
        os.makedirs(cells)
        with open(os.path.join(cells, "np_swpair.spice"), "w") as handle:
            handle.write("* np_swpair\n.subckt np_swpair com cap out ph vss\n"
                         "XMser com ph cap vss sg13_lv_nmos w=3u l=0.13u ng=1\n.ends np_swpair\n")
        found = run.snapshot_cells(cells, os.path.join(self.folder, "snapshot"), ["np_swpair"])
        self.assertEqual(list(found), ["np_swpair.spice"])
        self.assertTrue(os.path.isfile(os.path.join(self.folder, "snapshot", "np_swpair.spice")))

    def test_missing_netlist_fails(self):
        with self.assertRaisesRegex(run.CellError, "np_swpair.spice is missing, run make cells"):
            run.snapshot_cells(os.path.join(self.folder, "nocells"), os.path.join(self.folder, "snapshot"),
                               ["np_swpair"])

    def test_other_port_order_fails(self):
        cells = os.path.join(self.folder, "cells")
        os.makedirs(cells)
        shutil.copy(os.path.join(CASES, "corners_np_swpair_ports.spice"), os.path.join(cells, "np_swpair.spice"))
        with self.assertRaisesRegex(run.CellError, "has the ports ph com cap out vss"):
            run.snapshot_cells(cells, os.path.join(self.folder, "snapshot"), ["np_swpair"])

    def test_commands_without_the_netlist_fail(self):
        cells = os.path.join(RUNS, "corners_nocells")
        for arguments in (["values", "--out", os.path.join(RUNS, "corners_nocells_elements.txt")], ["edges"]):
            with self.subTest(command=arguments[0]):
                result = command(sys.executable, "benches/clkgen/handover/run.py", *arguments, "--cells", cells)
                self.assertNotEqual(result.returncode, 0)
                lines = result.stderr.strip().splitlines()
                self.assertEqual(len(lines), 1, result.stderr)
                self.assertIn("build/tests/corners_nocells/np_swpair.spice is missing, run make cells", lines[0])
        self.assertFalse(os.path.exists(os.path.join(RUNS, "corners_nocells_elements.txt")))


if __name__ == "__main__":
    unittest.main()
