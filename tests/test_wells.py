# ------------------------------------------------------------------------------
# test_wells.py: floating wells and boxes in an extraction
# ------------------------------------------------------------------------------
import os
import shutil
import sys
import tempfile
import time
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import wells  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class FloatingTest(unittest.TestCase):
    def test_floating_box_found(self):
        self.assertEqual(wells.floating_nets(case("extracted_fingers.spice")), ["well_1_2_dw"])

    def test_tied_box_not_counted(self):
        text = case("extracted_fingers.spice").replace(
            "X4 Y VSS cap_cmim", "X4 Y well_1_2_dw cap_cmim")
        self.assertEqual(wells.floating_nets(text), [])

    def test_port_without_device_not_counted(self):
        text = case("extracted_fingers.spice").replace("well_1_2_dw", "A")
        text = text.replace("X0 Y A", "X0 Y VSS").replace("X1 VDD A", "X1 VDD VSS")
        text = text.replace("X2 Y A", "X2 Y VSS")
        self.assertEqual(wells.floating_nets(text), [])

    def test_garbled_input_fails(self):
        with self.assertRaises(wells.NetlistError):
            wells.floating_nets(case("extracted_fingers.spice").replace("C0 A VSS 1.5e-15", "C0 A"))
        with self.assertRaises(wells.NetlistError):
            wells.floating_nets(case("extracted_fingers.spice").replace(
                ".ends", "L1 A Y 1n\n.ends"))
        with self.assertRaises(wells.NetlistError):
            wells.floating_nets("")


class SameNetsTest(unittest.TestCase):
    def setUp(self):
        self.extracted = case("extracted_fingers.spice")
        sys.path.insert(0, os.path.join(ROOT, "layout"))
        from merge_fingers import merged_netlist
        other = ".subckt other A B\nX0 A B A B sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n.ends other\n"
        self.simulated = other + merged_netlist(self.extracted, "case")

    def test_merged_netlist_matches(self):
        wells.same_nets(self.extracted, self.simulated, "cell")

    def test_stale_netlist_fails(self):
        stale = self.simulated.replace("C1 well_1_2_dw VSS 2e-15\n", "").replace(
            "C2 well_1_2_dw VDD 1e-15\n", "").replace("Rfloat0 well_1_2_dw 0 1e12\n", "")
        with self.assertRaises(wells.NetlistError):
            wells.same_nets(self.extracted, stale, "cell")
        with self.assertRaises(wells.NetlistError):
            wells.same_nets(stale.split(".subckt cell")[0] + self.extracted, self.simulated, "cell")

    def test_missing_or_doubled_cell_fails(self):
        with self.assertRaises(wells.NetlistError):
            wells.same_nets(self.extracted, self.simulated, "nocell")
        with self.assertRaises(wells.NetlistError):
            wells.same_nets(self.extracted, self.simulated + self.simulated, "cell")


class ExtractionTest(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()
        os.makedirs(os.path.join(self.root, "build", "gds"))
        os.makedirs(os.path.join(self.root, "build", "extracted"))
        self.gds = os.path.join(self.root, "build", "gds", "cell.gds")
        self.netlist = os.path.join(self.root, "build", "extracted", "cell.spice")

    def tearDown(self):
        shutil.rmtree(self.root)

    def test_missing_extraction_fails(self):
        open(self.gds, "w").close()
        with self.assertRaises(wells.NetlistError):
            wells.extraction("cell", self.root)

    def test_stale_extraction_fails(self):
        shutil.copy(os.path.join(CASES, "extracted_fingers.spice"), self.netlist)
        open(self.gds, "w").close()
        past = time.time() - 100
        os.utime(self.netlist, (past, past))
        with self.assertRaises(wells.NetlistError):
            wells.extraction("cell", self.root)

    def test_current_extraction_read(self):
        open(self.gds, "w").close()
        shutil.copy(os.path.join(CASES, "extracted_fingers.spice"), self.netlist)
        future = time.time() + 100
        os.utime(self.netlist, (future, future))
        self.assertIn("well_1_2_dw", wells.extraction("cell", self.root))


if __name__ == "__main__":
    unittest.main()
