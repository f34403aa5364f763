# ------------------------------------------------------------------------------
# test_op_log.py: failed operating-point attempts in an ngspice log
# ------------------------------------------------------------------------------
import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import op_log  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Count(unittest.TestCase):

    def test_completed_stepping_not_counted(self):
        self.assertEqual(op_log.op_failures(case("op_log_gmin_completed.txt")), 0)

    def test_each_failure_and_fallback_counted(self):
        self.assertEqual(op_log.op_failures(case("op_log_fallback.txt")), 4)

    def test_repeated_failures_counted(self):
        text = case("op_log_fallback.txt").replace(
            "Warning: True gmin stepping failed\n",
            "Warning: True gmin stepping failed\nWarning: spice3 gmin stepping failed\n"
            "Warning: True gmin stepping failed\n")
        self.assertEqual(op_log.op_failures(text), 6)

    def test_timed_out_run_fails(self):
        with self.assertRaises(op_log.LogError):
            op_log.op_failures(case("op_log_timed_out.txt"))

    def test_no_operating_point_fails(self):
        text = case("op_log_gmin_completed.txt").replace("Initial Transient Solution", "")
        with self.assertRaises(op_log.LogError):
            op_log.op_failures(text)

    def test_garbled_time_fails(self):
        text = case("op_log_gmin_completed.txt").replace("= 772.853", "= seven")
        with self.assertRaises(op_log.LogError):
            op_log.op_failures(text)

    def test_missing_log_fails(self):
        err = io.StringIO()
        with redirect_stdout(io.StringIO()), redirect_stderr(err):
            status = op_log.main(["op_log.py", os.path.join(CASES, "no_such_run.log")])
        self.assertEqual(status, 1)

    def test_main_prints_count(self):
        out = io.StringIO()
        with redirect_stdout(out):
            status = op_log.main(["op_log.py", os.path.join(CASES, "op_log_fallback.txt")])
        self.assertEqual((status, out.getvalue()), (0, "op_failures = 4\n"))


if __name__ == "__main__":
    unittest.main()
