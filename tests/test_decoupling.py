# ------------------------------------------------------------------------------
# test_decoupling.py: known answers for the decoupling capacitance and leakage
# ------------------------------------------------------------------------------
import unittest

from spice_figures import run_deck

# An ideal capacitor with a resistor for the leakage stands in for the MOS
# capacitor, behind the bench's own source and ammeter.
DECOUPLING_DECK = """* decoupling measurement test
vgate gate_src 0 pwl(0 {start} 100n {start} 110n {stop} 300n {stop})
rgate gate_src gate 1k
vsense gate gate_dut dc 0
ccap gate_dut 0 {cap}
rleak gate_dut 0 {leak}
.control
tran 0.1n 300n 0 0.5n
source $ROOT/benches/decoupling_measure.ctl
.endc
.end
"""


def decoupling(cap="10p", leak="1meg", start=1.22, stop=1.32):
    return run_deck(DECOUPLING_DECK.format(cap=cap, leak=leak, start=start, stop=stop))


class DecouplingMeasure(unittest.TestCase):

    def test_known_answer(self):
        figures, log = decoupling()
        self.assertAlmostEqual(figures["cap_pf"], 10.0, delta=0.1, msg=log)
        self.assertAlmostEqual(figures["leak_ua"], 1.32, delta=0.01)

    def test_half_the_capacitance(self):
        figures, _ = decoupling(cap="5p")
        self.assertAlmostEqual(figures["cap_pf"], 5.0, delta=0.1)

    def test_higher_leakage(self):
        # 1.32 V across the 1k source resistor and 100k
        figures, _ = decoupling(leak="100k")
        self.assertAlmostEqual(figures["leak_ua"], 13.07, delta=0.02)
        self.assertAlmostEqual(figures["cap_pf"], 10.0, delta=0.3)

    def test_falling_step_prints_nothing(self):
        figures, _ = decoupling(start=1.32, stop=1.22)
        self.assertNotIn("cap_pf", figures)

    def test_missing_ammeter_prints_nothing(self):
        figures, _ = run_deck(DECOUPLING_DECK.replace("vsense gate gate_dut dc 0",
                                                      "rsense gate gate_dut 1")
                              .format(cap="10p", leak="1meg", start=1.22, stop=1.32))
        self.assertNotIn("cap_pf", figures)
        self.assertNotIn("leak_ua", figures)


if __name__ == "__main__":
    unittest.main()
