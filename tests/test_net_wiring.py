# Wiring capacitance of chosen nets

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers as mf
import net_wiring as nw

NETLIST = """* extracted
.subckt core vdd vss tim_a
X0 xcmp_s2 tim_a vss vss sg13_lv_nmos w=1u l=1u ad=1p as=1p pd=1u ps=1u
C0 xcmp_s2 vss 4f
C1 vss xcmp_s2 1f
C2 xcmp_s2 tim_a 0.5f
C3 tim_a vdd 20f
C4 xsplit_s2 vdd 3f
.ends
"""


class Totals(unittest.TestCase):
    def test_sums_both_orders(self):
        print("net_wiring: capacitance adds up whichever end a net is written at")
        totals, partners = nw.wiring(NETLIST)
        self.assertAlmostEqual(totals["xcmp_s2"], 5.5e-15)
        self.assertAlmostEqual(partners["xcmp_s2"]["vss"], 5e-15)
        self.assertAlmostEqual(totals["tim_a"], 20.5e-15)
        self.assertAlmostEqual(totals["vdd"], 23e-15)

    def test_prefix_match(self):
        print("net_wiring: a bare name finds its block's net, and an ambiguous one fails")
        totals, _ = nw.wiring(NETLIST.replace("xsplit_s2", "xsplit_other"))
        self.assertEqual(nw.resolve("s2", totals), "xcmp_s2")
        totals, _ = nw.wiring(NETLIST)
        with self.assertRaises(mf.NetlistError):
            nw.resolve("s2", totals)

    def test_missing_net(self):
        print("net_wiring: a net that is not there fails")
        totals, _ = nw.wiring(NETLIST)
        with self.assertRaises(mf.NetlistError):
            nw.resolve("fire", totals)

    def test_no_capacitors(self):
        print("net_wiring: a netlist without wiring fails")
        with self.assertRaises(mf.NetlistError):
            nw.wiring(".subckt core a b\n.ends\n")

    def test_command(self):
        print("net_wiring: the command prints each net and exits non-zero on a missing one")
        with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as handle:
            handle.write(NETLIST.replace("xsplit_s2", "xsplit_other"))
        try:
            output = io.StringIO()
            with redirect_stdout(output):
                self.assertEqual(nw.main([handle.name, "s2", "tim_a"]), 0)
            self.assertIn("5.5 fF", output.getvalue())
            self.assertIn("20.5 fF", output.getvalue())
            with redirect_stderr(io.StringIO()):
                self.assertNotEqual(nw.main([handle.name, "fire"]), 0)
        finally:
            os.unlink(handle.name)


if __name__ == "__main__":
    unittest.main()
