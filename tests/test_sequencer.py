# ------------------------------------------------------------------------------
# test_sequencer.py: summaries of the sequencer testbench and reset test
# ------------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import sequencer  # noqa: E402

BENCH = """case end_code_0: trim_code 0, expected 0, trials 16 8 4 2 1 0, 136 us
note corner_typical: codes 15 and 16 lie within the count's quantisation of a tie
fail corner_typical: trim_code 17, expected 15 or the code above
case corner_typical: trim_code 17, expected 15, trials 16 24 20 18 17, 114 us
fail restart: search took 60.0 us, a whole search 114.0 us
checks = 52
failures = 2
"""

RESET = """unknown trim_code[0] in reset
unknown done after reset release
unknown_outputs = 2
"""


# ------------------------------------------------------------------------------
# Testbench summary
# ------------------------------------------------------------------------------
class Bench(unittest.TestCase):

    def test_known_summary(self):
        self.assertEqual(sequencer.bench_results(BENCH), (52, 2))

    def test_clean_run(self):
        self.assertEqual(sequencer.bench_results("case a: trim_code 3\nchecks = 7\nfailures = 0\n"),
                         (7, 0))

    def test_missing_summary(self):
        with self.assertRaises(ValueError):
            sequencer.bench_results(BENCH.replace("failures = 2\n", ""))
        with self.assertRaises(ValueError):
            sequencer.bench_results("")

    def test_garbled_summary(self):
        with self.assertRaises(ValueError):
            sequencer.bench_results(BENCH.replace("failures = 2", "failures = two"))
        with self.assertRaises(ValueError):
            sequencer.bench_results(BENCH.replace("failures = 2", "failures = 2 of 52"))

    def test_count_differs_from_listed_failures(self):
        with self.assertRaises(ValueError):
            sequencer.bench_results(BENCH.replace("failures = 2", "failures = 1"))
        with self.assertRaises(ValueError):
            sequencer.bench_results(BENCH.replace("failures = 2", "failures = 3"))

    def test_unparsed_line(self):
        with self.assertRaises(ValueError):
            sequencer.bench_results("VCD info: dumpfile open\n" + BENCH)

    def test_no_checks(self):
        with self.assertRaises(ValueError):
            sequencer.bench_results("checks = 0\nfailures = 0\n")

    def test_line_after_summary(self):
        with self.assertRaises(ValueError):
            sequencer.bench_results(BENCH + "fail late: after the summary\n")

    def test_repeated_summary(self):
        with self.assertRaises(ValueError):
            sequencer.bench_results(BENCH + "failures = 2\n")


# ------------------------------------------------------------------------------
# Reset test summary
# ------------------------------------------------------------------------------
class Reset(unittest.TestCase):

    def test_known_summary(self):
        self.assertEqual(sequencer.reset_unknowns(RESET), 2)
        self.assertEqual(sequencer.reset_unknowns("unknown_outputs = 0\n"), 0)

    def test_missing_summary(self):
        with self.assertRaises(ValueError):
            sequencer.reset_unknowns("unknown done in reset\n")

    def test_garbled_summary(self):
        with self.assertRaises(ValueError):
            sequencer.reset_unknowns("unknown_outputs = x\n")
        with self.assertRaises(ValueError):
            sequencer.reset_unknowns(RESET.replace("unknown_outputs = 2", "unknown_outputs = 1"))

    def test_bench_summary_is_not_a_reset_summary(self):
        with self.assertRaises(ValueError):
            sequencer.reset_unknowns("checks = 3\nfailures = 0\n")


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------
class Simulation(unittest.TestCase):

    def simulate(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "bench.sv")
            with open(path, "w") as handle:
                handle.write(text)
            return sequencer.simulate(folder, folder, "bench", ["bench.sv"], [],
                                      sequencer.reset_unknowns)

    def test_clean_bench(self):
        text = 'module bench; initial begin $display("unknown_outputs = 0"); $finish(0); end endmodule\n'
        self.assertEqual(self.simulate(text), 0)

    def test_compile_error_fails(self):
        with self.assertRaises(SystemExit) as caught:
            self.simulate("module bench; initial begin $display(\n")
        self.assertNotEqual(caught.exception.code, 0)

    def test_crash_fails(self):
        text = 'module bench; initial $fatal(1, "table missing"); endmodule\n'
        with self.assertRaises(SystemExit) as caught:
            self.simulate(text)
        self.assertNotEqual(caught.exception.code, 0)

    def test_missing_summary_fails(self):
        text = 'module bench; initial begin $display("unknown done in reset"); $finish(0); end endmodule\n'
        with self.assertRaises(SystemExit) as caught:
            self.simulate(text)
        self.assertNotEqual(caught.exception.code, 0)


if __name__ == "__main__":
    unittest.main()
