import contextlib
import hashlib
import io
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

import identity

with open(os.path.join(HERE, "cases", "identity_np_swpair.spice")) as handle:
    NETLIST = handle.read()


class IdentityTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

    def write(self, checkout, text=None, mode="w"):
        """The case netlist as xschem would write it in a checkout at the given folder."""
        path = os.path.join(self.folder, checkout, "build", "xschem", "np_swpair.spice")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        if text is None:
            text = NETLIST.replace("{folder}", os.path.join(self.folder, checkout))
        with open(path, mode) as handle:
            handle.write(text)
        return path

    def whole_file(self, path):
        with open(path, "rb") as handle:
            return hashlib.sha256(handle.read()).hexdigest()[:16]

    def test_same_netlist_in_two_folders(self):
        first = self.write("main")
        second = self.write("other/clone")
        self.assertNotEqual(self.whole_file(first), self.whole_file(second))
        self.assertEqual(identity.identity(first), identity.identity(second))
        self.assertTrue(identity.well_formed(identity.identity(first)))

    def test_blank_lines_trailing_spaces_and_line_ends(self):
        plain = identity.identity(self.write("main"))
        loose = NETLIST.replace("{folder}", "x").replace("\n", "  \r\n").replace(".ends", "\n\n.ends")
        self.assertEqual(identity.identity(self.write("loose", loose)), plain)
        indented = NETLIST.replace("*.PININFO", "   *.PININFO")
        self.assertEqual(identity.identity(self.write("indented", indented)), plain)

    def test_changed_device_gives_another_identity(self):
        plain = identity.identity(self.write("main"))
        changes = (
            ("w=3u", "w=3.01u"),
            ("XMrd cap ph out", "XMrd cap ph com"),
            ("ng=1 m=1\n.ends", "ng=2 m=1\n.ends"),
        )
        for old, new in changes:
            with self.subTest(change=new):
                self.assertIn(old, NETLIST)
                changed = self.write("changed", NETLIST.replace("{folder}", self.folder).replace(old, new))
                self.assertNotEqual(identity.identity(changed), plain)

    def test_missing_empty_and_garbled_files_fail(self):
        with self.assertRaisesRegex(identity.IdentityError, "cannot read"):
            identity.identity(os.path.join(self.folder, "missing.spice"))
        with self.assertRaisesRegex(identity.IdentityError, "no netlist lines"):
            identity.identity(self.write("empty", ""))
        with self.assertRaisesRegex(identity.IdentityError, "no netlist lines"):
            identity.identity(self.write("comments", "** sch_path: x\n\n   \n* np_swpair\n"))
        with self.assertRaisesRegex(identity.IdentityError, "not a text netlist"):
            identity.identity(self.write("binary", b"\xff\xfe.subckt\n", mode="wb"))

    def test_well_formed(self):
        self.assertTrue(identity.well_formed("0123456789abcdef"))
        for value in ("0123456789abcde", "0123456789abcdef0", "0123456789ABCDEF", "0123456789abcdeg", ""):
            with self.subTest(value=value):
                self.assertFalse(identity.well_formed(value))

    def test_command_line(self):
        path = self.write("main")
        other = self.write("changed", NETLIST.replace("w=1u", "w=2u"))
        result = subprocess.run([sys.executable, os.path.join(BENCHES, "identity.py"), path, other],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, f"{identity.identity(path)}\n{identity.identity(other)}\n")

        missing = os.path.join(self.folder, "missing.spice")
        errors = io.StringIO()
        with contextlib.redirect_stdout(io.StringIO()) as output, contextlib.redirect_stderr(errors):
            status = identity.main([path, missing])
        self.assertEqual(status, 1)
        self.assertEqual(output.getvalue(), "")
        self.assertIn("missing.spice: cannot read", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
