# ------------------------------------------------------------------------------
# test_crossings_table.py: crossings report table
# ------------------------------------------------------------------------------
import contextlib
import io
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "crossings"))

import table  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def render(report):
    output = io.StringIO()
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        with contextlib.redirect_stdout(output):
            table.main(["table.py", report])
    finally:
        os.chdir(cwd)
    return output.getvalue()


class CrossingsTable(unittest.TestCase):

    def test_known_values_by_corner(self):
        text = render(os.path.join(CASES, "crossings_report", "report.json"))
        row = next(line for line in text.splitlines() if line.startswith("| core_output"))
        # typical comes first in the values, then ss_cold_1v32
        self.assertEqual(row, "| core_output | 2.309 | 2.542 | pass |")

    def test_failed_row_read_from_logs(self):
        text = render(os.path.join(CASES, "crossings_report", "report.json"))
        row = next(line for line in text.splitlines() if line.startswith("| frequency"))
        self.assertEqual(row, "| frequency | 9.921 (log) | none | error |")
        self.assertIn("- frequency: 1 of 2 runs gave no value", text)

    def test_garbled_values_fail(self):
        with self.assertRaises((ValueError, TypeError, KeyError)):
            table.read_values(os.path.join(CASES, "crossings_garbled.csv"))

    def test_missing_report_fails(self):
        with self.assertRaises(FileNotFoundError):
            render(os.path.join(CASES, "no_such_report.json"))


if __name__ == "__main__":
    unittest.main()
