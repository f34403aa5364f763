# ------------------------------------------------------------------------------
# test_measure.py: known answers for the whole-circuit measurements
# ------------------------------------------------------------------------------
import unittest

from spice_figures import run_deck

# Each deck drives, with ideal sources, the nets that the control scripts read
# in a real bench, so the right figure is known exactly.

PUMP_DECK = """* pump measurement test
.csparam vdd_corner = 1.2
vsup vdd_ramp 0 dc 1.2
vtrimdelta vdd vdd_ramp dc 0
isupply vdd 0 dc {supply}
ven en 0 pwl(0 0 2u 0 2.001u {en_high})
vready ready 0 pwl(0 0 3u 0 3.001u {ready_high})
vout vout 0 pwl(0 0 2u 0 3.0005u 2.2 7u 2.33 7.2u {first} 7.8u {second} 8u 2.33)
vload vout load dc 0
iload load 0 dc 100u
.control
tran 1n 8u 0 5n
source $ROOT/benches/pump_measure.ctl
.endc
.end
"""


def pump(supply="250u", en_high=1.2, ready_high=1.2, first=2.36, second=2.30):
    return run_deck(PUMP_DECK.format(supply=supply, en_high=en_high,
                                     ready_high=ready_high, first=first, second=second))


class PumpMeasure(unittest.TestCase):

    def test_known_answer(self):
        figures, log = pump()
        self.assertAlmostEqual(figures["vout_v"], 2.30, delta=0.002, msg=log)
        self.assertAlmostEqual(figures["ripple_mv"], 60.0, delta=1.0)
        self.assertAlmostEqual(figures["t_ready_us"], 1.0, delta=0.005)
        self.assertAlmostEqual(figures["vout_en_v"], 0.0, delta=0.01)
        # mean of the window is 2.33 V, output at ready 2.2 V
        self.assertAlmostEqual(figures["vout_error_pct"], 100 * 0.13 / 2.33, delta=0.2)
        # 233 uW out of 300 uW in
        self.assertAlmostEqual(figures["efficiency_pct"], 77.67, delta=0.3)
        self.assertAlmostEqual(figures["idd_ua"], 250.0, delta=1.0)

    def test_lowest_point_in_either_order(self):
        late, _ = pump(first=2.36, second=2.30)
        early, _ = pump(first=2.30, second=2.36)
        # the 2.30 V valley falls late in one run and early in the other
        self.assertAlmostEqual(early["vout_v"], 2.30, delta=0.002)
        self.assertAlmostEqual(late["vout_v"], 2.30, delta=0.002)
        self.assertAlmostEqual(early["ripple_mv"], late["ripple_mv"], delta=1.0)

    def test_higher_supply_current_lowers_efficiency(self):
        figures, _ = pump(supply="500u")
        self.assertAlmostEqual(figures["efficiency_pct"], 38.83, delta=0.3)

    def test_no_ready_prints_no_time(self):
        figures, _ = pump(ready_high=0)
        self.assertNotIn("t_ready_us", figures)
        self.assertNotIn("vout_error_pct", figures)
        self.assertIn("vout_v", figures)

    def test_no_enable_prints_no_time(self):
        figures, _ = pump(en_high=0)
        self.assertNotIn("t_ready_us", figures)

    def test_no_supply_current_prints_no_efficiency(self):
        figures, _ = pump(supply="0")
        self.assertNotIn("efficiency_pct", figures)
        self.assertNotIn("idd_ua", figures)


NOLOAD_DECK = """* no-load measurement test
.csparam vdd_corner = {vdd}
vsup vdd_ramp 0 dc {vdd}
vtrimdelta vdd vdd_ramp dc 0
isupply vdd 0 dc {supply}
vout vout 0 dc 2.4
.control
tran 1n 8u 0 10n
source $ROOT/benches/noload_measure.ctl
.endc
.end
"""


class NoloadMeasure(unittest.TestCase):

    def test_known_answer(self):
        figures, log = run_deck(NOLOAD_DECK.format(vdd=1.2, supply="85u"))
        self.assertAlmostEqual(figures["idd_ua"], 85.0, delta=0.5, msg=log)
        self.assertAlmostEqual(figures["vout_v"], 2.4, delta=0.001)

    def test_current_not_scaled_by_supply(self):
        figures, _ = run_deck(NOLOAD_DECK.format(vdd=1.32, supply="85u"))
        self.assertAlmostEqual(figures["idd_ua"], 85.0, delta=0.5)

    def test_no_current_prints_nothing(self):
        figures, _ = run_deck(NOLOAD_DECK.format(vdd=1.2, supply="0"))
        self.assertNotIn("idd_ua", figures)


POWERDOWN_DECK = """* power-down measurement test
vsup vdd_ramp 0 dc 1.32
vtrimdelta vdd vdd_ramp dc 0
isupply vdd 0 pwl(0 {early} 985u {early} 1000u {late} 1005u {late})
vshare_select vdd s1 dc 0
vshare_osc    vdd s2 dc 0
vshare_div    vdd s3 dc 0
vshare_phase  vdd s4 dc 0
vshare_core   vdd s5 dc 0
vshare_ready  vdd s6 dc 0
i1 s1 0 dc 11n
i2 s2 0 dc 22n
i3 s3 0 dc 33n
i4 s4 0 dc 44n
i5 s5 0 dc 55n
i6 s6 0 dc 66n
.control
tran 100n 1005u 0 1u
source $ROOT/benches/powerdown_measure.ctl
.endc
.end
"""


def powerdown(early, late):
    return run_deck(POWERDOWN_DECK.format(early=early, late=late))


class PowerdownMeasure(unittest.TestCase):

    def test_settled_current(self):
        # the share sources hang on vdd as well, 231 nA in all
        figures, log = powerdown("300n", "300n")
        self.assertAlmostEqual(figures["idd_na"], 531.0, delta=2.0, msg=log)
        self.assertAlmostEqual(figures["window_early_na"], 531.0, delta=2.0)

    def test_shares_in_their_own_names(self):
        figures, _ = powerdown("300n", "300n")
        expected = {"select": 11, "osc": 22, "div": 33, "phase": 44, "core": 55, "ready": 66}
        for block, value in expected.items():
            self.assertAlmostEqual(figures[f"share_{block}_na"], value, delta=0.5)

    def test_falling_current_prints_no_figure(self):
        figures, _ = powerdown("700n", "300n")
        self.assertNotIn("idd_na", figures)
        self.assertAlmostEqual(figures["window_early_na"], 931.0, delta=2.0)

    def test_rising_current_prints_no_figure(self):
        figures, _ = powerdown("300n", "700n")
        self.assertNotIn("idd_na", figures)

    def test_no_current_prints_nothing(self):
        figures, _ = run_deck(POWERDOWN_DECK.replace("isupply vdd 0", "isupply 0 0")
                              .format(early="0", late="0").replace("i1 s1 0 dc 11n", "")
                              .replace("i2 s2 0 dc 22n", "").replace("i3 s3 0 dc 33n", "")
                              .replace("i4 s4 0 dc 44n", "").replace("i5 s5 0 dc 55n", "")
                              .replace("i6 s6 0 dc 66n", ""))
        self.assertNotIn("idd_na", figures)


if __name__ == "__main__":
    unittest.main()
