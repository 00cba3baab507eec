# Merged-finger netlist

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers as mf

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_fingers.py")

SCHEMATIC = """* schematic
.subckt core vdd vss a
+ b
xinner vdd vss a b inner
.ends
"""

# Two fingers of one device, the second with drain and source swapped, a third of
# another length, a shorted dummy, a resistor and wiring between a and b twice
FLAT = """* NGSPICE file created from core_flat.ext
.subckt core_flat b a vdd vss
X0 a g_n vss vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=0.5u
X1 vss g_n a vss sg13_lv_nmos ad=5p pd=12u as=2p ps=6u w=2u l=0.5u
X2 a g_n vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
X3 vss vss vss vss sg13_lv_nmos ad=7p pd=9u as=7p ps=9u w=2u l=0.5u
X4 a_10_20# b vss rppd l=12.8u w=1u
X5 vss vss vss rppd l=12.8u w=1u
C0 a b 1.5f
C1 b a 0.25f
C2 a_10_20# vss 0.1f
C3 g_n vdd 2f
.ends
"""


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def value(line, key):
    for word in line.split():
        if word.startswith(key + "="):
            return mf.number(word.split("=", 1)[1])
    raise KeyError(key)


class Numbers(unittest.TestCase):
    def test_suffixes(self):
        print("merge_fingers: SPICE numbers")
        self.assertAlmostEqual(mf.number("1.9p"), 1.9e-12)
        self.assertAlmostEqual(mf.number("8.09274m"), 8.09274e-3)
        self.assertAlmostEqual(mf.number("2meg"), 2e6)
        self.assertAlmostEqual(mf.number("10u"), 1e-5)

    def test_garbled(self):
        print("merge_fingers: a garbled number fails")
        with self.assertRaises(mf.NetlistError):
            mf.number("p1.9")


class Merge(unittest.TestCase):
    def setUp(self):
        self.text, self.summary = mf.merged_netlist(FLAT, SCHEMATIC)

    def test_ports_in_schematic_order(self):
        print("merge_fingers: ports follow the schematic")
        self.assertIn(".subckt core vdd vss a b\n", self.text)

    def test_fingers_add_up(self):
        print("merge_fingers: widths, gates and junctions add up by net")
        merged = [line for line in device_lines(self.text) if value(line, "l") == 0.5e-6]
        self.assertEqual(len(merged), 1)
        line = merged[0]
        self.assertEqual(line.split()[1:5], ["a", "g_n", "vss", "vss"])
        self.assertAlmostEqual(value(line, "w"), 4e-6)
        self.assertEqual(value(line, "ng"), 2)
        # Drain on a: 1p from X0 and 2p from X1's source side; source on vss: 3p + 5p
        self.assertAlmostEqual(value(line, "ad"), 3e-12)
        self.assertAlmostEqual(value(line, "as"), 8e-12)
        self.assertAlmostEqual(value(line, "pd"), 10e-6)
        self.assertAlmostEqual(value(line, "ps"), 20e-6)

    def test_swapped_order_gives_same_junctions(self):
        print("merge_fingers: the finger order does not change the junctions")
        lines = FLAT.splitlines()
        swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:])
        text, _ = mf.merged_netlist(swapped, SCHEMATIC)
        line = [line for line in device_lines(text) if value(line, "l") == 0.5e-6][0]
        drain = line.split()[1]
        junction = {"a": 3e-12, "vss": 8e-12}
        self.assertAlmostEqual(value(line, "ad"), junction[drain])
        self.assertAlmostEqual(value(line, "as"), junction[line.split()[3]])

    def test_other_length_kept_apart(self):
        print("merge_fingers: another length stays its own device")
        self.assertEqual(len([line for line in device_lines(self.text) if value(line, "l") == 1e-6]), 1)

    def test_dummy_dropped(self):
        print("merge_fingers: shorted dummies are dropped")
        self.assertNotIn("vss vss vss vss", self.text)
        self.assertIn("2 shorted dummies dropped", self.summary)

    def test_resistor_kept_and_renamed(self):
        print("merge_fingers: resistors kept, Magic's node names made safe")
        resistors = [line for line in device_lines(self.text) if "rppd" in line]
        self.assertEqual(len(resistors), 1)
        self.assertNotIn("#", self.text)
        self.assertIn("l=12.8u", resistors[0])

    def test_capacitors_summed(self):
        print("merge_fingers: parallel wiring capacitance summed")
        wiring = {tuple(sorted(line.split()[1:3])): mf.number(line.split()[3])
                  for line in self.text.splitlines() if line.startswith("CW")}
        self.assertAlmostEqual(wiring[("a", "b")], 1.75e-15)
        self.assertAlmostEqual(sum(wiring.values()), 3.85e-15)


class Failures(unittest.TestCase):
    def test_missing_port(self):
        print("merge_fingers: a port missing from the layout fails")
        with self.assertRaises(mf.NetlistError):
            mf.merged_netlist(FLAT.replace(" b ", " bb ").replace("C0 a b", "C0 a bb").replace("C1 b a", "C1 bb a"),
                              SCHEMATIC)

    def test_mos_without_width(self):
        print("merge_fingers: a MOS line without its width fails")
        with self.assertRaises(mf.NetlistError):
            mf.merged_netlist(FLAT.replace(" w=2u l=1u", " l=1u"), SCHEMATIC)

    def test_no_subckt_in_schematic(self):
        print("merge_fingers: a schematic without the cell fails")
        with self.assertRaises(mf.NetlistError):
            mf.merged_netlist(FLAT, SCHEMATIC.replace("core", "other"))

    def test_command_fails_on_empty_input(self):
        print("merge_fingers: the command exits non-zero on an empty extraction")
        with tempfile.TemporaryDirectory() as folder:
            flat = os.path.join(folder, "flat.spice")
            schematic = os.path.join(folder, "core.spice")
            with open(flat, "w") as handle:
                handle.write("")
            with open(schematic, "w") as handle:
                handle.write(SCHEMATIC)
            result = subprocess.run([sys.executable, SCRIPT, flat, schematic, os.path.join(folder, "out.spice")],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertFalse(os.path.exists(os.path.join(folder, "out.spice")))


if __name__ == "__main__":
    unittest.main()
