"""Loop breaking and figures of the loop-gain bench"""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import loop_gain  # noqa: E402

CORE = """* two cells
.subckt core vdd vss anode drain_a
XM6 anode xinput_cg_a drain_a anode sg13_lv_pmos w=2400u l=0.2u ng=240
XM17 vdd anode xinput_cg_a vdd sg13_lv_pmos w=60u l=0.5u
+ ng=12
XM29 vss gate_na xinput_cg_a vss sg13_lv_nmos w=14.1u l=4u ng=6
.ends
.subckt other a b
XM1 a xinput_cg_a anode a sg13_lv_pmos w=1u l=1u ng=1
.ends
"""


class BreakLoop(unittest.TestCase):
    def test_gate_moved_and_probes_added(self):
        text, driver = loop_gain.break_loop(CORE, "anode", "core", ("xinput_cg_a", "cg_a"), "anode")
        lines = text.split("\n")
        self.assertEqual(driver, "xinput_cg_a")
        self.assertIn("XM6 anode loop_anode drain_a anode sg13_lv_pmos w=2400u l=0.2u ng=240", lines)
        ends = lines.index(".ends")
        self.assertEqual(lines[ends - 2], "vloop_anode loop_anode xinput_cg_a dc 0 ac {vac_anode}")
        self.assertEqual(lines[ends - 1], "iloop_anode 0 loop_anode dc 0 ac {iac_anode}")
        # The booster itself and the other cell keep their nets
        self.assertIn("XM17 vdd anode xinput_cg_a vdd sg13_lv_pmos w=60u l=0.5u ng=12", lines)
        self.assertIn("XM1 a xinput_cg_a anode a sg13_lv_pmos w=1u l=1u ng=1", lines)

    def test_no_device_fails(self):
        with self.assertRaises(loop_gain.LoopError):
            loop_gain.break_loop(CORE, "cathode", "core", ("xinput_cg_c", "cg_c"), "cathode")

    def test_two_devices_fail(self):
        doubled = CORE.replace("XM29 vss gate_na xinput_cg_a vss", "XM29 anode xinput_cg_a drain_a anode")
        with self.assertRaises(loop_gain.LoopError):
            loop_gain.break_loop(doubled, "anode", "core", ("xinput_cg_a",), "anode")

    def test_missing_cell_fails(self):
        with self.assertRaises(loop_gain.LoopError):
            loop_gain.break_loop(CORE, "servo", "integrator", ("servo",), "shift")


class Figures(unittest.TestCase):
    TEXT = "\n".join(f"{loop}_{kind} = {value}" for loop in ("anode", "cathode", "servo")
                     for kind, value in (("pm_deg", 85.4), ("ugf_hz", 1.2e6), ("low_gain_db", 33.7)))

    def test_all_read(self):
        found = loop_gain.figures("noise\n" + self.TEXT + "\n")
        self.assertEqual(found["servo_pm_deg"], 85.4)
        self.assertEqual(len(found), 9)

    def test_worst_booster_either_side(self):
        self.assertEqual(loop_gain.worst_booster({"anode_pm_deg": 50.0, "cathode_pm_deg": 80.0}), 50.0)
        self.assertEqual(loop_gain.worst_booster({"anode_pm_deg": 80.0, "cathode_pm_deg": 50.0}), 50.0)

    def test_missing_fails(self):
        with self.assertRaises(loop_gain.LoopError):
            loop_gain.figures(self.TEXT.replace("servo_pm_deg", "servo_pm"))

    def test_garbled_fails(self):
        with self.assertRaises(loop_gain.LoopError):
            loop_gain.figures(self.TEXT.replace("= 85.4", "= nan", 1))

    def test_repeated_fails(self):
        with self.assertRaises(loop_gain.LoopError):
            loop_gain.figures(self.TEXT + "\nanode_pm_deg = 50\n")


if __name__ == "__main__":
    unittest.main()
