# ------------------------------------------------------------------------------
# test_flow_report.py: flow figures and routed SPICE netlist
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import netlist  # noqa: E402
import report  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Detailed-routing violations
# ------------------------------------------------------------------------------
class RouteViolations(unittest.TestCase):

    def test_three_violations(self):
        self.assertEqual(report.count_drc_report(case("flow_drc_three.rpt")), 3)

    def test_clean_report_is_empty(self):
        self.assertEqual(report.count_drc_report(case("flow_drc_clean.rpt")), 0)

    def test_truncated_report_fails(self):
        with self.assertRaises(report.ReportError):
            report.count_drc_report(case("flow_drc_garbled.rpt"))

    def test_final_count_not_an_iteration(self):
        self.assertEqual(report.route_metric(case("flow_route_three.json")), 3)

    def test_report_and_metrics_agree(self):
        self.assertEqual(report.route_violations(case("flow_drc_three.rpt"),
                                                 case("flow_route_three.json")), 3)

    def test_report_and_metrics_disagree(self):
        with self.assertRaises(report.ReportError):
            report.route_violations(case("flow_drc_clean.rpt"), case("flow_route_three.json"))

    def test_metrics_without_count(self):
        with self.assertRaises(report.ReportError):
            report.route_metric('{"detailedroute__route__drc_errors__iter:1": 55}')
        with self.assertRaises(report.ReportError):
            report.route_metric('{"detailedroute__route__drc_errors": 3')


# ------------------------------------------------------------------------------
# Derated slack
# ------------------------------------------------------------------------------
class Slack(unittest.TestCase):

    def test_hold_is_worst(self):
        self.assertAlmostEqual(report.corner_slack(case("flow_timing_slow.rpt"), "slow"),
                               0.3027, places=6)

    def test_negative_setup_listed_after_hold(self):
        self.assertAlmostEqual(report.corner_slack(case("flow_timing_fast_negative.rpt"), "fast"),
                               -0.4120, places=6)

    def test_negative_hold_listed_after_setup(self):
        self.assertAlmostEqual(report.corner_slack(case("flow_timing_hold_negative.rpt"), "fast"),
                               -0.0310, places=6)

    def test_wrong_corner(self):
        with self.assertRaises(report.ReportError):
            report.corner_slack(case("flow_timing_slow.rpt"), "fast")

    def test_garbled_number(self):
        with self.assertRaises(report.ReportError):
            report.corner_slack(case("flow_timing_garbled.rpt"), "slow")

    def test_missing_hold_line(self):
        text = case("flow_timing_slow.rpt").replace("hold_slack_ns 0.3027\n", "")
        with self.assertRaises(report.ReportError):
            report.corner_slack(text, "slow")

    def test_unannotated_nets(self):
        with self.assertRaises(report.ReportError):
            report.corner_slack(case("flow_timing_unannotated.rpt"), "slow")

    def test_no_annotation_summary(self):
        text = case("flow_timing_slow.rpt").replace("Found 0 partially", "Found no partially")
        with self.assertRaises(report.ReportError):
            report.corner_slack(text, "slow")

    def test_fanout_violation(self):
        with self.assertRaises(report.ReportError):
            report.corner_slack(case("flow_timing_fanout.rpt"), "slow")

    def test_missing_electrical_count(self):
        text = case("flow_timing_slow.rpt").replace("electrical_violations 0\n", "")
        with self.assertRaises(report.ReportError):
            report.corner_slack(text, "slow")

    def test_unconstrained(self):
        with self.assertRaises(report.ReportError):
            report.corner_slack(case("flow_timing_unconstrained.rpt"), "slow")

    def test_tool_error(self):
        text = case("flow_timing_slow.rpt") + "Error: timing.tcl, 5 cannot read spef\n"
        with self.assertRaises(report.ReportError):
            report.corner_slack(text, "slow")


# ------------------------------------------------------------------------------
# Report files and the bench's output
# ------------------------------------------------------------------------------
class Bench(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.root = self.folder / "project"
        self.work = self.folder / "work"
        for name in report.SOURCES:
            (self.root / name).parent.mkdir(parents=True, exist_ok=True)
            (self.root / name).write_text("source\n")
            os.utime(self.root / name, (1.0e9, 1.0e9))
        reports = self.work / "reports" / report.STAGE
        logs = self.work / "logs" / report.STAGE
        reports.mkdir(parents=True)
        logs.mkdir(parents=True)
        shutil.copy(CASES / "flow_drc_three.rpt", reports / "5_route_drc.rpt")
        shutil.copy(CASES / "flow_route_three.json", logs / "5_2_route.json")
        shutil.copy(CASES / "flow_timing_slow.rpt", reports / "timing_slow.rpt")
        shutil.copy(CASES / "flow_timing_fast_negative.rpt", reports / "timing_fast.rpt")
        self.reports = reports

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_figures(self):
        values = report.figures(self.work, self.root)
        self.assertEqual(values["route_violations"], 3)
        self.assertAlmostEqual(values["slack_slow_ns"], 0.3027, places=6)
        self.assertAlmostEqual(values["slack_fast_ns"], -0.4120, places=6)

    def test_missing_report(self):
        (self.reports / "5_route_drc.rpt").unlink()
        with self.assertRaises(report.ReportError):
            report.figures(self.work, self.root)

    def test_report_older_than_rtl(self):
        os.utime(self.root / "rtl/trim_sequencer.sv", None)
        os.utime(self.reports / "timing_fast.rpt", (1.0e9 + 10, 1.0e9 + 10))
        with self.assertRaises(report.ReportError):
            report.figures(self.work, self.root)

    def test_printed_lines(self):
        result = subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"),
                                 "--work", str(self.work)], capture_output=True, text=True)
        # the bench's own sources are older than these reports
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(),
                         ["route_violations = 3", "slack_slow_ns = 0.3027", "slack_fast_ns = -0.4120"])

    def test_missing_work_fails(self):
        result = subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"),
                                 "--work", str(self.folder / "none")], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


# ------------------------------------------------------------------------------
# Routed netlist to SPICE
# ------------------------------------------------------------------------------
class Netlist(unittest.TestCase):

    def convert(self, verilog=None):
        pins = netlist.read_subckt_pins(case("flow_cells.spice"))
        text = case("flow_netlist.v") if verilog is None else verilog
        return netlist.convert(text, pins, "/kit/cells.spice", "6_final.v").splitlines()

    def test_subckt_pin_order(self):
        pins = netlist.read_subckt_pins(case("flow_cells.spice"))
        self.assertEqual(pins["sg13g2_dfrbpq_1"], ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"])
        self.assertEqual(pins["sg13g2_inv_1"], ["Y", "A", "VDD", "VSS"])

    def test_header_and_ports(self):
        lines = self.convert()
        self.assertTrue(lines[0].startswith("* trim_sequencer.spice: generated by flow/netlist.py"))
        self.assertEqual(lines[1], ".include /kit/cells.spice")
        ports = [word for line in lines if line.startswith((".subckt", "+")) for word in line.split()[1:]]
        self.assertEqual(ports, ["trim_sequencer"] + netlist.PORTS)
        self.assertEqual(netlist.PORTS[:6], ["VDD", "VSS", "ref_clk", "osc_clk", "rst_n", "fuse_code0"])
        self.assertEqual(lines[-1], ".ends trim_sequencer")

    def test_instances_in_kit_pin_order(self):
        lines = self.convert()
        self.assertIn("Xstate_0___DFF_PN0_ state_0_ ref_clk fuse_code2 rst_n VDD VSS sg13g2_dfrbpq_1", lines)
        self.assertIn("XFILLER_0_12 VDD VSS sg13g2_decap_4", lines)

    def test_aliases(self):
        lines = self.convert()
        # pair[1] is search_code[3], _000_ is done
        self.assertIn("X_101_ search_code3 state_0_ VDD VSS sg13g2_inv_1", lines)
        self.assertIn("X_102_ done VDD VSS sg13g2_tielo", lines)
        self.assertIn("Vtrim_code4_alias trim_code4 VDD 0", lines)
        self.assertIn("Vtrim_code0_alias trim_code0 fuse_code1 0", lines)

    def test_open_output(self):
        self.assertIn("Xclkload0 clkload0_Y_open osc_clk VDD VSS sg13g2_inv_1", self.convert())

    def test_cells_without_subckt_counted(self):
        lines = self.convert()
        self.assertIn("* left out without a subcircuit: 2 x sg13g2_fill_2", lines)
        self.assertFalse([line for line in lines if "FILLER_0_14" in line])

    def test_nothing_left_out(self):
        text = case("flow_netlist.v").replace(" sg13g2_fill_2 FILLER_0_14 ();\n", "")
        text = text.replace(" sg13g2_fill_2 FILLER_0_16 ();\n", "")
        self.assertIn("* left out without a subcircuit: none", self.convert(text))

    def test_unknown_logic_cell_fails(self):
        text = case("flow_netlist.v").replace("sg13g2_inv_1 _101_", "sg13g2_nand9_1 _101_")
        with self.assertRaises(netlist.NetlistError):
            self.convert(text)

    def test_unknown_pin_fails(self):
        text = case("flow_netlist.v").replace(".A(osc_clk)", ".B(osc_clk)")
        with self.assertRaises(netlist.NetlistError):
            self.convert(text)

    def test_missing_port_fails(self):
        text = case("flow_netlist.v").replace(" input rst_n;\n", "")
        with self.assertRaises(netlist.NetlistError):
            self.convert(text)

    def test_garbled_verilog_fails(self):
        text = case("flow_netlist.v").replace(".CLK(ref_clk));", ".CLK(ref_clk);")
        with self.assertRaises(netlist.NetlistError):
            self.convert(text)
        text = case("flow_netlist.v")
        with self.assertRaises(netlist.NetlistError):
            self.convert(text[:len(text) // 2])

    def test_missing_library_fails(self):
        with self.assertRaises(netlist.NetlistError):
            netlist.read_subckt_pins("* no cells here\n")

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "out.spice"
            command = [sys.executable, str(ROOT / "flow" / "netlist.py"),
                       str(CASES / "flow_netlist.v"), str(CASES / "flow_cells.spice"), str(output)]
            self.assertEqual(subprocess.run(command, capture_output=True).returncode, 0)
            self.assertIn(f".include {CASES / 'flow_cells.spice'}", output.read_text())
            command[2] = str(Path(folder) / "none.v")
            output.unlink()
            self.assertNotEqual(subprocess.run(command, capture_output=True).returncode, 0)
            self.assertFalse(output.exists())


if __name__ == "__main__":
    unittest.main()
