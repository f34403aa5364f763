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


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
class Fits(unittest.TestCase):

    def test_output_line(self):
        v0, rout = model.output_line(2.35, 50e-6, 2.25, 150e-6)
        self.assertAlmostEqual(rout, 1000.0, delta=0.01)
        self.assertAlmostEqual(v0, 2.40, delta=1e-6)

    def test_output_line_either_order(self):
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

    def test_supply_line(self):
        gain, offset = model.supply_line(1.08, 2.10, 1.32, 2.58)
        self.assertAlmostEqual(gain, 2.0, delta=1e-9)
        self.assertAlmostEqual(offset, 0.06, delta=1e-9)
        self.assertEqual(model.supply_line(1.32, 2.58, 1.08, 2.10), (gain, offset))

    def test_supply_line_falling_fails(self):
        with self.assertRaises(ValueError):
            model.supply_line(1.08, 2.58, 1.32, 2.10)
        with self.assertRaises(ValueError):
            model.supply_line(1.2, 2.3, 1.2, 2.4)

    def test_switching_limit(self):
        self.assertAlmostEqual(model.switching_limit(10e6, 75e-12), 666.667, delta=0.01)
        self.assertAlmostEqual(model.switching_limit(5e6, 75e-12), 1333.33, delta=0.01)

    def test_ripple_factor(self):
        self.assertAlmostEqual(model.ripple_factor(0.030, 150e-6, 10e6), 0.4, delta=1e-9)
        self.assertAlmostEqual(model.ripple_factor(0.030, 150e-6, 20e6), 0.8, delta=1e-9)
        with self.assertRaises(ValueError):
            model.ripple_factor(0.030, 0.0, 10e6)


def core_points(order=(0, 1, 2, 3)):
    """V0 = 2 VDD - 0.05, Rout 800 ohm at 1.08 V and 700 ohm at 1.32 V."""
    points = []
    for supply, rout, ripple in ((1.08, 800.0, 0.036), (1.32, 700.0, 0.024)):
        for load in (50e-6, 150e-6):
            points.append({"vdd": supply, "i": load, "v": 2 * supply - 0.05 - load * rout,
                           "ripple": ripple * load / 150e-6})
    return [points[k] for k in order]


class CoreFit(unittest.TestCase):

    def test_known_fit(self):
        core, fit = model.core_fit(core_points(), 10e6, 75e-12)
        self.assertAlmostEqual(core["SUPPLY_GAIN"], 2.0, delta=1e-9)
        self.assertAlmostEqual(core["SUPPLY_OFFSET_V"], 0.05, delta=1e-9)
        self.assertAlmostEqual(fit[1.08]["rout"], 800.0, delta=1e-6)
        self.assertAlmostEqual(fit[1.32]["rout"], 700.0, delta=1e-6)
        self.assertAlmostEqual(core["RSW_LOW_OHM"], 800.0 - 666.667, delta=0.01)
        self.assertAlmostEqual(core["RSW_HIGH_OHM"], 700.0 - 666.667, delta=0.01)
        self.assertAlmostEqual(core["RIPPLE_FACTOR"], 0.4, delta=1e-9)
        self.assertEqual(core["CFLY_F"], 75e-12)

    def test_either_order(self):
        first, _ = model.core_fit(core_points(), 10e6, 75e-12)
        second, _ = model.core_fit(core_points((3, 2, 1, 0)), 10e6, 75e-12)
        third, _ = model.core_fit(core_points((1, 0, 3, 2)), 10e6, 75e-12)
        for name, value in first.items():
            self.assertAlmostEqual(second[name], value, delta=1e-9)
            self.assertAlmostEqual(third[name], value, delta=1e-9)

    def test_missing_point_fails(self):
        with self.assertRaises(ValueError):
            model.core_fit(core_points()[:3], 10e6, 75e-12)

    def test_wrong_supply_fails(self):
        points = core_points()
        points[3]["vdd"] = 1.2
        with self.assertRaises(ValueError):
            model.core_fit(points, 10e6, 75e-12)


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------
class Windows(unittest.TestCase):

    def test_mean_of_ramp(self):
        times = [0.0, 1.0, 2.0]
        values = [0.0, 1.0, 2.0]
        self.assertAlmostEqual(model.window_mean(times, values, 0.5, 1.5), 1.0, delta=1e-9)
        self.assertAlmostEqual(model.window_mean(times, values, 0.0, 0.5), 0.25, delta=1e-9)

    def test_window_outside_fails(self):
        with self.assertRaises(ValueError):
            model.window_mean([0.0, 1.0], [0.0, 1.0], 0.5, 1.5)

    def test_span(self):
        times = [0.0, 1.0, 2.0, 3.0]
        values = [1.0, 1.3, 0.9, 5.0]
        self.assertAlmostEqual(model.window_span(times, values, 0.0, 2.5), 0.4, delta=1e-9)
        self.assertAlmostEqual(model.window_span(times, values, 0.0, 2.0), 0.3, delta=1e-9)

    def test_last_edges(self):
        edges = [0.0, 1.0, 2.0, 3.0, 4.0]
        self.assertEqual(model.last_edges(edges, 3.5, 2), [1.0, 2.0, 3.0])
        self.assertEqual(model.last_edges(edges, 4.0, 4), edges)
        with self.assertRaises(ValueError):
            model.last_edges(edges, 1.5, 2)
        with self.assertRaises(ValueError):
            model.last_edges(edges, 3.5, 2, earliest=1.5)

    def test_period_edges(self):
        edges = model.period_edges(0.2e-6, 100e-9, 0.55e-6)
        self.assertEqual(len(edges), 4)
        self.assertAlmostEqual(edges[-1], 0.5e-6, delta=1e-15)

    def test_settled_mean_of_sawtooth(self):
        # 2.3 V mean, 20 mV sawtooth at twice a 10 MHz switching frequency
        times = [k * 1e-9 for k in range(401)]
        values = [2.3 + 0.02 * (0.5 - (k % 50) / 50) + 0.0002 for k in range(401)]
        mean = model.settled_mean(times, values, [100e-9, 200e-9, 300e-9])
        self.assertAlmostEqual(mean, 2.3 + 0.0002 + 0.0002, delta=0.1e-3)

    def test_unsettled_fails_either_way(self):
        times = [k * 1e-9 for k in range(401)]
        rising = [2.3 - 0.1 * math.exp(-t / 100e-9) for t in times]
        falling = [2.3 + 0.1 * math.exp(-t / 100e-9) for t in times]
        for values in (rising, falling):
            with self.assertRaises(ValueError):
                model.settled_mean(times, values, [100e-9, 200e-9, 300e-9])
            self.assertAlmostEqual(model.settled_mean(times, values, [0.2e-6, 0.3e-6, 0.4e-6],
                                                      limit_mv=100.0), 2.3, delta=0.02)

    def test_settle_limit(self):
        # halves of 100 ns on a ramp of 1.5 or 3 mV per 100 ns
        times = [k * 1e-9 for k in range(401)]
        for slope, settled in ((1.5e-3, True), (3e-3, False), (-3e-3, False)):
            values = [2.3 + slope * t / 100e-9 for t in times]
            if settled:
                model.settled_mean(times, values, [100e-9, 200e-9, 300e-9])
            else:
                with self.assertRaises(ValueError):
                    model.settled_mean(times, values, [100e-9, 200e-9, 300e-9])

    def test_odd_periods_fail(self):
        times = [k * 1e-9 for k in range(401)]
        with self.assertRaises(ValueError):
            model.settled_mean(times, [1.0] * 401, [100e-9, 200e-9, 300e-9, 400e-9])

    def test_first_rise_not_fall(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [1.0, 0.0, 0.0, 1.0, 1.0]
        self.assertAlmostEqual(model.first_rise(times, values, 0.5), 2.5, delta=1e-9)

    def test_no_rise_fails(self):
        with self.assertRaises(ValueError):
            model.first_rise([0.0, 1.0], [1.0, 0.0], 0.5)


# ------------------------------------------------------------------------------
# Core run
# ------------------------------------------------------------------------------
def synthetic_core(period=100e-9, levels=(2.10, 2.00, 2.55, 2.65), cfly=75e-12):
    """Core run of known settled levels with a sawtooth at twice the switching
    frequency, and the flying-capacitor ramp's current."""
    step = 1e-9
    columns = {name: [] for name in ("time",) + model.CORE_COLUMNS}
    slope = model.SUPPLY_LOW_V / model.CFLY_RAMP_S
    for k in range(int(round(model.CORE_STOP_S / step)) + 1):
        t = k * step
        for (supply, load, start, stop), level in zip(model.CORE_SEGMENTS, levels):
            if t <= stop:
                break
        phase = ((t - model.CORE_PHASES_S) % (period / 2)) / (period / 2)
        ripple = 0.03 * load / 150e-6
        columns["time"].append(t)
        columns["v(vout)"].append(level + ripple * (0.5 - phase))
        columns["i(vload)"].append(load)
        columns["i(vcfly)"].append(-cfly * slope if t < model.CFLY_RAMP_S else 0.0)
    return columns


class Core(unittest.TestCase):

    def test_known_windows(self):
        points = model.core_windows(synthetic_core(), 100e-9)
        self.assertEqual([p["vdd"] for p in points], [1.08, 1.08, 1.32, 1.32])
        for point, level, load in zip(points, (2.10, 2.00, 2.55, 2.65),
                                      (50e-6, 150e-6, 150e-6, 50e-6)):
            self.assertAlmostEqual(point["v"], level, delta=0.5e-3)
            self.assertAlmostEqual(point["i"], load, delta=1e-9)
            self.assertAlmostEqual(point["ripple"], 0.03 * load / 150e-6, delta=1.5e-3)

    def test_ramp_capacitance(self):
        columns = synthetic_core(cfly=67.5e-12)
        slope = model.SUPPLY_LOW_V / model.CFLY_RAMP_S
        self.assertAlmostEqual(model.ramp_capacitance(columns, slope), 67.5e-12, delta=0.01e-12)
        self.assertAlmostEqual(model.ramp_capacitance(columns, 2 * slope), 33.75e-12, delta=0.01e-12)

    def test_no_ramp_current_fails(self):
        columns = synthetic_core()
        columns["i(vcfly)"] = [0.0] * len(columns["time"])
        with self.assertRaises(ValueError):
            model.ramp_capacitance(columns, model.SUPPLY_LOW_V / model.CFLY_RAMP_S)

    def test_deck(self):
        deck = model.core_deck("h.lib", "n.spice", ROOT, 101e-9, ["l=75u w=75u"] * 9)
        self.assertIn("pulse(0 1.32 2.2e-07 1n 1n 4.75e-08 1.01e-07)", deck)
        self.assertIn("pulse(0 1.32 2.725e-07 1n 1n 4.35e-08 1.01e-07)", deck)
        self.assertIn("xcfly9 cfly_probe 0 cap_cmim l=75u w=75u", deck)
        self.assertNotIn("xcfly10", deck)
        self.assertIn(f".include {ROOT}/benches/phase_drivers.inc", deck)
        self.assertIn("pwl(0 0 1e-07 1.08 2.3e-06 1.08 2.4e-06 1.32)", deck)
        with self.assertRaises(ValueError):
            model.core_deck("h.lib", "n.spice", ROOT, 50e-6, ["l=75u w=75u"])


class FlyingCapacitor(unittest.TestCase):

    def test_spice_number(self):
        self.assertAlmostEqual(model.spice_number("75u"), 75e-6, delta=1e-15)
        self.assertAlmostEqual(model.spice_number("75e-6"), 75e-6, delta=1e-15)
        self.assertAlmostEqual(model.spice_number("1Meg"), 1e6, delta=1e-6)
        self.assertAlmostEqual(model.spice_number("2m"), 2e-3, delta=1e-12)
        with self.assertRaises(ValueError):
            model.spice_number("75x")

    def test_units_of_each_plate(self):
        sizes = model.flying_capacitor(read_case("model_core_netlist.spice"))
        self.assertEqual(sizes, ["l=75u w=75u", "w=75e-6 l=75e-6 m=1", "l=75u w=75u"])
        _, area = model.flying_units(read_case("model_core_netlist.spice"), "top2", "bottom2")
        self.assertAlmostEqual(area, 3 * 75e-6 * 75e-6, delta=1e-15)

    def test_unequal_plates_fail(self):
        with self.assertRaises(ValueError):
            model.flying_capacitor(read_case("model_core_netlist_unequal.spice"))

    def test_garbled_unit_fails(self):
        with self.assertRaises(ValueError):
            model.flying_capacitor(read_case("model_core_netlist_garbled.spice"))

    def test_no_core_fails(self):
        with self.assertRaises(ValueError):
            model.flying_capacitor(".subckt other A B\nX1 top1 bottom1 cap_cmim l=1u w=1u\n.ends\n")


# ------------------------------------------------------------------------------
# Clock chain run
# ------------------------------------------------------------------------------
def start_columns(first_p1, first_p2):
    columns = {"time": [], "v(en)": [], "v(p1)": [], "v(p2)": []}
    for k in range(301):
        t = k * 1e-9
        columns["time"].append(t)
        columns["v(en)"].append(1.2 if t >= 10e-9 else 0.0)
        columns["v(p1)"].append(1.2 if first_p1 is not None and t >= first_p1 else 0.0)
        columns["v(p2)"].append(1.2 if first_p2 is not None and t >= first_p2 else 0.0)
    return columns


class StartDelay(unittest.TestCase):

    def test_first_of_either_phase(self):
        self.assertAlmostEqual(model.start_delay(start_columns(110e-9, 60e-9), 1.2), 50e-9,
                               delta=1e-9)
        self.assertAlmostEqual(model.start_delay(start_columns(60e-9, 110e-9), 1.2), 50e-9,
                               delta=1e-9)
        self.assertAlmostEqual(model.start_delay(start_columns(None, 80e-9), 1.2), 70e-9,
                               delta=1e-9)

    def test_glitch_passed_over(self):
        columns = start_columns(12.4e-9, None)
        columns["v(p2)"] = [1.2 if 11e-9 <= t < 12.4e-9 or 13e-9 <= t < 13.6e-9 else 0.0
                            for t in columns["time"]]
        self.assertAlmostEqual(model.start_delay(columns, 1.2), 2.4e-9, delta=1e-9)
        columns["v(p1)"] = [0.0] * len(columns["time"])
        with self.assertRaises(ValueError):
            model.start_delay(columns, 1.2)

    def test_first_pulse(self):
        times = [k * 1e-9 for k in range(100)]
        values = [1.0 if 20 <= k < 25 or 40 <= k < 70 else 0.0 for k in range(100)]
        self.assertAlmostEqual(model.first_pulse(times, values, 0.5, 0.0, 10e-9), 39.5e-9,
                               delta=1e-12)
        self.assertAlmostEqual(model.first_pulse(times, values, 0.5, 0.0, 4e-9), 19.5e-9,
                               delta=1e-12)
        with self.assertRaises(ValueError):
            model.first_pulse(times, values, 0.5, 0.0, 40e-9)

    def test_no_phase_fails(self):
        with self.assertRaises(ValueError):
            model.start_delay(start_columns(None, None), 1.2)

    def test_clock_deck_runs_start_after_corner(self):
        deck = model.clock_deck("h.lib", "n.spice", ROOT)
        self.assertIn("trim_search.ctl", deck)
        self.assertLess(deck.index("corner_pass"), deck.index("wrdata start.txt"))
        self.assertTrue(deck.endswith(".endc\n.end\n"))


# ------------------------------------------------------------------------------
# Whole-circuit run
# ------------------------------------------------------------------------------
def synthetic_step(vdd=1.2, far=1.08, corner_level=2.30, far_level=2.05, t_ready=0.6e-6):
    """Whole-circuit run of known levels either side of the step, Q at 10 MHz."""
    step = 0.5e-9
    columns = {name: [] for name in ("time",) + model.WAVE_COLUMNS}
    for k in range(int(round(model.T_STOP_S / step)) + 1):
        t = k * step
        supply = vdd if t < model.T_STEP_S else far
        if t < model.T_ENABLE_S:
            level = 0.0
        elif t < model.T_STEP_S:
            level = corner_level * (1 - math.exp(-(t - model.T_ENABLE_S) / 70e-9))
        else:
            level = far_level + (corner_level - far_level) * math.exp(-(t - model.T_STEP_S) / 70e-9)
        saw = 0.02 * (0.5 - (t % 50e-9) / 50e-9) if t > model.T_ENABLE_S else 0.0
        vout = level + saw
        columns["time"].append(t)
        columns["v(vout)"].append(vout)
        columns["i(vload)"].append(105e-6)
        columns["v(en)"].append(vdd if t >= model.T_ENABLE_S else 0.0)
        columns["v(ready)"].append(vdd if t >= model.T_ENABLE_S + t_ready else 0.0)
        columns["v(xdut.q)"].append(supply if (t % 100e-9) >= 50e-9 else 0.0)
        columns["supply_power"].append(2.0 * vout * 105e-6)
        columns["load_power"].append(vout * 105e-6)
        columns["v(vdd)"].append(supply)
    return columns


def lagging_step(dips):
    """Supply stepped from 1.08 to 1.32 V, VOUT at 2.2 V but for the given dips."""
    step = 1e-9
    columns = {name: [] for name in ("time",) + model.WAVE_COLUMNS}
    for k in range(int(round(model.T_STOP_S / step)) + 1):
        t = k * step
        supply = 1.08 if t < model.T_STEP_S else 1.32
        vout, ready = 2.2 * supply / 1.08 if t < model.T_STEP_S else 2.4, supply
        for start, stop, level, ready_high in dips:
            if start <= t < stop:
                vout, ready = level, supply if ready_high else 0.0
        for name in model.WAVE_COLUMNS:
            columns[name].append(0.0)
        columns["time"].append(t)
        columns["v(vout)"][-1] = vout
        columns["v(ready)"][-1] = ready
        columns["v(vdd)"][-1] = supply
    return columns


class Step(unittest.TestCase):

    def test_known_windows(self):
        windows, t_ready = model.step_windows(synthetic_step(), 1.2, 1.08)
        self.assertAlmostEqual(windows[0]["v"], 2.30, delta=0.5e-3)
        self.assertAlmostEqual(windows[1]["v"], 2.05, delta=0.5e-3)
        self.assertAlmostEqual(windows[0]["i"], 105e-6, delta=1e-9)
        self.assertAlmostEqual(windows[1]["efficiency"], 0.5, delta=1e-6)
        self.assertLessEqual(windows[0]["to"], model.T_STEP_S)
        self.assertLessEqual(windows[1]["to"], model.T_STOP_S)
        self.assertAlmostEqual(windows[1]["to"] - windows[1]["from"], 400e-9, delta=1e-9)
        self.assertAlmostEqual(t_ready, 0.6e-6, delta=1e-9)

    def test_step_up(self):
        windows, _ = model.step_windows(synthetic_step(1.08, 1.32, 2.04, 2.55), 1.08, 1.32)
        self.assertAlmostEqual(windows[0]["v"], 2.04, delta=0.5e-3)
        self.assertAlmostEqual(windows[1]["v"], 2.55, delta=0.5e-3)

    def test_no_ready_fails(self):
        columns = synthetic_step()
        columns["v(ready)"] = [0.0] * len(columns["time"])
        with self.assertRaises(ValueError):
            model.step_windows(columns, 1.2, 1.08)

    def test_unsettled_fails(self):
        columns = synthetic_step()
        columns["v(vout)"] = [v + 0.01 * t / model.T_STOP_S for t, v in
                              zip(columns["time"], columns["v(vout)"])]
        columns["v(vout)"] = [v + (0.05 * (t - 3.5e-6) / 0.3e-6 if t > 3.5e-6 else 0.0)
                              for t, v in zip(columns["time"], columns["v(vout)"])]
        with self.assertRaises(ValueError):
            model.step_windows(columns, 1.2, 1.08)

    def test_ready_high_below_trip(self):
        t = model.T_STEP_S
        columns = lagging_step([(t, t + 200e-9, 2.2, True), (t + 200e-9, t + 300e-9, 2.2, False)])
        lowest, wrong, low = model.ready_after_step(columns)
        self.assertAlmostEqual(lowest, 2.2 / 1.32, delta=1e-6)
        self.assertAlmostEqual(wrong, 200e-9, delta=2e-9)
        self.assertAlmostEqual(low, 100e-9, delta=2e-9)

    def test_ready_low_below_trip_not_wrong(self):
        t = model.T_STEP_S
        columns = lagging_step([(t, t + 200e-9, 2.2, False)])
        _, wrong, low = model.ready_after_step(columns)
        self.assertEqual(wrong, 0.0)
        self.assertAlmostEqual(low, 200e-9, delta=2e-9)

    def test_before_step_not_counted(self):
        t = model.T_STEP_S
        columns = lagging_step([(t - 300e-9, t - 100e-9, 1.5, True)])
        lowest, wrong, low = model.ready_after_step(columns)
        self.assertAlmostEqual(lowest, 2.4 / 1.32, delta=1e-6)
        self.assertEqual((wrong, low), (0.0, 0.0))

    def test_lowest_ratio_either_order(self):
        t = model.T_STEP_S
        first = model.ready_after_step(lagging_step(
            [(t, t + 50e-9, 2.1, True), (t + 100e-9, t + 150e-9, 2.3, True)]))[0]
        second = model.ready_after_step(lagging_step(
            [(t, t + 50e-9, 2.3, True), (t + 100e-9, t + 150e-9, 2.1, True)]))[0]
        self.assertAlmostEqual(first, 2.1 / 1.32, delta=1e-6)
        self.assertAlmostEqual(second, 2.1 / 1.32, delta=1e-6)

    def test_no_supply_fails(self):
        columns = lagging_step([])
        columns["v(vdd)"] = [0.0] * len(columns["time"])
        with self.assertRaises(ValueError):
            model.ready_after_step(columns)

    def test_far_supply(self):
        self.assertEqual(model.far_supply(1.2), 1.08)
        self.assertEqual(model.far_supply(1.32), 1.08)
        self.assertEqual(model.far_supply(1.08), 1.32)
        with self.assertRaises(ValueError):
            model.far_supply(1.5)

    def test_worst_window_either_order(self):
        errors, worst = model.window_errors_mv([2.31, 2.04], [2.30, 2.06])
        self.assertAlmostEqual(errors[0], 10.0, delta=1e-6)
        self.assertAlmostEqual(errors[1], -20.0, delta=1e-6)
        self.assertAlmostEqual(worst, 20.0, delta=1e-6)
        _, worst = model.window_errors_mv([2.04, 2.31], [2.06, 2.30])
        self.assertAlmostEqual(worst, 20.0, delta=1e-6)
        _, worst = model.window_errors_mv([2.33, 2.05], [2.30, 2.06])
        self.assertAlmostEqual(worst, 30.0, delta=1e-6)

    def test_unpaired_windows_fail(self):
        with self.assertRaises(ValueError):
            model.window_errors_mv([2.3], [2.3, 2.0])
        with self.assertRaises(ValueError):
            model.window_errors_mv([], [])

    def test_deck(self):
        deck = model.whole_circuit_deck("h.lib", "n.spice", ROOT, 18, 1.32)
        self.assertIn("alter vcode1 dc = 1 * $&vdd_corner", deck)
        self.assertIn("alter vcode0 dc = 0 * $&vdd_corner", deck)
        self.assertIn("$&vdd_corner 2.6e-06 $&vdd_corner 2.7e-06 1.32 ]", deck)
        with self.assertRaises(ValueError):
            model.code_lines(32)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
class Files(unittest.TestCase):

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            model.read_columns(os.path.join(CASES, "no_such_run.txt"), model.WAVE_COLUMNS)

    def test_short_row_fails(self):
        with self.assertRaises(ValueError):
            model.read_columns(os.path.join(CASES, "model_staircase_short_row.txt"),
                               ("v(vout)", "i(vload)"))

    def test_wrong_columns_fail(self):
        with self.assertRaises(ValueError):
            model.read_columns(os.path.join(CASES, "model_staircase_wrong_columns.txt"),
                               ("v(vout)", "i(vload)"))


if __name__ == "__main__":
    unittest.main()
