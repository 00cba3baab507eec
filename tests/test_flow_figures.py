# Logic flow figures

import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow_figures as ff

CASE = Path(__file__).parent / "cases" / "flow" / "work"
DRC = Path("reports") / ff.RUN / "5_route_drc.rpt"
ROUTE = Path("logs") / ff.RUN / "5_2_route.log"
LAYOUT = Path("reports") / ff.RUN / "6_drc.lyrdb"


class FlowFigures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.work = Path(self.folder) / "work"
        shutil.copytree(CASE, self.work)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def edit(self, name, old, new):
        path = self.work / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def drop_spacing(self):
        text = (self.work / LAYOUT).read_text()
        first = text.index("  <item>")
        last = text.index("  <item>", text.index("'M1.b'", text.index("'M1.b'", first) + 1))
        (self.work / LAYOUT).write_text(text[:first] + text[last:])

    def test_known_folder(self):
        print("3 routing DRC, 2 layout DRC, 2 antenna pins, 1 slew and 4 capacitance violations give 12")
        figures = ff.flow_figures(self.work)
        self.assertEqual(figures["violations"], 12)
        self.assertEqual(figures["density_errors"], 2)
        self.assertAlmostEqual(figures["slack_slow_ns"], 0.2944, places=6)
        self.assertAlmostEqual(figures["slack_fast_ns"], -0.125, places=6)

    def test_worst_in_both_orders(self):
        print("the worse of setup and hold is taken whichever it is")
        self.assertEqual(ff.worst_slack({"setup_slack_ns": 1.5, "hold_slack_ns": -0.25}), -0.25)
        self.assertEqual(ff.worst_slack({"setup_slack_ns": -0.25, "hold_slack_ns": 1.5}), -0.25)
        self.assertEqual(ff.worst_slack({"setup_slack_ns": 0.75, "hold_slack_ns": 0.5}), 0.5)

    def test_clean_route(self):
        print("an empty DRC report with a clean log gives no violation")
        (self.work / DRC).write_text("")
        self.edit(ROUTE, "Number of violations = 3.", "Number of violations = 0.")
        self.edit(ROUTE, "Found 2 pin violations", "Found 0 pin violations")
        self.edit("sta_slow.rpt", "max_slew_violations 1", "max_slew_violations 0")
        self.edit("sta_fast.rpt", "max_capacitance_violations 4", "max_capacitance_violations 0")
        self.drop_spacing()
        figures = ff.flow_figures(self.work)
        self.assertEqual(figures["violations"], 0)
        self.assertEqual(figures["density_errors"], 2)

    def test_layout_drc(self):
        print("spacing errors count, density errors are kept apart, multiplicity counts")
        self.assertEqual(ff.klayout_drc((self.work / LAYOUT).read_text()), (2, 2))
        self.edit(LAYOUT, "<multiplicity>1</multiplicity>", "<multiplicity>3</multiplicity>")
        self.assertEqual(ff.klayout_drc((self.work / LAYOUT).read_text()), (6, 6))

    def test_garbled_layout_drc(self):
        print("a cut, empty or unknown-rule KLayout report fails")
        text = (self.work / LAYOUT).read_text()
        for bad in (
            text[: len(text) // 2],
            "",
            "<report-database></report-database>",
            text.replace("<category>'M1.b'</category>", "<category>'M9.z'</category>"),
            text.replace("<multiplicity>1</multiplicity>", "<multiplicity>one</multiplicity>"),
        ):
            with self.assertRaises(ff.FigureError):
                ff.klayout_drc(bad)
        (self.work / LAYOUT).unlink()
        with self.assertRaises(ff.FigureError):
            ff.flow_figures(self.work)

    def test_unrouted_counted_once(self):
        print("an unrouted net seen at both corners counts once")
        self.edit("sta_slow.rpt", "unrouted_nets 0", "unrouted_nets 2")
        self.edit("sta_fast.rpt", "unrouted_nets 0", "unrouted_nets 2")
        self.assertEqual(ff.flow_figures(self.work)["violations"], 14)
        self.edit("sta_fast.rpt", "unrouted_nets 2", "unrouted_nets 1")
        with self.assertRaises(ff.FigureError):
            ff.flow_figures(self.work)

    def test_garbled_drc(self):
        print("a DRC entry without its box, or text without entries, fails")
        self.edit(DRC, "\tbbox = (113.6550", "\tbox (113.6550")
        with self.assertRaises(ff.FigureError):
            ff.flow_figures(self.work)
        with self.assertRaises(ff.FigureError):
            ff.drc_entries("detailed route aborted\n")

    def test_log_disagrees(self):
        print("a report that disagrees with the router's last count fails")
        self.edit(ROUTE, "Number of violations = 3.", "Number of violations = 6.")
        with self.assertRaises(ff.FigureError):
            ff.flow_figures(self.work)

    def test_last_count_taken(self):
        print("the router's last iteration counts, not its first")
        self.assertEqual(ff.route_log((self.work / ROUTE).read_text()), (3, 2))

    def test_log_without_checks(self):
        print("a route log without the count or the antenna check fails")
        text = (self.work / ROUTE).read_text()
        without_count = "\n".join(line for line in text.splitlines() if "DRT-0199" not in line)
        without_antenna = "\n".join(line for line in text.splitlines() if "ANT-0001" not in line)
        with self.assertRaises(ff.FigureError):
            ff.route_log(without_count)
        with self.assertRaises(ff.FigureError):
            ff.route_log(without_antenna)

    def test_garbled_timing(self):
        print("no path, a missing key, a wrong corner or a bad number fails")
        text = (self.work / "sta_slow.rpt").read_text()
        for bad in (
            text.replace("hold_slack_ns 0.2944", "hold_slack_ns INF"),
            text.replace("setup_slack_ns 5.5659\n", ""),
            text.replace("corner slow", "corner fast"),
            text.replace("max_fanout_violations 0", "max_fanout_violations x"),
            text.replace("max_slew_violations 1", "max_slew_violations -1"),
            "",
        ):
            with self.assertRaises(ff.FigureError):
                ff.sta_report(bad, "slow")

    def test_missing_report(self):
        print("a missing report fails")
        (self.work / "sta_fast.rpt").unlink()
        with self.assertRaises(ff.FigureError):
            ff.flow_figures(self.work)

    def test_command(self):
        print("the command prints the three figures, and fails on a missing report")
        done = subprocess.run([sys.executable, ff.__file__, str(self.work)], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0)
        self.assertEqual(
            [line for line in done.stdout.splitlines() if " = " in line],
            ["violations = 12", "slack_slow_ns = 0.2944", "slack_fast_ns = -0.1250"],
        )
        (self.work / DRC).unlink()
        done = subprocess.run([sys.executable, ff.__file__, str(self.work)], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("violations", done.stdout)


if __name__ == "__main__":
    unittest.main()
