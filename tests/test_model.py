# ------------------------------------------------------------------------------
# test_model.py: known answers for the model bench's measurements
# ------------------------------------------------------------------------------
import math
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402


# ------------------------------------------------------------------------------
# Output line and start delay
# ------------------------------------------------------------------------------
class OutputLine(unittest.TestCase):

    def test_known_line(self):
        v0, rout = model.output_line(2.35, 50e-6, 2.25, 150e-6)
        self.assertAlmostEqual(rout, 1000.0, delta=0.01)
        self.assertAlmostEqual(v0, 2.40, delta=1e-6)

    def test_either_order(self):
        first = model.output_line(2.35, 50e-6, 2.25, 150e-6)
        second = model.output_line(2.25, 150e-6, 2.35, 50e-6)
        self.assertAlmostEqual(first[0], second[0], delta=1e-9)
        self.assertAlmostEqual(first[1], second[1], delta=1e-6)

    def test_rising_output_fails(self):
        with self.assertRaises(ValueError):
            model.output_line(2.25, 50e-6, 2.35, 150e-6)

    def test_equal_currents_fail(self):
        with self.assertRaises(ValueError):
            model.output_line(2.35, 100e-6, 2.25, 100e-6)

    def test_start_delay(self):
        # tau = 100 ns, so 90% is reached tau ln 10 after the delay
        t_reach = 100e-9 + 100e-9 * math.log(10.0)
        self.assertAlmostEqual(model.start_delay(t_reach, 1000.0), 100e-9, delta=0.1e-9)
        self.assertAlmostEqual(model.start_delay(t_reach, 500.0), 100e-9 + 50e-9 * math.log(10.0),
                               delta=0.1e-9)

    def test_error_either_sign(self):
        self.assertAlmostEqual(model.vout_error_mv(2.31, 2.30), 10.0, delta=1e-6)
        self.assertAlmostEqual(model.vout_error_mv(2.30, 2.31), 10.0, delta=1e-6)


# ------------------------------------------------------------------------------
# Waveform measurements
# ------------------------------------------------------------------------------
class Waveform(unittest.TestCase):

    def test_mean_of_ramp(self):
        times = [0.0, 1.0, 2.0]
        values = [0.0, 1.0, 2.0]
        self.assertAlmostEqual(model.window_mean(times, values, 0.5, 1.5), 1.0, delta=1e-9)
        self.assertAlmostEqual(model.window_mean(times, values, 0.0, 0.5), 0.25, delta=1e-9)

    def test_mean_of_sawtooth(self):
        # 1 V mean with a 0.2 V sawtooth, 10 periods of 8 samples
        times = [k * 1e-9 for k in range(81)]
        values = [1.1 - 0.2 * (k % 8) / 8 for k in range(81)]
        mean = model.window_mean(times, values, 0.0, 80e-9)
        self.assertAlmostEqual(mean, 1.1 - 0.2 * 3.5 / 8, delta=2e-3)

    def test_window_outside_fails(self):
        with self.assertRaises(ValueError):
            model.window_mean([0.0, 1.0], [0.0, 1.0], 0.5, 1.5)

    def test_span(self):
        times = [0.0, 1.0, 2.0, 3.0]
        values = [1.0, 1.3, 0.9, 5.0]
        self.assertAlmostEqual(model.window_span(times, values, 0.0, 2.5), 0.4, delta=1e-9)
        self.assertAlmostEqual(model.window_span(times, values, 0.0, 2.0), 0.3, delta=1e-9)

    def test_first_rise_not_fall(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [1.0, 0.0, 0.0, 1.0, 1.0]
        self.assertAlmostEqual(model.first_rise(times, values, 0.5), 2.5, delta=1e-9)

    def test_first_rise_after(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [0.0, 1.0, 0.0, 1.0, 1.0]
        self.assertAlmostEqual(model.first_rise(times, values, 0.5, after=1.5), 2.5, delta=1e-9)

    def test_no_rise_fails(self):
        with self.assertRaises(ValueError):
            model.first_rise([0.0, 1.0], [1.0, 0.0], 0.5)


# ------------------------------------------------------------------------------
# Whole staircase
# ------------------------------------------------------------------------------
def synthetic_staircase(vdd=1.2):
    """Staircase of known levels: 2.35, 2.25 and 2.30 V with a 20 mV sawtooth."""
    step = 1e-9
    count = int(round(model.T_STOP_S / step)) + 1
    columns = {name: [] for name in ("time",) + model.WAVE_COLUMNS}
    for k in range(count):
        t = k * step
        if t < model.T_ENABLE_S:
            level, current = 0.0, 50e-6
        elif t < model.T_STEP2_S:
            level, current = 2.35 * (1 - math.exp(-(t - model.T_ENABLE_S) / 100e-9)), 50e-6
        elif t < model.T_STEP3_S:
            level, current = 2.25, 150e-6
        else:
            level, current = 2.30, 100e-6
        saw = 0.02 * (0.5 - (k % 50) / 50) if t > model.T_STEP2_S else 0.0
        vout = level + saw
        columns["time"].append(t)
        columns["v(vout)"].append(vout)
        columns["i(vload)"].append(current)
        columns["v(en)"].append(vdd if t >= model.T_ENABLE_S else 0.0)
        columns["v(ready)"].append(vdd if t >= model.T_ENABLE_S + 0.6e-6 else 0.0)
        columns["v(xdut.q)"].append(vdd if (k // 50) % 2 else 0.0)
        columns["supply_power"].append(2.0 * vout * current)
        columns["load_power"].append(vout * current)
    return columns


class Staircase(unittest.TestCase):

    def test_known_staircase(self):
        steps, t_reach, t_ready, fsw = model.staircase_figures(synthetic_staircase(), 1.2)
        self.assertAlmostEqual(steps[0]["v"], 2.35, delta=1e-3)
        self.assertAlmostEqual(steps[1]["v"], 2.25, delta=1e-3)
        self.assertAlmostEqual(steps[2]["v"], 2.30, delta=1e-3)
        self.assertAlmostEqual(steps[1]["i"], 150e-6, delta=0.2e-6)
        self.assertAlmostEqual(steps[1]["ripple"], 0.02, delta=1e-3)
        self.assertAlmostEqual(steps[2]["p_out"] / steps[2]["p_in"], 0.5, delta=1e-3)
        self.assertAlmostEqual(t_reach, 100e-9 * math.log(10.0), delta=2e-9)
        self.assertAlmostEqual(t_ready, 0.6e-6, delta=2e-9)
        self.assertAlmostEqual(fsw, 10e6, delta=0.05e6)

    def test_no_ready_fails(self):
        columns = synthetic_staircase()
        columns["v(ready)"] = [0.0] * len(columns["time"])
        with self.assertRaises(ValueError):
            model.staircase_figures(columns, 1.2)


# ------------------------------------------------------------------------------
# Files and decks
# ------------------------------------------------------------------------------
class Files(unittest.TestCase):

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            model.read_columns(os.path.join(CASES, "no_such_staircase.txt"), model.WAVE_COLUMNS)

    def test_short_row_fails(self):
        with self.assertRaises(ValueError):
            model.read_columns(os.path.join(CASES, "model_staircase_short_row.txt"),
                               ("v(vout)", "i(vload)"))

    def test_wrong_columns_fail(self):
        with self.assertRaises(ValueError):
            model.read_columns(os.path.join(CASES, "model_staircase_wrong_columns.txt"),
                               ("v(vout)", "i(vload)"))

    def test_code_lines(self):
        lines = model.code_lines(18).splitlines()
        self.assertEqual(lines[1], "alter vcode1 dc = 1 * $&vdd_corner")
        self.assertEqual(lines[4], "alter vcode4 dc = 1 * $&vdd_corner")
        self.assertEqual(lines[0], "alter vcode0 dc = 0 * $&vdd_corner")

    def test_code_out_of_range_fails(self):
        with self.assertRaises(ValueError):
            model.code_lines(32)

    def test_search_deck_ends_before_corner_runs(self):
        deck = model.search_deck("h.lib", "n.spice", ROOT)
        self.assertIn("trim_search.ctl", deck)
        self.assertNotIn("corner_pass", deck)
        self.assertTrue(deck.rstrip().endswith(".end"))


if __name__ == "__main__":
    unittest.main()
