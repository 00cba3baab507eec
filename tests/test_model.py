"""Channel model in Icarus against a reference integration"""

import math
import os
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "hesper_trim_model.sv")
SOURCES = [MODEL, os.path.join(ROOT, "model", "model_bench.sv")]
GATE_BENCH = os.path.join(ROOT, "tests", "model_gate_bench.sv")
EXAMPLE = os.path.join(ROOT, "tests", "cases", "model_example.params")


def read_params(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            words = line.split("#")[0].split()
            if words:
                values[words[0]] = float(words[1])
    return values


def reference_crossing(p, code, charge_pc, step=0.5e-12):
    """Trig delay after onset by a fine integration of the same equations"""
    static = p["offset_v"] + p["lsb_v"] * (code - 32) - p["threshold_v"]
    area = p["comparator_area"] * 1e-9
    exponent = p["comparator_exponent"]
    taus = [p[name] * 1e-9 for name in ("input_pole_ns", "mirror_pole_ns", "cascode_pole_ns", "load_pole_ns",
                                         "comparator_pole_ns")]
    nodes = [0.0, 0.0, 0.0, static, static]
    drive = -area
    time = 0.0
    while time < 20e-9:
        current = charge_pc * 1e-12 / 31e-9 * (math.exp(-time / 38e-9) - math.exp(-time / 7e-9))
        inputs = [current, nodes[0], nodes[1], p["transimpedance_ohm"] * nodes[2] + static, nodes[3]]
        for k in range(5):
            nodes[k] += step * (inputs[k] - nodes[k]) / taus[k]
        rate = math.copysign(abs(nodes[4]) ** exponent, nodes[4])
        drive = min(area, max(-area, drive + step * rate))
        time += step
        if drive >= 0:
            return (time + p["comparator_delay_ns"] * 1e-9) * 1e9
    raise AssertionError("the reference never crossed")


class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="model_test_")
        cls.program = os.path.join(cls.folder, "bench.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.program] + SOURCES, check=True)
        cls.gate_program = os.path.join(cls.folder, "gate.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.gate_program, MODEL, GATE_BENCH], check=True)

    def run_bench(self, *arguments):
        result = subprocess.run(["vvp", "-n", self.program, "+charges=10,250", "+gate_delay_ns=2"]
                                + list(arguments), capture_output=True, text=True)
        return result.returncode, result.stdout + result.stderr

    def results(self, output):
        found = {}
        for line in output.split("\n"):
            words = line.split()
            if words[:1] == ["charge_pc"]:
                found[float(words[2])] = (float(words[5]), float(words[8]))
        return found

    def test_crossing_and_code_follow_the_equations(self):
        print("model: crossing times against a fine reference integration")
        status, output = self.run_bench(f"+model_params={EXAMPLE}")
        self.assertEqual(status, 0, output)
        p = read_params(EXAMPLE)
        code = max(c for c in range(64) if p["offset_v"] + p["lsb_v"] * (c - 32) <= 0)
        self.assertIn(f"code = {code}", output)
        found = self.results(output)
        for charge in (10.0, 250.0):
            expected = reference_crossing(p, code, charge)
            self.assertAlmostEqual(found[charge][0], expected, delta=0.002, msg=f"{charge} pC")

    def test_energy_table(self):
        print("model: vint from the energy table, pedestal and reset level")
        status, output = self.run_bench(f"+model_params={EXAMPLE}")
        self.assertEqual(status, 0, output)
        p = read_params(EXAMPLE)
        found = self.results(output)
        # The gate opens 2 ns late and shuts before the input pole's tail has
        # gone, so about 0.1 % of the charge is missed
        for charge, step in ((10.0, p["energy_step_1_v"]), (250.0, p["energy_step_3_v"])):
            self.assertAlmostEqual(found[charge][1], p["reset_level_v"] + p["pedestal_v"] + step, delta=1e-3)

    def test_quiet_gate_and_release(self):
        print("model: a gate after a long quiet wait, and a comparator release")
        result = subprocess.run(["vvp", "-n", self.gate_program, f"+model_params={EXAMPLE}"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        values = {}
        for line in result.stdout.split("\n"):
            words = line.split()
            if len(words) == 3 and words[1] == "=":
                values[words[0]] = float(words[2])
        p = read_params(EXAMPLE)
        self.assertAlmostEqual(values["quiet_vint"], p["reset_level_v"] + p["pedestal_v"], delta=1e-6)
        self.assertAlmostEqual(values["reset_vint"], p["reset_level_v"], delta=1e-9)
        overdrive = p["offset_v"] + p["lsb_v"] * 31
        expected = p["comparator_area"] / overdrive ** p["comparator_exponent"] + p["comparator_delay_ns"]
        self.assertAlmostEqual(values["fire_delay_ns"], expected, delta=0.002)

    def test_plusarg_overrides_the_file(self):
        print("model: a plusarg overrides its parameter")
        status, output = self.run_bench(f"+model_params={EXAMPLE}", "+offset_v=-0.0005")
        self.assertEqual(status, 0, output)
        self.assertIn("code = 32", output)

    def test_missing_file_fails(self):
        print("model: missing, short and garbled parameter files must stop the run")
        status, output = self.run_bench(f"+model_params={self.folder}/absent.params")
        self.assertIn("cannot open", output)

    def test_missing_parameter_fails(self):
        path = os.path.join(self.folder, "short.params")
        with open(EXAMPLE) as source, open(path, "w") as handle:
            handle.write("".join(line for line in source if not line.startswith("lsb_v")))
        status, output = self.run_bench(f"+model_params={path}")
        self.assertIn("lsb_v is missing", output)

    def test_garbled_line_fails(self):
        path = os.path.join(ROOT, "tests", "cases", "model_garbled.params")
        status, output = self.run_bench(f"+model_params={path}")
        self.assertIn("garbled", output)
        self.assertNotIn("charge_pc", output)


if __name__ == "__main__":
    unittest.main()
