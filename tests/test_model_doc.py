import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "scripts", "model_doc.py")
NOVTILE = os.path.join(ROOT, "target", "release", "novtile")


def model_doc(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], cwd=ROOT, capture_output=True, text=True)


class CheckTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.page = os.path.join(self.folder, "model.md")
        written = model_doc(NOVTILE, self.page)
        self.assertEqual(written.returncode, 0, written.stderr)
        with open(self.page) as handle:
            self.text = handle.read()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def check(self, text):
        with open(self.page, "w") as handle:
            handle.write(text)
        return model_doc(NOVTILE, self.page, "--check")

    def test_fresh_page_passes(self):
        self.assertEqual(self.check(self.text).returncode, 0)

    def test_benchmark_figures_may_change(self):
        changed = self.text.replace("CPU seconds", "CPU seconds, on another day,")
        self.assertNotEqual(changed, self.text)
        self.assertEqual(self.check(changed).returncode, 0)

    def test_changed_figure_fails(self):
        changed = self.text.replace("-18.7262", "-18.7263")
        self.assertNotEqual(changed, self.text)
        result = self.check(changed)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("out of date", result.stderr)

    def test_missing_benchmark_fails(self):
        head = self.text.partition("\n## Benchmark")[0]
        self.assertNotEqual(self.check(head + "\n").returncode, 0)

    def test_missing_page_fails(self):
        os.remove(self.page)
        self.assertNotEqual(model_doc(NOVTILE, self.page, "--check").returncode, 0)


class BrokenCommandTest(unittest.TestCase):
    def test_failing_or_garbled_command_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for name, body in (("fails", "exit 3"), ("garbled", "echo 'not,a,csv'")):
                fake = os.path.join(folder, name)
                with open(fake, "w") as handle:
                    handle.write(f"#!/bin/sh\n{body}\n")
                os.chmod(fake, 0o755)
                with self.subTest(name=name):
                    result = model_doc(fake, os.path.join(folder, "model.md"))
                    self.assertNotEqual(result.returncode, 0)
                    self.assertFalse(os.path.exists(os.path.join(folder, "model.md")))


if __name__ == "__main__":
    unittest.main()
