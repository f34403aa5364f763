# ------------------------------------------------------------------------------
# test_phase_measure.py: known answers for the phase bench's figures
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import phase_measure  # noqa: E402

NS = 1e-9
RAMP = 0.1 * NS
SCRIPT = os.path.join(ROOT, "benches", "phase_measure.py")


def run(path):
    result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# ------------------------------------------------------------------------------
# Waveforms in memory
# ------------------------------------------------------------------------------
# Each signal toggles at the given times in ns, from low, with 0.1 ns ramps
# centred on each time, so every crossing of 0.6 V is known exactly.
Q_EDGES = [30, 80, 130, 180, 230, 280]
CLEAN = {
    "en": [20],
    "q": Q_EDGES,
    "p1": [32, 78, 133, 178, 233, 278],
    "p2": [82, 128, 182, 228],
    "s1": [35, 76, 136, 176, 236, 276],
    "s2": [84, 125, 184, 225],
}


def waves(**changes):
    edges = dict(CLEAN, **changes)
    grid = sorted({0.0, 300 * NS} | {t * NS + shift for times in edges.values()
                                     for t in times for shift in (-RAMP / 2, RAMP / 2)})
    found = {"time": grid, "vdut": [1.2] * len(grid)}
    for name, times in edges.items():
        values = []
        for moment in grid:
            level = 0.0
            for index, edge in enumerate(times):
                share = min(1.0, max(0.0, (moment - edge * NS) / RAMP + 0.5))
                level += share if index % 2 == 0 else -share
            values.append(1.2 * level)
        found[name] = values
    return found


# ------------------------------------------------------------------------------
# Known answers from the case files
# ------------------------------------------------------------------------------
# phase_clean.txt holds the edges of CLEAN. phase_glitch.txt adds a P2 pulse
# from 22 to 33 ns, an S2 pulse from 24 to 25 ns, both before the first Q edge
# at 30 ns, and an S1 pulse from 79 to 80.5 ns after P1 has fallen at 78 ns.

class KnownAnswer(unittest.TestCase):

    def test_clean(self):
        status, figures = run(os.path.join(CASES, "phase_clean.txt"))
        self.assertEqual(status, 0)
        self.assertEqual(figures["overlap_ns"], 0)
        self.assertEqual(figures["early_crossings"], 0)
        self.assertEqual(figures["window_ns"], 0)
        # P1 falls at 78, P2 rises at 82; P2 falls at 128, P1 rises at 133
        self.assertAlmostEqual(figures["plate_gap_ns"], 4.0, delta=0.01)
        # S1 starts 3 ns into P1 and ends 2 ns before it
        self.assertAlmostEqual(figures["window_inset_ns"], 2.0, delta=0.01)
        self.assertAlmostEqual(figures["gap_ns"], 2.0, delta=0.01)

    def test_glitch(self):
        status, figures = run(os.path.join(CASES, "phase_glitch.txt"))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["overlap_ns"], 1.0, delta=0.01)
        self.assertEqual(figures["early_crossings"], 3)
        self.assertAlmostEqual(figures["window_ns"], 1.5, delta=0.01)
        self.assertAlmostEqual(figures["plate_gap_ns"], -1.0, delta=0.01)
        self.assertAlmostEqual(figures["window_inset_ns"], -1.5, delta=0.01)

    def test_same_answer_in_memory(self):
        figures = phase_measure.figures(waves())
        self.assertAlmostEqual(figures["plate_gap_ns"], 4.0, delta=0.01)
        self.assertAlmostEqual(figures["window_inset_ns"], 2.0, delta=0.01)


# ------------------------------------------------------------------------------
# Worst of two in both orders
# ------------------------------------------------------------------------------
class Worst(unittest.TestCase):

    def test_overlap_of_plates_or_windows(self):
        # P overlap of 2 ns (P2 until 34), S overlap of 0.5 ns (S2 until 35.5)
        plates = phase_measure.figures(waves(p2=[24, 34] + CLEAN["p2"], s2=[25, 35.5] + CLEAN["s2"]))
        self.assertAlmostEqual(plates["overlap_ns"], 2.0, delta=0.01)
        # P overlap of 0.5 ns (P2 until 32.5), S overlap of 1 ns (S2 until 36)
        windows = phase_measure.figures(waves(p2=[24, 32.5] + CLEAN["p2"], s2=[25, 36] + CLEAN["s2"]))
        self.assertAlmostEqual(windows["overlap_ns"], 1.0, delta=0.01)

    def test_window_outside_either_plate(self):
        first = phase_measure.figures(waves(s1=CLEAN["s1"][:2] + [79, 80.5] + CLEAN["s1"][2:],
                                            s2=CLEAN["s2"][:2] + [129, 129.7] + CLEAN["s2"][2:]))
        self.assertAlmostEqual(first["window_ns"], 1.5, delta=0.01)
        second = phase_measure.figures(waves(s1=CLEAN["s1"][:2] + [79, 79.7] + CLEAN["s1"][2:],
                                             s2=CLEAN["s2"][:2] + [129, 130.5] + CLEAN["s2"][2:]))
        self.assertAlmostEqual(second["window_ns"], 1.5, delta=0.01)

    def test_gap_takes_the_smaller(self):
        # plate gap 1 ns (P2 from 79), insets 2 ns
        plate = phase_measure.figures(waves(p2=[79, 128, 182, 228], s2=[81, 125, 184, 225]))
        self.assertAlmostEqual(plate["gap_ns"], 1.0, delta=0.01)
        # plate gap 4 ns, inset 1.5 ns at the end of S2's second window
        inset = phase_measure.figures(waves(s2=[84, 125, 184, 226.5]))
        self.assertAlmostEqual(inset["gap_ns"], 1.5, delta=0.01)

    def test_plate_gap_in_either_direction(self):
        # P1 falls at 78, P2 rises at 79.5; the other gaps are 4 and 5 ns
        rising_p2 = phase_measure.figures(waves(p2=[79.5, 128, 182, 228]))
        self.assertAlmostEqual(rising_p2["plate_gap_ns"], 1.5, delta=0.01)
        # P2 falls at 128, P1 rises at 129
        rising_p1 = phase_measure.figures(waves(p1=[32, 78, 129, 178, 233, 278]))
        self.assertAlmostEqual(rising_p1["plate_gap_ns"], 1.0, delta=0.01)

    def test_inset_of_either_window_at_either_end(self):
        # S1 ends 1.4 ns before P1 falls, S2 starts 1.1 ns after P2 rises
        start = phase_measure.figures(waves(s1=[35, 76.6, 136, 176, 236, 276],
                                            s2=[83.1, 125, 184, 225]))
        self.assertAlmostEqual(start["window_inset_ns"], 1.1, delta=0.01)
        # S1 ends 0.9 ns before P1 falls, S2 starts 1.4 ns after P2 rises
        end = phase_measure.figures(waves(s1=[35, 77.1, 136, 176, 236, 276],
                                          s2=[83.4, 125, 184, 225]))
        self.assertAlmostEqual(end["window_inset_ns"], 0.9, delta=0.01)
        # S1 starts 1.2 ns after P1 rises
        first = phase_measure.figures(waves(s1=[33.2, 76, 136, 176, 236, 276]))
        self.assertAlmostEqual(first["window_inset_ns"], 1.2, delta=0.01)

    def test_early_crossings_of_any_phase(self):
        for name in ("p1", "p2", "s1", "s2"):
            figures = phase_measure.figures(waves(**{name: [25, 26] + CLEAN[name]}))
            self.assertEqual(figures["early_crossings"], 2, msg=name)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
class BadInput(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def clean_lines(self):
        with open(os.path.join(CASES, "phase_clean.txt")) as handle:
            return handle.read().splitlines()

    def assertFails(self, path):
        status, figures = run(path)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_missing_file(self):
        self.assertFails(os.path.join(CASES, "no_such_phase_file.txt"))

    def test_missing_column(self):
        lines = self.clean_lines()
        header = lines[0].replace("v(s2)", "v(s3)")
        self.assertFails(self.write("\n".join([header] + lines[1:]) + "\n"))

    def test_garbled_number(self):
        lines = self.clean_lines()
        lines[5] = lines[5].replace("e", "x", 1)
        self.assertFails(self.write("\n".join(lines) + "\n"))

    def test_short_line(self):
        lines = self.clean_lines()
        lines[5] = " ".join(lines[5].split()[:-1])
        self.assertFails(self.write("\n".join(lines) + "\n"))

    def test_empty(self):
        self.assertFails(self.write(""))

    def test_no_enable(self):
        with self.assertRaises(phase_measure.MeasureError):
            phase_measure.figures(waves(en=[]))

    def test_no_q_edge_after_enable(self):
        with self.assertRaises(phase_measure.MeasureError):
            phase_measure.figures(waves(en=[290]))

    def test_no_supply(self):
        found = waves()
        found["vdut"] = [0.0] * len(found["time"])
        with self.assertRaises(phase_measure.MeasureError):
            phase_measure.figures(found)

    def test_phases_that_never_move(self):
        with self.assertRaises(phase_measure.MeasureError):
            phase_measure.figures(waves(p1=[], s1=[]))


if __name__ == "__main__":
    unittest.main()
