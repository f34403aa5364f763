# ------------------------------------------------------------------------------
# test_header.py: known answers for the header drop measurement
# ------------------------------------------------------------------------------
import unittest

from spice_figures import run_deck

# Ideal sources drive the nets that header_measure.ctl reads. VTEST steps from
# {early} to {late} at 1 us, so a figure taken outside the last 0.5 us shows.
HEADER_DECK = """* header measurement test
.csparam vdd_corner = 1.2
vsupply vdd 0 dc 1.2
isupply vdd 0 dc {supply}
vtest_src vtest 0 pwl(0 {early} 1u {early} 1.001u {late} 2u {late})
vtest_in test 0 dc {test}
vload vtest load dc 0
iload load 0 dc {load}
.control
tran 1n 2u 0 5n
source $ROOT/benches/header_measure.ctl
.endc
.end
"""


def header(early=1.15, late=1.19, supply="60u", load="57u", test=1.2):
    return run_deck(HEADER_DECK.format(early=early, late=late, supply=supply, load=load,
                                       test=test))


class HeaderMeasure(unittest.TestCase):

    def test_known_answer(self):
        figures, log = header()
        self.assertAlmostEqual(figures["drop_mv"], 10.0, delta=0.05, msg=log)
        self.assertAlmostEqual(figures["load_ua"], 57.0, delta=0.05)
        self.assertAlmostEqual(figures["own_ua"], 3.0, delta=0.05)

    def test_late_window_in_either_order(self):
        falling, _ = header(early=1.19, late=1.15)
        rising, _ = header(early=1.15, late=1.19)
        self.assertAlmostEqual(falling["drop_mv"], 50.0, delta=0.05)
        self.assertAlmostEqual(rising["drop_mv"], 10.0, delta=0.05)

    def test_test_low_prints_nothing(self):
        figures, _ = header(test=0)
        self.assertNotIn("drop_mv", figures)
        self.assertNotIn("own_ua", figures)

    def test_no_load_prints_nothing(self):
        figures, _ = header(load="0")
        self.assertNotIn("drop_mv", figures)

    def test_supply_below_load_prints_no_own_current(self):
        figures, _ = header(supply="50u")
        self.assertAlmostEqual(figures["drop_mv"], 10.0, delta=0.05)
        self.assertNotIn("own_ua", figures)

    def test_missing_corner_supply_prints_nothing(self):
        figures, _ = run_deck(HEADER_DECK.replace(".csparam vdd_corner = 1.2\n", "")
                              .format(early=1.15, late=1.19, supply="60u", load="57u", test=1.2))
        self.assertNotIn("drop_mv", figures)

    def test_missing_ammeter_prints_nothing(self):
        figures, _ = run_deck(HEADER_DECK.replace("vload vtest load dc 0", "rload vtest load 1")
                              .format(early=1.15, late=1.19, supply="60u", load="57u", test=1.2))
        self.assertNotIn("drop_mv", figures)
        self.assertNotIn("load_ua", figures)


if __name__ == "__main__":
    unittest.main()
