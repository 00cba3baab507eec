# Noise split figures

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import noise_split as ns

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "noise_split.py")


def table(devices, total):
    lines = ["inoise_total = 1.0e-04", f"onoise_total = {total:.10e}"]
    for name, value in devices.items():
        lines.append(f"onoise_total_{name} = {value:.10e}")
        lines.append(f"onoise_total_{name}_thermal = {value:.10e}")
        lines.append(f"onoise_total_{name}_body 1/f noise = 0.0000000000e+00")
    return "\n".join(lines) + "\n"


DEVICES = {
    "n.xdut.xinput.xmia1.nsg13_lv_pmos": 3e-4,
    "n.xdut.xinput.xmca.nsg13_lv_pmos": 4e-4,
    "n.xdut.xsplit.xmda.nsg13_lv_nmos": 2e-4,
    "r.xsipm.rsk": 1e-4,
    "rsup": 2e-5,
}
TOTAL = (3e-4 ** 2 + 4e-4 ** 2 + 2e-4 ** 2 + 1e-4 ** 2 + 2e-5 ** 2) ** 0.5


class NoiseSplit(unittest.TestCase):
    def test_known_split(self):
        print("two input devices of 300 and 400 uV give 500 uV")
        blocks, summed, total = ns.split(table(DEVICES, TOTAL))
        self.assertAlmostEqual(blocks["input"], 5e-4, places=12)
        self.assertAlmostEqual(blocks["splitter"], 2e-4, places=12)
        self.assertAlmostEqual(blocks["sipm"], 1e-4, places=12)
        self.assertAlmostEqual(blocks["bench"], 2e-5, places=12)
        self.assertAlmostEqual(summed, TOTAL, places=12)

    def test_sources_not_counted_twice(self):
        print("a device's own sources stay under its total")
        kept = ns.device_totals(ns.read_parts(table(DEVICES, TOTAL))[0])
        self.assertEqual(sorted(kept), sorted(DEVICES))

    def test_total_mismatch_fails(self):
        print("devices that do not add up to the total fail")
        with self.assertRaises(ns.NoiseError):
            ns.split(table(DEVICES, 2 * TOTAL))
        with self.assertRaises(ns.NoiseError):
            ns.split(table(DEVICES, TOTAL / 2))

    def test_unknown_block_fails(self):
        print("a device in an unknown block fails")
        devices = dict(DEVICES)
        devices["n.xdut.xmystery.xm1.nsg13_lv_nmos"] = 1e-6
        with self.assertRaises(ns.NoiseError):
            ns.split(table(devices, TOTAL))

    def test_garbled_and_missing_fail(self):
        print("a garbled value, a missing total and an empty table fail")
        with self.assertRaises(ns.NoiseError):
            ns.split(table(DEVICES, TOTAL).replace("3.0000000000e-04", "nan?", 1))
        with self.assertRaises(ns.NoiseError):
            ns.split("\n".join(line for line in table(DEVICES, TOTAL).split("\n")
                               if not line.startswith("onoise_total =")))
        with self.assertRaises(ns.NoiseError):
            ns.split(f"onoise_total = {TOTAL}\n")

    def test_command_line(self):
        print("the command prints the blocks, and fails on a missing file")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "noise_parts.txt")
            with open(path, "w") as handle:
                handle.write(table(DEVICES, TOTAL))
            done = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("noise_input_uv = 500", done.stdout)
            missing = subprocess.run([sys.executable, SCRIPT, os.path.join(folder, "none.txt")],
                                     capture_output=True, text=True)
            self.assertNotEqual(missing.returncode, 0)


if __name__ == "__main__":
    unittest.main()
