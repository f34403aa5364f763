# ------------------------------------------------------------------------------
# test_records.py: known answers for the model records
# ------------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import records  # noqa: E402

RECORDS_TEXT = """sweep load_ua =    0.0 vout_v = 2.4000 ripple_mv = 0.11 ready = 1
sweep load_ua =  300.0 vout_v = 2.1004 ripple_mv = 39.20 ready = 0
wake 1 vout_wake_v = 2.1000 t_ready_us = 0.6500 vout_end_v = 2.2936
wake 2 vout_wake_v = 2.3000 t_ready_us = -1.0000 vout_end_v = 2.2936
/work/main/model/records_tb.sv:86: $finish called at 1079900000 (1ps)
"""


class Parameters(unittest.TestCase):

    def test_known_file(self):
        values = records.read_parameters(os.path.join(CASES, "model_parameters_typical.txt"))
        self.assertAlmostEqual(values["RSW_LOW_OHM"], 142.7)
        self.assertAlmostEqual(values["BLANK_S"], 0.62e-6)
        self.assertAlmostEqual(values["CFLY_F"], 76.05e-12)
        self.assertNotIn("FAR_VDD_V", values)

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            records.read_parameters(os.path.join(CASES, "model_parameters_garbled.txt"))

    def test_missing_parameter_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write("SUPPLY_GAIN = 2.0\n")
        try:
            with self.assertRaises(ValueError):
                records.read_parameters(handle.name)
        finally:
            os.unlink(handle.name)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            records.read_parameters(os.path.join(CASES, "no_such_parameters.txt"))


class Records(unittest.TestCase):

    def test_known_records(self):
        sweep, wakes = records.parse_records(RECORDS_TEXT)
        self.assertEqual(sweep[1], (300.0, 2.1004, 39.20, 0))
        self.assertEqual(wakes[0][2], 0.65)
        self.assertEqual(wakes[1][2], -1.0)

    def test_unparsed_line_fails(self):
        with self.assertRaises(ValueError):
            records.parse_records(RECORDS_TEXT + "sweep load_ua = x\n")

    def test_empty_fails(self):
        with self.assertRaises(ValueError):
            records.parse_records("")


if __name__ == "__main__":
    unittest.main()
