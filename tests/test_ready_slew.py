# ------------------------------------------------------------------------------
# test_ready_slew.py: READY through a supply slew
# ------------------------------------------------------------------------------
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ready_slew  # noqa: E402


def write_run(folder, rows, log="slew_start_s = 1e-07\n"):
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    with open(os.path.join(folder, "slew.txt"), "w") as handle:
        handle.write("time v(vout) v(ready) v(vdd)\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def lagging_rows():
    """VDD steps from 1.08 to 1.32 V at 100 ns, VOUT stays at 2.2 V, READY falls at 250 ns."""
    rows = []
    for k in range(401):
        t = k * 1e-9
        supply = 1.08 if t < 100e-9 else 1.32
        rows.append((t, 2.2, supply if t < 250e-9 else 0.0, supply))
    return rows


class Slew(unittest.TestCase):

    def run_main(self, folder):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = ready_slew.main(["ready_slew.py", folder])
        return status, out.getvalue()

    def test_known_run(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, lagging_rows())
            status, out = self.run_main(folder)
        self.assertEqual(status, 0)
        self.assertIn(f"slew_lowest_ratio = {2.2 / 1.32:.4f}", out)
        self.assertIn("slew_ready_wrong_ns = 150.00", out)
        self.assertIn("slew_ready_low_ns = 150.00", out)

    def test_start_read_from_log(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, lagging_rows(), log="slew_start_s = 2e-07\n")
            _, out = self.run_main(folder)
        self.assertIn("slew_ready_wrong_ns = 50.00", out)

    def test_missing_start_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, lagging_rows(), log="Total analysis time (seconds) = 1\n")
            self.assertEqual(self.run_main(folder)[0], 1)

    def test_two_starts_fail(self):
        with self.assertRaises(ValueError):
            ready_slew.slew_start("slew_start_s = 1e-07\nslew_start_s = 2e-07\n")

    def test_missing_waves_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, lagging_rows())
            os.remove(os.path.join(folder, "slew.txt"))
            self.assertEqual(self.run_main(folder)[0], 1)

    def test_garbled_waves_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, lagging_rows())
            with open(os.path.join(folder, "slew.txt"), "a") as handle:
                handle.write("4.01e-07 2.2\n")
            self.assertEqual(self.run_main(folder)[0], 1)


if __name__ == "__main__":
    unittest.main()
