# ------------------------------------------------------------------------------
# test_ready.py: known answers for the ready bench's measurements
# ------------------------------------------------------------------------------
import os
import unittest

from spice_figures import ROOT, run_deck

# The bench's own stimulus and control block run on a stand-in for the
# detector, with READY and the tap voltages from ideal sources. The slow
# segments run at 0.001 VDD/us from 1.78 VDD (4.1 us) and from 1.86 VDD
# (115.7 us), so an edge time gives a known VOUT.

STAND_IN = ".include $ROOT/tests/cases/ready_stand_in.sp"

# bench devices that need the kit's models
DROPPED = ("iref", "rref", "cref", "xmref", "xmout", "xmen", "xlp", "xln")


def bench_deck(edges):
    with open(os.path.join(ROOT, "benches", "ready.sp")) as deck:
        lines = deck.read().splitlines()
    kept = [line for line in lines[1:] if not line.startswith(DROPPED)]
    return "\n".join([lines[0], ".param vdd=1.2", STAND_IN, f"vready ready 0 pwl(0 0 {edges})"] + kept) + "\n"


def ready(*times_us):
    """READY toggles at each time, starting low."""
    points = []
    level = 0
    for time in times_us:
        points.append(f"{time}u {level}")
        level = 1.2 - level
        points.append(f"{time + 0.001}u {level}")
    return run_deck(bench_deck(" ".join(points)))


def vout_rising(ratio):
    return 4.1 + (ratio - 1.78) / 0.001


def vout_falling(ratio):
    return 115.7 + (1.86 - ratio) / 0.001


class ReadyMeasure(unittest.TestCase):

    def test_known_answer(self):
        figures, log = ready(vout_rising(1.82), vout_falling(1.80))
        self.assertAlmostEqual(figures["trip_ratio"], 1.82, delta=0.0005, msg=log)
        self.assertAlmostEqual(figures["trip_fall_ratio"], 1.80, delta=0.0005)
        self.assertAlmostEqual(figures["hysteresis_mv"], 24.0, delta=0.8)
        # 0.3 mV of 2.184 V and 0.6 mV of 1.2 V
        self.assertAlmostEqual(figures["switch_share_out_pct"], 0.01374, delta=0.0005)
        self.assertAlmostEqual(figures["switch_share_ref_pct"], 0.05, delta=0.0005)
        self.assertAlmostEqual(figures["idd_ua"], 3.5, delta=0.01)

    def test_edges_not_swapped(self):
        figures, log = ready(vout_rising(1.85), vout_falling(1.77))
        self.assertAlmostEqual(figures["trip_ratio"], 1.85, delta=0.0005, msg=log)
        self.assertAlmostEqual(figures["trip_fall_ratio"], 1.77, delta=0.0005)
        self.assertAlmostEqual(figures["hysteresis_mv"], 96.0, delta=0.8)

    def test_rise_on_fast_segment_prints_no_rising_trip(self):
        figures, log = ready(3.0, vout_falling(1.80))
        self.assertNotIn("trip_ratio", figures, msg=log)
        self.assertNotIn("hysteresis_mv", figures)
        self.assertNotIn("switch_share_out_pct", figures)
        self.assertAlmostEqual(figures["trip_fall_ratio"], 1.80, delta=0.0005)

    def test_fall_after_window_prints_no_falling_trip(self):
        figures, log = ready(vout_rising(1.82), 227.0)
        self.assertAlmostEqual(figures["trip_ratio"], 1.82, delta=0.0005, msg=log)
        self.assertNotIn("trip_fall_ratio", figures)
        self.assertNotIn("hysteresis_mv", figures)

    def test_chatter_prints_no_trip(self):
        rise = vout_rising(1.82)
        figures, log = ready(rise, rise + 0.5, rise + 1.0, vout_falling(1.80))
        self.assertNotIn("trip_ratio", figures, msg=log)
        self.assertNotIn("trip_fall_ratio", figures)

    def test_no_ready_prints_no_trip(self):
        figures, log = ready()
        self.assertNotIn("trip_ratio", figures, msg=log)
        self.assertNotIn("trip_fall_ratio", figures)
        self.assertNotIn("switch_share_out_pct", figures)


if __name__ == "__main__":
    unittest.main()
