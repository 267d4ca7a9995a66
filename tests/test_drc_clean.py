import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import drc_clean  # noqa: E402

CASES = Path(__file__).parent / "cases" / "drc_clean"


class DrcClean(unittest.TestCase):
    def test_clean_report_passes(self):
        self.assertEqual(drc_clean.main([str(CASES / "clean")]), 0)

    def test_one_violation_fails(self):
        self.assertEqual(drc_clean.main([str(CASES / "dirty")]), 1)

    def test_garbled_report_fails(self):
        self.assertEqual(drc_clean.main([str(CASES / "garbled")]), 2)

    def test_missing_report_fails(self):
        self.assertEqual(drc_clean.main([str(CASES / "empty")]), 2)
        self.assertEqual(drc_clean.main([str(CASES / "absent")]), 2)

    def test_two_reports_fail(self):
        self.assertEqual(drc_clean.main([str(CASES / "two")]), 2)

    def test_actual_kit_report_shape(self):
        counts = drc_clean.violations(CASES / "dirty" / "gallery_full.lyrdb")
        self.assertEqual(counts, {"M1.b": 1})


if __name__ == "__main__":
    unittest.main()
