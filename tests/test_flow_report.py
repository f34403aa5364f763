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

import bench  # noqa: E402
import report  # noqa: E402
import spice  # noqa: E402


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
# Routed CDL to SPICE
# ------------------------------------------------------------------------------
class Netlist(unittest.TestCase):

    def convert(self, routed=None, spef=None, cdl=None):
        cdl_pins = spice.subckt_pins(case("flow_cells.cdl") if cdl is None else cdl, "cdl")
        spice_pins = spice.subckt_pins(case("flow_cells.spice"), "spice")
        return spice.convert(case("flow_routed.cdl") if routed is None else routed, cdl_pins,
                             spice_pins, case("flow_routed.spef") if spef is None else spef,
                             "/kit/cells.spice").splitlines()

    def test_subckt_pin_order(self):
        pins = spice.subckt_pins(case("flow_cells.cdl"), "cdl")
        self.assertEqual(pins["sg13g2_dfrbpq_1"], ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"])
        self.assertEqual(pins["sg13g2_inv_1"], ["Y", "A", "VDD", "VSS"])

    def test_header_and_ports(self):
        lines = self.convert()
        self.assertEqual(lines[1], ".include /kit/cells.spice")
        ports = [word for line in lines if line.startswith((".subckt", "+")) for word in line.split()[1:]]
        self.assertEqual(ports, ["trim_sequencer"] + spice.PORTS)
        self.assertEqual(spice.PORTS[:6], ["VDD", "VSS", "ref_clk", "osc_clk", "rst_n", "fuse_code0"])
        self.assertEqual(lines[-1], ".ends trim_sequencer")

    def test_instances_and_names(self):
        lines = self.convert()
        self.assertIn("X_101_ search_code3 count_0_ VDD VSS sg13g2_inv_1", lines)
        self.assertIn("Xcount_0___DFFE_PN0P_ count_0_ osc_clk _031_ rst_n VDD VSS sg13g2_dfrbpq_1", lines)
        self.assertIn("Xclkload0 _unconnected_0 osc_clk VDD VSS sg13g2_inv_1", lines)
        self.assertIn("XFILLER_0_12 VDD VSS sg13g2_decap_4", lines)

    def test_wire_loads(self):
        lines = self.convert()
        self.assertIn("XW0 _031_ VSS cparasitic c=1.2500f", lines)
        self.assertIn("XW1 count_0_ VSS cparasitic c=4.2000f", lines)
        self.assertIn("XW2 osc_clk VSS cparasitic c=10.5000f", lines)
        femto = case("flow_routed.spef").replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
        self.assertIn("XW2 osc_clk VSS cparasitic c=0.0105f", self.convert(spef=femto))

    def test_pin_order_mismatch_fails(self):
        cdl = case("flow_cells.cdl").replace(".SUBCKT sg13g2_inv_1 Y A VDD VSS",
                                             ".SUBCKT sg13g2_inv_1 A Y VDD VSS")
        with self.assertRaises(spice.NetlistError):
            self.convert(cdl=cdl)

    def test_unknown_cell_fails(self):
        routed = case("flow_routed.cdl").replace("VDD VSS sg13g2_decap_4", "VDD VSS sg13g2_decap_8")
        with self.assertRaises(spice.NetlistError):
            self.convert(routed)

    def test_wrong_node_count_fails(self):
        routed = case("flow_routed.cdl").replace("_unconnected_0 osc_clk VDD", "osc_clk VDD")
        with self.assertRaises(spice.NetlistError):
            self.convert(routed)

    def test_missing_port_fails(self):
        routed = case("flow_routed.cdl").replace(" rst_n search_code[0]", " search_code[0]")
        with self.assertRaises(spice.NetlistError):
            self.convert(routed)

    def test_name_collision_fails(self):
        routed = case("flow_routed.cdl").replace("X_101_ search_code[3] count\\[0\\]",
                                                 "X_101_ search_code[3] count_0_")
        with self.assertRaises(spice.NetlistError):
            self.convert(routed)

    def test_garbled_input_fails(self):
        text = case("flow_routed.cdl")
        with self.assertRaises(spice.NetlistError):
            self.convert(text[:len(text) // 2])
        with self.assertRaises(spice.NetlistError):
            self.convert(text.replace("\nX_101_", "\nR_101_"))
        spef = case("flow_routed.spef")
        with self.assertRaises(spice.NetlistError):
            self.convert(spef=spef.replace("*D_NET *2 0.0042", "*D_NET *2 4.2e"))
        with self.assertRaises(spice.NetlistError):
            self.convert(spef=spef.replace("*C_UNIT 1 PF\n", ""))
        with self.assertRaises(spice.NetlistError):
            self.convert(spef=spef.replace("*3 osc_clk", "*3 no_such_net"))

    def test_missing_library_fails(self):
        with self.assertRaises(spice.NetlistError):
            spice.subckt_pins("* no cells here\n", "cdl")

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "out.spice"
            command = [sys.executable, str(ROOT / "flow" / "spice.py"),
                       str(CASES / "flow_routed.cdl"), str(CASES / "flow_routed.spef"),
                       str(CASES / "flow_cells.cdl"), str(CASES / "flow_cells.spice"), str(output)]
            self.assertEqual(subprocess.run(command, capture_output=True).returncode, 0)
            self.assertIn(f".include {CASES / 'flow_cells.spice'}", output.read_text())
            command[2] = str(Path(folder) / "none.cdl")
            output.unlink()
            self.assertNotEqual(subprocess.run(command, capture_output=True).returncode, 0)
            self.assertFalse(output.exists())


# ------------------------------------------------------------------------------
# Netlist of the bench's run against the built one
# ------------------------------------------------------------------------------
class SameNetlist(unittest.TestCase):

    def test_equal(self):
        self.assertEqual(bench.differences("a\nb\n", "a\nb\n"), [])

    def test_changed_line_listed_both_ways(self):
        found = bench.differences("a\nX1 n1 inv\n", "a\nX1 n2 inv\n")
        self.assertEqual(found, ["only here: X1 n1 inv", "only in trim_sequencer.spice: X1 n2 inv"])
        found = bench.differences("a\nX1 n2 inv\n", "a\nX1 n1 inv\n")
        self.assertEqual(found, ["only here: X1 n2 inv", "only in trim_sequencer.spice: X1 n1 inv"])

    def test_reordered_lines(self):
        self.assertEqual(bench.differences("a\nb\n", "b\na\n"), ["same lines in another order"])

    def test_missing_folder_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, str(ROOT / "flow" / "bench.py")],
                                capture_output=True, text=True, env=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
