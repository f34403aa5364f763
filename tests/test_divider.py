# ------------------------------------------------------------------------------
# test_divider.py: known answers for the divider bench's duty cycle
# ------------------------------------------------------------------------------
import os
import unittest

from spice_figures import FIGURE, ROOT, run_deck

# The bench's own stimulus and control block run on a stand-in for the
# divider, with CLK, Q and QB from ideal sources. Q rises at 120 ns and every
# 100 ns after, as on the first clock edge after EN, and each edge takes
# 0.1 ns, so it crosses half the supply 50 ps after its nominal time.

STAND_IN = ".include $ROOT/tests/cases/divider_stand_in.sp"
CLOCK = "vtestclk clk 0 pulse(0 1.2 20n 1n 1n 24n 50n)"

# bench devices that need the kit's models, and the bench's clock buffer
DROPPED = ("xc1p", "xc1n", "xc2p", "xc2n", "xlqp", "xlqn", "xlqbp", "xlqbn", "xwq", "xwqb")


def toggles(start, times_ns):
    """PWL points of a signal that starts at level start and toggles at each time."""
    points = ["0 " + str(start)]
    level = start
    for time in times_ns:
        points.append(f"{time}n {level}")
        level = 1.2 - level
        points.append(f"{time + 0.1}n {level}")
    return " ".join(points)


def bench_deck(q_times, qb_times, q_start=0):
    with open(os.path.join(ROOT, "benches", "divider.sp")) as deck:
        lines = deck.read().splitlines()
    kept = [line for line in lines[1:] if not line.startswith(DROPPED)]
    sources = [CLOCK,
               f"vtestq q 0 pwl({toggles(q_start, q_times)})",
               f"vtestqb qb 0 pwl({toggles(1.2, qb_times)})"]
    return "\n".join([lines[0], ".param vdd=1.2", STAND_IN] + sources + kept) + "\n"


def run(q_times, qb_times, q_start=0):
    """Every value that the deck printed under each name, in order."""
    _, log = run_deck(bench_deck(q_times, qb_times, q_start))
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and not line.lstrip().startswith(("i(", "v(")):
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values, log


def outputs(high_ns, skew_ns=0.0, qb_low_ns=None, changed=None):
    """Edges of Q and QB over nine periods from 120 ns. Q is high for high_ns
    of each period unless changed gives another time for a period (1 to 9).
    QB falls skew_ns after each rise of Q and rises qb_low_ns later, by
    default skew_ns after Q falls."""
    changed = changed or {}
    q_times, qb_times = [], []
    for period in range(1, 10):
        rise = 120 + 100 * (period - 1)
        high = changed.get(period, high_ns)
        q_times += [rise, rise + high]
        low = high if qb_low_ns is None else qb_low_ns
        qb_times += [rise + skew_ns, rise + skew_ns + low]
    return q_times, qb_times


class DividerMeasure(unittest.TestCase):

    def test_known_answer(self):
        values, log = run(*outputs(52.0, skew_ns=0.3, qb_low_ns=51.0))
        self.assertEqual(len(values.get("q_duty_pct", [])), 7, msg=log)
        for duty in values["q_duty_pct"]:
            self.assertAlmostEqual(duty, 52.0, delta=0.01)
        # QB is low for 51 ns of each 100 ns period
        for duty in values["qb_duty_pct"]:
            self.assertAlmostEqual(duty, 49.0, delta=0.01)
        for period in values["q_period_ns"]:
            self.assertAlmostEqual(period, 100.0, delta=0.01)
        for skew in values["skew_ps"]:
            self.assertAlmostEqual(skew, 300.0, delta=1.0)
        self.assertAlmostEqual(values["idd_ua"][-1], 3.0, delta=0.01)

    def test_edges_not_swapped(self):
        values, log = run(*outputs(47.0, qb_low_ns=53.5))
        self.assertEqual(len(values.get("q_duty_pct", [])), 7, msg=log)
        for duty in values["q_duty_pct"]:
            self.assertAlmostEqual(duty, 47.0, delta=0.01)
        for duty in values["qb_duty_pct"]:
            self.assertAlmostEqual(duty, 46.5, delta=0.01)

    def test_each_period_read_on_its_own(self):
        # a short period 3 before a long period 6, then the other way round
        for short, long in ((3, 6), (6, 3)):
            values, log = run(*outputs(50.0, changed={short: 45.0, long: 58.0}))
            duties = values.get("q_duty_pct", [])
            self.assertEqual(len(duties), 7, msg=log)
            self.assertAlmostEqual(duties[short - 2], 45.0, delta=0.01)
            self.assertAlmostEqual(duties[long - 2], 58.0, delta=0.01)
            self.assertAlmostEqual(min(duties), 45.0, delta=0.01)
            self.assertAlmostEqual(max(duties), 58.0, delta=0.01)

    def test_first_period_left_out(self):
        values, log = run(*outputs(50.0, changed={1: 70.0}))
        for duty in values.get("q_duty_pct", [None]):
            self.assertAlmostEqual(duty, 50.0, delta=0.01, msg=log)

    def test_missing_edge_prints_no_duty(self):
        q_times, qb_times = outputs(50.0)
        del q_times[9]
        values, log = run(q_times, qb_times)
        self.assertNotIn("q_duty_pct", values, msg=log)

    def test_extra_edges_print_no_duty(self):
        q_times, qb_times = outputs(50.0)
        q_times = sorted(q_times + [445.0, 446.0])
        values, log = run(q_times, qb_times)
        self.assertNotIn("q_duty_pct", values, msg=log)
        self.assertNotIn("qb_duty_pct", values)

    def test_stuck_output_prints_no_duty(self):
        values, log = run([], outputs(50.0)[1])
        self.assertNotIn("q_duty_pct", values, msg=log)
        values, log = run(outputs(50.0)[0], [])
        self.assertNotIn("q_duty_pct", values, msg=log)

    def test_inverted_output_prints_no_duty(self):
        values, log = run(*outputs(50.0), q_start=1.2)
        self.assertNotIn("q_duty_pct", values, msg=log)


if __name__ == "__main__":
    unittest.main()
