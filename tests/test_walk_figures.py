# Walk bench figures

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import walk_figures as wf


def log(trig, load):
    lines = ["Circuit: walk", "No. of Data Rows : 1200"]
    for one, other in zip(trig, load):
        lines += [f"trig_delay = {one:.6e}", f"load_delay = {other:.6e}"]
    return "\n".join(lines) + "\n"


class WalkFigures(unittest.TestCase):
    trig = [2.10e-9, 2.05e-9, 2.00e-9, 1.97e-9, 1.95e-9]
    load = [1.80e-9, 1.76e-9, 1.73e-9, 1.71e-9, 1.70e-9]

    def test_known_spread(self):
        print("falling delays give 150 ps and 100 ps")
        found = wf.delays(log(self.trig, self.load))
        self.assertAlmostEqual(wf.spread_ps(found["trig_delay"]), 150.0, places=6)
        self.assertAlmostEqual(wf.spread_ps(found["load_delay"]), 100.0, places=6)

    def test_both_orders(self):
        print("the spread is the same whichever charge is slowest")
        rising = wf.delays(log(self.trig[::-1], self.load[::-1]))
        self.assertAlmostEqual(wf.spread_ps(rising["trig_delay"]), 150.0, places=6)
        middle = [2.0e-9, 2.3e-9, 2.0e-9, 1.9e-9, 2.0e-9]
        self.assertAlmostEqual(wf.spread_ps(middle), 400.0, places=6)

    def test_missing_charge(self):
        print("four charges of five fail")
        with self.assertRaises(wf.BenchError):
            wf.delays(log(self.trig[:4], self.load[:4]))

    def test_garbled_and_failed(self):
        print("a garbled or failed delay fails")
        with self.assertRaises(wf.BenchError):
            wf.delays(log(self.trig, self.load).replace("2.000000e-09", "2.0x0e-09"))
        with self.assertRaises(wf.BenchError):
            wf.delays(log(self.trig, self.load).replace("2.000000e-09", "failed"))
        with self.assertRaises(wf.BenchError):
            wf.delays(log(self.trig, [-1e-9] + self.load[1:]))

    def test_command(self):
        print("the command prints ps, and fails on a missing log")
        with tempfile.NamedTemporaryFile("w", suffix=".log", delete=False) as handle:
            handle.write(log(self.trig, self.load))
        try:
            done = subprocess.run([sys.executable, wf.__file__, handle.name], capture_output=True, text=True)
            self.assertEqual(done.returncode, 0)
            self.assertIn("walk_ps = 150", done.stdout)
        finally:
            os.unlink(handle.name)
        done = subprocess.run([sys.executable, wf.__file__, "/nonexistent/run.log"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
