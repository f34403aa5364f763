# ------------------------------------------------------------------------------
# test_trim.py: known answers for the trim bench and trim search
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import trim  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


# ------------------------------------------------------------------------------
# Waveform measurement
# ------------------------------------------------------------------------------
# trim_q_10mhz.txt rises through 0.6 V at 21 ns + k * 100 ns and falls through
# it 30 ns later; trim_q_5mhz.txt has twice the period.

class Waveform(unittest.TestCase):

    def test_ten_megahertz(self):
        times, values = trim.read_waveform(case("trim_q_10mhz.txt"))
        self.assertAlmostEqual(trim.frequency_mhz(times, values, 0.6, 140e-9, 420e-9),
                               10.0, delta=0.01)

    def test_five_megahertz(self):
        times, values = trim.read_waveform(case("trim_q_5mhz.txt"))
        self.assertAlmostEqual(trim.frequency_mhz(times, values, 0.6, 0.0, 600e-9),
                               5.0, delta=0.005)

    def test_rising_edges_only(self):
        times, values = trim.read_waveform(case("trim_q_10mhz.txt"))
        edges = trim.rising_crossings(times, values, 0.6, 140e-9, 420e-9)
        self.assertEqual(len(edges), 2)
        self.assertAlmostEqual(edges[0], 221e-9, delta=0.1e-9)
        self.assertAlmostEqual(edges[1], 321e-9, delta=0.1e-9)

    def test_edge_at_window_start_counts_by_its_sample(self):
        # The first edge crosses 0.6 V at 100 ns, before a window that opens
        # at 100.5 ns, but its first sample above the threshold lies at
        # 101 ns, inside the window, where the control script counted it.
        times = [0.0, 99.0e-9, 101.0e-9, 150e-9, 199.0e-9, 200.2e-9]
        values = [0.0, 0.0, 1.2, 1.2, 0.0, 0.72]
        edges = trim.rising_crossings(times, values, 0.6, 100.5e-9, 200.2e-9)
        self.assertEqual(len(edges), 2)
        self.assertAlmostEqual(edges[0], 100.0e-9, delta=0.01e-9)
        self.assertAlmostEqual(edges[1], 200.0e-9, delta=0.01e-9)
        self.assertAlmostEqual(trim.frequency_mhz(times, values, 0.6, 100.5e-9, 200.2e-9),
                               10.0, delta=0.01)
        # a window end printed 0.3 ps short of that sample, as echo rounds it
        printed_stop = 200.2e-9 - 0.3e-12
        self.assertEqual(len(trim.rising_crossings(times, values, 0.6, 100.5e-9, printed_stop)), 1)
        self.assertEqual(len(trim.rising_crossings(times, values, 0.6, 100.5e-9,
                                                   printed_stop + trim.ECHO_ROUNDING_S)), 2)
        # a window that closes before the second edge's sample holds one edge
        self.assertEqual(len(trim.rising_crossings(times, values, 0.6, 100.5e-9, 200.1e-9)), 1)

    def test_one_edge_is_not_a_period(self):
        times, values = trim.read_waveform(case("trim_q_5mhz.txt"))
        with self.assertRaises(ValueError):
            trim.frequency_mhz(times, values, 0.6, 140e-9, 420e-9)

    def test_garbled_file(self):
        with self.assertRaises(ValueError):
            trim.read_waveform(case("trim_q_garbled.txt"))

    def test_file_without_names(self):
        with self.assertRaises(ValueError):
            trim.read_waveform(case("trim_q_noheader.txt"))

    def test_missing_file(self):
        with self.assertRaises(OSError):
            trim.read_waveform(case("trim_q_absent.txt"))


class Figures(unittest.TestCase):

    def test_log_figures(self):
        log = "trim step 1: code 16, 10.1 MHz\nsearch_code = 15\nsearch_fsw_mhz = 9.93\n"
        self.assertEqual(trim.figures_of(log), {"search_code": 15.0, "search_fsw_mhz": 9.93})

    def test_error_sign(self):
        self.assertAlmostEqual(trim.trim_error_pct(10.1), 1.0, delta=1e-9)
        self.assertAlmostEqual(trim.trim_error_pct(9.8), -2.0, delta=1e-9)


# ------------------------------------------------------------------------------
# Search script against a behavioural oscillator
# ------------------------------------------------------------------------------

FULL_STEP = "tran 0.1n 4u"
SHORT_STEP = "tran 0.1n 0.5u"


def run_model(base, slope, temp=27, vdd=1.2, tc=0.0, swing=1.0, tran=FULL_STEP, retry=None,
              probe="v(q)", ratio=1):
    with open(case("trim_search_model.sp")) as handle:
        text = handle.read()
    retry_line = f'set trim_retry_tran = "{retry}"' if retry else "* no rerun line"
    text = text.format(base=base, slope=slope, temp=temp, vdd=vdd, tc=tc, swing=swing,
                       tran=tran, retry=retry_line, probe=probe, ratio=ratio)
    text = text.replace("$ROOT", ROOT)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "model.sp")
        with open(path, "w") as handle:
            handle.write(text)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\n")
        result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                                capture_output=True, text=True, timeout=300)
    return trim.figures_of(result.stdout), result.returncode, result.stdout + result.stderr


class Search(unittest.TestCase):

    def test_keeps_code_when_nearer(self):
        # 15 runs at 9.93 MHz and 16 at 10.13 MHz
        figures, status, log = run_model(6.93, 0.2)
        self.assertEqual(status, 0, log)
        self.assertEqual(figures["model_code"], 15)
        self.assertAlmostEqual(figures["model_fsw_mhz"], 9.93, delta=0.01)

    def test_takes_code_above_when_nearer(self):
        # 15 runs at 9.87 MHz and 16 at 10.07 MHz
        figures, status, log = run_model(6.87, 0.2)
        self.assertEqual(status, 0, log)
        self.assertEqual(figures["model_code"], 16)
        self.assertAlmostEqual(figures["model_fsw_mhz"], 10.07, delta=0.01)

    def test_searches_at_27_c_and_1v2(self):
        # At 85 C and 1.08 V the model runs 1.29 * 0.9 times faster.
        figures, status, log = run_model(6.93, 0.2, temp=85, vdd=1.08, tc=0.005)
        self.assertEqual(status, 0, log)
        self.assertEqual(figures["model_code"], 15)
        self.assertAlmostEqual(figures["model_fsw_mhz"], 9.93, delta=0.01)
        self.assertAlmostEqual(figures["model_corner_mhz"], 9.93 * 1.29 * 0.9, delta=0.02)

    def test_oscillator_probe(self):
        # CLK runs at twice the switching frequency
        figures, status, log = run_model(6.93, 0.2, probe="v(clk)", ratio=2)
        self.assertEqual(status, 0, log)
        self.assertEqual(figures["model_code"], 15)
        self.assertAlmostEqual(figures["model_fsw_mhz"], 9.93, delta=0.01)

    def test_no_bit_kept(self):
        # every code runs above 10 MHz, so code 0 itself must be measured
        figures, status, log = run_model(10.5, 0.2)
        self.assertEqual(status, 0, log)
        self.assertEqual(figures["model_code"], 0)
        self.assertAlmostEqual(figures["model_fsw_mhz"], 10.5, delta=0.01)

    def test_every_bit_kept(self):
        figures, status, log = run_model(2.0, 0.2)
        self.assertEqual(status, 0, log)
        self.assertEqual(figures["model_code"], 31)
        self.assertAlmostEqual(figures["model_fsw_mhz"], 8.2, delta=0.01)

    def test_short_step_is_rerun(self):
        # every first run ends at 0.5 us, before the window closes at 1.2 us
        figures, status, log = run_model(6.93, 0.2, tran=SHORT_STEP, retry=FULL_STEP)
        self.assertEqual(status, 0, log)
        self.assertIn("run again", log)
        self.assertEqual(figures["model_code"], 15)

    def test_step_short_twice_stops(self):
        figures, status, log = run_model(6.93, 0.2, tran=SHORT_STEP)
        self.assertNotEqual(status, 0)
        self.assertNotIn("model_code", figures)
        self.assertIn("stopped at", log)

    def test_dead_probe_stops(self):
        figures, status, log = run_model(6.93, 0.2, swing=0.0)
        self.assertNotEqual(status, 0)
        self.assertNotIn("model_code", figures)
        self.assertIn("Error: trim search", log)


# ------------------------------------------------------------------------------
# Reference current of the run
# ------------------------------------------------------------------------------
class Reference(unittest.TestCase):

    def test_nominal_without_setting(self):
        self.assertEqual(trim.reference_current({}), 5e-6)

    def test_set_by_run(self):
        self.assertEqual(trim.reference_current({"SIGNOFF_I_REF": "2.5e-06"}), 2.5e-6)

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            trim.reference_current({"SIGNOFF_I_REF": "5u"})

    def test_negative_fails(self):
        with self.assertRaises(ValueError):
            trim.reference_current({"SIGNOFF_I_REF": "-5e-6"})


if __name__ == "__main__":
    unittest.main()
