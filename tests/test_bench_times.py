# ------------------------------------------------------------------------------
# test_bench_times.py: known answers for the bench wall-time report
# ------------------------------------------------------------------------------
import os
import tempfile
import unittest

from bench_times import cpu_seconds, cpu_text, run_times


def make_run(root, bench, corner, start, stop, deck="run.sp", log="run.log", text=""):
    folder = os.path.join(root, "fringepump", "spec", bench, corner)
    os.makedirs(folder)
    for name, stamp in ((deck, start), (log, stop)):
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write(text if name == log else "")
        os.utime(path, (stamp, stamp))
    return folder


class BenchTimes(unittest.TestCase):

    def test_known_times(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "pump", "typical", 1000.0, 1180.0)
            make_run(root, "pump", "fast_hot", 2000.0, 2060.0)
            make_run(root, "ready", "typical", 3000.0, 3008.0)
            times = run_times(root)
        self.assertEqual(sorted(times[("fringepump", "pump")]), [60.0, 180.0])
        self.assertEqual(times[("fringepump", "ready")], [8.0])

    def test_command_bench(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "trim", "typical_sample_1", 500.0, 590.0, "trim.sp", "command.log")
            self.assertEqual(run_times(root)[("fringepump", "trim")], [90.0])

    def test_command_bench_without_deck(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "sequencer", "typical", 700.0, 702.5, "header.spice", "command.log")
            self.assertEqual(run_times(root)[("fringepump", "sequencer")], [2.5])

    def test_deck_bench_without_deck_fails(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "pump", "typical", 700.0, 702.5, "header.spice", "run.log")
            with self.assertRaises(ValueError):
                run_times(root)

    def test_longest_in_either_order(self):
        for first, second in ((30.0, 90.0), (90.0, 30.0)):
            with tempfile.TemporaryDirectory() as root:
                make_run(root, "trim", "a", 0.0, first)
                make_run(root, "trim", "b", 0.0, second)
                self.assertEqual(max(run_times(root)[("fringepump", "trim")]), 90.0)

    def test_missing_folder_fails(self):
        with self.assertRaises(FileNotFoundError):
            run_times("/nonexistent/signoff")

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(ValueError):
                run_times(root)

    def test_log_without_deck_fails(self):
        with tempfile.TemporaryDirectory() as root:
            folder = os.path.join(root, "fringepump", "spec", "pump", "typical")
            os.makedirs(folder)
            open(os.path.join(folder, "run.log"), "w").close()
            with self.assertRaises(ValueError):
                run_times(root)


class CpuCount(unittest.TestCase):

    def test_last_count_of_each_log_summed(self):
        with tempfile.TemporaryDirectory() as root:
            folder = make_run(root, "model", "typical", 0.0, 10.0, "core.sp", "run.log",
                              "Total analysis time (seconds) = 12.5\n"
                              "Total analysis time (seconds) = 40.25\n")
            with open(os.path.join(folder, "start.log"), "w") as handle:
                handle.write("x = 1\nTotal analysis time (seconds) = 9.75\n")
            self.assertEqual(cpu_seconds(folder), 50.0)

    def test_counts_reach_the_report(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "pump", "typical", 0.0, 400.0,
                     text="Total analysis time (seconds) = 318.996\n")
            make_run(root, "pump", "fast_hot", 0.0, 300.0,
                     text="Total analysis time (seconds) = 150.5\n")
            cpu = {}
            run_times(root, cpu)
        self.assertEqual(sorted(cpu[("fringepump", "pump")]), [150.5, 318.996])
        self.assertEqual(cpu_text(cpu[("fringepump", "pump")]), "150.5 to 319.0")

    def test_no_count_is_said(self):
        with tempfile.TemporaryDirectory() as root:
            folder = make_run(root, "sequencer", "typical", 0.0, 1.0, "header.spice", "command.log")
            self.assertIsNone(cpu_seconds(folder))
        self.assertEqual(cpu_text([None]), "no ngspice count")
        self.assertEqual(cpu_text([2.0, None]), "2.0 to 2.0 (1 runs without a count)")

    def test_garbled_count_fails(self):
        with tempfile.TemporaryDirectory() as root:
            folder = make_run(root, "pump", "typical", 0.0, 1.0,
                              text="Total analysis time (seconds) = lots\n")
            with self.assertRaises(ValueError):
                cpu_seconds(folder)


if __name__ == "__main__":
    unittest.main()
