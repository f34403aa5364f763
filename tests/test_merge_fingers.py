# ------------------------------------------------------------------------------
# test_merge_fingers.py: merged fingers of an extraction
# ------------------------------------------------------------------------------
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from merge_fingers import NetlistError, merged_netlist, value  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(f.split("=") for f in fields if "=" in f)
            nets = [f for f in fields[1:] if "=" not in f]
            found[fields[0]] = (nets, params)
    return found


class MergeTest(unittest.TestCase):
    def setUp(self):
        self.text = merged_netlist(case("extracted_fingers.spice"), "case")
        self.devices = devices(self.text)

    def test_three_fingers_become_one(self):
        nets, params = self.devices["X0"]
        self.assertEqual(nets[:4], ["Y", "A", "VDD", "VDD"])
        self.assertAlmostEqual(value(params["w"]), 30e-6)
        self.assertEqual(params["ng"], "3")
        self.assertNotIn("X1", self.devices)
        self.assertNotIn("X2", self.devices)

    def test_junctions_summed_on_each_net(self):
        # Y carries 1p + 2p + 1p, VDD 3p + 5p + 3p, whichever side each was on
        _, params = self.devices["X0"]
        self.assertAlmostEqual(value(params["ad"]), 4e-12)
        self.assertAlmostEqual(value(params["as"]), 11e-12)
        self.assertAlmostEqual(value(params["pd"]), 14e-6)
        self.assertAlmostEqual(value(params["ps"]), 28e-6)

    def test_other_gate_and_capacitor_kept(self):
        self.assertAlmostEqual(value(self.devices["X3"][1]["w"]), 10e-6)
        self.assertIn("X4 Y VSS cap_cmim l=75u w=75u", self.text)

    def test_every_net_kept(self):
        for line in ("C0 A VSS 1.5e-15", "C1 well_1_2_dw VSS 2e-15",
                     "Rfloat0 well_1_2_dw 0 1e12"):
            self.assertIn(line, self.text)
        self.assertIn(".subckt cell VDD VSS A Y", self.text)

    def test_garbled_input_fails(self):
        with self.assertRaises(NetlistError):
            merged_netlist(case("extracted_garbled.spice"), "case")
        with self.assertRaises(NetlistError):
            merged_netlist(case("extracted_fingers.spice").replace(".ends cell", ""), "case")
        with self.assertRaises(NetlistError):
            merged_netlist(case("extracted_fingers.spice").replace("w=10u", "w=ten"), "case")
        with self.assertRaises(NetlistError):
            merged_netlist(case("extracted_fingers.spice").replace(" 0 1e15", " VSS 1e15"), "case")
        with self.assertRaises(NetlistError):
            merged_netlist(case("extracted_fingers.spice").replace(" 0 1e15", " 0 huge"), "case")

    def test_missing_input_fails(self):
        with self.assertRaises(NetlistError):
            merged_netlist("", "case")


class ReadyUnitsTest(unittest.TestCase):
    def setUp(self):
        self.text = merged_netlist(case("extracted_ready_units.spice"), "case")
        self.devices = devices(self.text)

    def test_resistor_units_kept_one_by_one(self):
        units = [line for line in self.text.splitlines() if " rhigh " in line]
        self.assertEqual(len(units), 5)
        self.assertIn("X2 tapo VSS VSS rhigh l=0.146m w=0.7u b=0", self.text)
        self.assertIn("X3 tapo VSS VSS rhigh l=0.146m w=0.7u b=0", self.text)
        self.assertIn("X4 VSS VSS VSS rhigh l=0.146m w=0.7u b=0", self.text)

    def test_halves_of_each_input_merged(self):
        for name, gate, drain in (("X5", "tapo", "da"), ("X6", "ref", "db")):
            nets, params = self.devices[name]
            self.assertEqual(nets[1], gate)
            self.assertEqual(sorted([nets[0], nets[2]]), sorted([drain, "cs"]))
            self.assertAlmostEqual(value(params["w"]), 20e-6)
            self.assertEqual(params["ng"], "4")
        self.assertNotIn("X7", self.devices)
        self.assertNotIn("X8", self.devices)

    def test_junctions_of_swapped_half_on_its_nets(self):
        nets, params = self.devices["X6"]
        area = {nets[0]: value(params["ad"]), nets[2]: value(params["as"])}
        self.assertAlmostEqual(area["db"], 3.8e-12)
        self.assertAlmostEqual(area["cs"], 6.8e-12)


class OscillatorPartsTest(unittest.TestCase):
    def setUp(self):
        self.text = merged_netlist(case("extracted_oscillator_parts.spice"), "case")
        self.devices = devices(self.text)

    def test_unit_fingers_become_one(self):
        nets, params = self.devices["X0"]
        self.assertEqual(nets[:4], ["RAMP", "BIAS", "VDD", "VDD"])
        self.assertAlmostEqual(value(params["w"]), 1e-6)
        self.assertEqual(params["ng"], "2")
        self.assertAlmostEqual(value(params["ad"]), 0.4e-12)
        self.assertAlmostEqual(value(params["as"]), 0.3e-12)

    def test_shorted_dummies_split_their_junction(self):
        # both ends on VDD: 0.4p + 0.2p + 0.2p + 0.4p, half to each side
        _, params = self.devices["X2"]
        self.assertNotIn("X3", self.devices)
        self.assertAlmostEqual(value(params["ad"]), 0.6e-12)
        self.assertAlmostEqual(value(params["as"]), 0.6e-12)
        self.assertAlmostEqual(value(params["pd"]), 4e-6)

    def test_resistor_and_capacitor_unchanged(self):
        self.assertIn("X4 VSS VREF VSS rppd l=28.2u w=0.5u b=15 ps=0.18u", self.text)
        self.assertIn("X5 RAMP VSS cap_cmim l=10u w=10u", self.text)
        self.assertIn("C0 RAMP VREF 0.5e-15", self.text)

    def test_garbled_resistor_fails(self):
        with self.assertRaises(NetlistError):
            merged_netlist(case("extracted_oscillator_parts.spice").replace("b=15", "b="), "case")


if __name__ == "__main__":
    unittest.main()
