# ------------------------------------------------------------------------------
# test_ready_supply.py: known answers for the supply step and EN level benches
# ------------------------------------------------------------------------------
import os
import unittest

from spice_figures import ROOT, run_deck

# Each bench's own stimulus and control block run on the ideal stand-in for
# the detector, with every READY from an ideal source.
STAND_IN = ".include $ROOT/tests/cases/ready_stand_in.sp"

# bench devices that need the kit's models
DROPPED = ("iref", "rref", "cref", "xmref", "xmout", "xmen", "xlp", "xln")


def bench_deck(name, vdd, sources):
    with open(os.path.join(ROOT, "benches", name)) as deck:
        lines = deck.read().splitlines()
    kept = [line for line in lines[1:] if not line.startswith(DROPPED)]
    return "\n".join([lines[0], f".param vdd={vdd}", STAND_IN] + sources + kept) + "\n"


def toggles(net, high, times_us):
    """A source on net that toggles at each time, starting low."""
    points = []
    level = 0
    for time in times_us:
        points.append(f"{time}u {level}")
        level = high - level
        points.append(f"{time + 0.001}u {level}")
    return f"v{net} {net} 0 pwl(0 0 {' '.join(points)})"


# ------------------------------------------------------------------------------
# Supply step
# ------------------------------------------------------------------------------
# VDD starts to rise at 3 us and the run ends at 5 us.
STEP_US = 3.0


def step(*times_us):
    return run_deck(bench_deck("ready_step.sp", 1.08, [toggles("ready", 1.08, times_us)]))


class ReadyStepMeasure(unittest.TestCase):

    def test_known_answer(self):
        figures, log = step(0.6, STEP_US + 0.3)
        self.assertAlmostEqual(figures["fall_us"], 0.3, delta=0.005, msg=log)

    def test_last_fall_counts(self):
        figures, log = step(0.6, STEP_US + 0.1, STEP_US + 0.12, STEP_US + 0.45)
        self.assertAlmostEqual(figures["fall_us"], 0.45, delta=0.005, msg=log)

    def test_fall_before_step_prints_nothing(self):
        figures, log = step(0.6, 2.5)
        self.assertNotIn("fall_us", figures, msg=log)

    def test_no_fall_prints_nothing(self):
        figures, log = step(0.6)
        self.assertNotIn("fall_us", figures, msg=log)

    def test_ready_back_high_prints_nothing(self):
        figures, log = step(0.6, STEP_US + 0.2, STEP_US + 1.5)
        self.assertNotIn("fall_us", figures, msg=log)

    def test_never_ready_prints_nothing(self):
        figures, log = step()
        self.assertNotIn("fall_us", figures, msg=log)


# ------------------------------------------------------------------------------
# EN level
# ------------------------------------------------------------------------------
# VOUT holds 1.93 VDD until 5 us and drops to 1.65 VDD by 6 us. The slow
# segment runs at 0.001 VDD/us from 1.78 VDD at 9.6 us, so an edge time gives
# a known VOUT.
DROP_US = 5.5


def rising(ratio):
    return 9.6 + (ratio - 1.78) / 0.001


def en_level(low_times, high_times):
    sources = [toggles("ready_low", 1.32, low_times), toggles("ready_high", 1.32, high_times)]
    return run_deck(bench_deck("ready_en_level.sp", 1.32, sources))


class ReadyEnLevelMeasure(unittest.TestCase):

    def test_known_answer(self):
        figures, log = en_level((0.6, DROP_US, rising(1.823)), (0.6, DROP_US, rising(1.82)))
        self.assertEqual(figures["low_us"], 0, msg=log)
        self.assertAlmostEqual(figures["trip_en_low_ratio"], 1.823, delta=0.0002)
        self.assertAlmostEqual(figures["trip_en_high_ratio"], 1.82, delta=0.0002)
        self.assertAlmostEqual(figures["trip_shift"], 0.003, delta=0.0002)

    def test_shift_in_either_order(self):
        figures, log = en_level((0.6, DROP_US, rising(1.81)), (0.6, DROP_US, rising(1.83)))
        self.assertAlmostEqual(figures["trip_shift"], 0.02, delta=0.0002, msg=log)

    def test_low_pulse_is_timed(self):
        figures, log = en_level((0.6, 3.0, 3.5, DROP_US, rising(1.82)), (0.6, DROP_US, rising(1.82)))
        self.assertAlmostEqual(figures["low_us"], 0.5, delta=0.01, msg=log)

    def test_late_ready_counts_from_the_window(self):
        figures, log = en_level((4.0, DROP_US, rising(1.82)), (0.6, DROP_US, rising(1.82)))
        self.assertAlmostEqual(figures["low_us"], 2.0, delta=0.01, msg=log)

    def test_never_ready_is_all_low(self):
        figures, log = en_level((rising(1.82),), (0.6, DROP_US, rising(1.82)))
        self.assertAlmostEqual(figures["low_us"], 3.0, delta=0.01, msg=log)

    def test_stuck_high_prints_no_low_time(self):
        figures, log = en_level((0.05,), (0.6, DROP_US, rising(1.82)))
        self.assertNotIn("low_us", figures, msg=log)

    def test_no_trip_in_window_prints_no_shift(self):
        figures, log = en_level((0.6, DROP_US), (0.6, DROP_US, rising(1.82)))
        self.assertNotIn("trip_en_low_ratio", figures, msg=log)
        self.assertNotIn("trip_shift", figures)
        self.assertAlmostEqual(figures["trip_en_high_ratio"], 1.82, delta=0.0002)

    def test_chatter_prints_no_shift(self):
        rise = rising(1.82)
        figures, log = en_level((0.6, DROP_US, rise), (0.6, DROP_US, rise, rise + 0.5, rise + 1.0))
        self.assertNotIn("trip_en_high_ratio", figures, msg=log)
        self.assertNotIn("trip_shift", figures)


# ------------------------------------------------------------------------------
# EN switching point
# ------------------------------------------------------------------------------
BUFFER = ".include $ROOT/tests/cases/ready_en_buffer_stand_in.sp"


def threshold(switch_ratio, polarity=1, swing=1.0, vdd=1.2):
    with open(os.path.join(ROOT, "benches", "ready_en_threshold.sp")) as deck:
        lines = deck.read().splitlines()
    kept = [line for line in lines[1:] if not line.startswith(DROPPED)]
    parameters = f".param vdd={vdd} switch_ratio={switch_ratio} polarity={polarity} swing={swing}"
    return run_deck("\n".join([lines[0], parameters, BUFFER] + kept) + "\n")


class ReadyEnThresholdMeasure(unittest.TestCase):

    def test_known_answer(self):
        figures, log = threshold(0.45)
        self.assertAlmostEqual(figures["en_switch_ratio"], 0.45, delta=0.002, msg=log)
        self.assertAlmostEqual(figures["rail_at_vih_ratio"], 1.0, delta=0.001)
        self.assertAlmostEqual(figures["rail_at_vil_ratio"], 0.0, delta=0.001)

    def test_high_switching_point(self):
        figures, log = threshold(0.62, vdd=1.32)
        self.assertAlmostEqual(figures["en_switch_ratio"], 0.62, delta=0.002, msg=log)

    def test_switching_point_above_vih_reads_low(self):
        figures, log = threshold(0.8)
        self.assertAlmostEqual(figures["rail_at_vih_ratio"], 0.0, delta=0.001, msg=log)

    def test_switching_point_below_vil_reads_high(self):
        figures, log = threshold(0.2)
        self.assertAlmostEqual(figures["rail_at_vil_ratio"], 1.0, delta=0.001, msg=log)

    def test_inverted_buffer_prints_nothing(self):
        figures, log = threshold(0.45, polarity=-1)
        self.assertNotIn("en_switch_ratio", figures, msg=log)
        self.assertNotIn("rail_at_vih_ratio", figures)

    def test_short_swing_prints_nothing(self):
        figures, log = threshold(0.45, swing=0.9)
        self.assertNotIn("en_switch_ratio", figures, msg=log)
        self.assertNotIn("rail_at_vil_ratio", figures)


if __name__ == "__main__":
    unittest.main()
