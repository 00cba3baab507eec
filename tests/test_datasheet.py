"""Datasheet figures"""

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import datasheet  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def ramp_back(onset, height, settle, step=1e-9, end=3e-6):
    """Baseline of 5 mV, a jump of height at onset, then a linear return over settle."""
    times, values = [], []
    t = 0.0
    while t <= end:
        if t < onset:
            value = 5e-3
        elif t < onset + settle:
            value = 5e-3 + height * (1 - (t - onset) / settle)
        else:
            value = 5e-3
        times.append(t)
        values.append(value)
        t += step
    return times, values


class Recovery(unittest.TestCase):
    def test_known_return(self):
        # Height 100 mV returning linearly over 1 us leaves a 2 mV band at 980 ns
        times, values = ramp_back(1e-6, 0.1, 1e-6)
        found = datasheet.recovery_time(times, values, 1e-6, 2e-3)
        self.assertAlmostEqual(found * 1e9, 980, delta=2)

    def test_undershoot_counts(self):
        times, values = ramp_back(1e-6, -0.1, 0.5e-6)
        found = datasheet.recovery_time(times, values, 1e-6, 2e-3)
        self.assertAlmostEqual(found * 1e9, 490, delta=2)

    def test_no_return_fails(self):
        times, values = ramp_back(1e-6, 0.1, 5e-6)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.recovery_time(times, values, 1e-6, 2e-3)

    def test_onset_outside_record_fails(self):
        times, values = ramp_back(1e-6, 0.1, 1e-6)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.recovery_time(times, values, 0.1e-6, 2e-3)


class DecisionNoise(unittest.TestCase):
    def test_fast_noise_averaged(self):
        self.assertAlmostEqual(datasheet.decision_noise(1.0, 0.0), math.sqrt(math.pi / 30), places=6)

    def test_slow_noise_kept(self):
        self.assertAlmostEqual(datasheet.decision_noise(1.0, 1.0), 1.0, places=9)

    def test_mixed(self):
        found = datasheet.decision_noise(2.0, 1.0)
        self.assertAlmostEqual(found, math.sqrt(1.0 + 3.0 * math.pi / 30), places=9)

    def test_slow_above_total_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.decision_noise(1.0, 2.0)


class BaselineShift(unittest.TestCase):
    def test_known_shift(self):
        self.assertAlmostEqual(datasheet.baseline_shift_pe(200, 1e3, 2e-6), 0.1, places=9)

    def test_scales_with_rate(self):
        self.assertAlmostEqual(datasheet.baseline_shift_pe(200, 1e4, 2e-6), 1.0, places=9)

    def test_zero_current_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.baseline_shift_pe(200, 1e3, 0)


class Printed(unittest.TestCase):
    def test_values(self):
        text = "x\nvpe_mv = 1.9889e+01\njitter_ps = 2.4e+03\nvpe_mv_other = 3\n"
        self.assertEqual(datasheet.printed(text, "vpe_mv"), [19.889])

    def test_garbled_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.printed("vpe_mv = nanx\n", "vpe_mv")

    def test_one_printed_needs_exactly_one(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.log")
            with open(path, "w") as handle:
                handle.write("ipe = 1e-6\nipe = 2e-6\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.one_printed(path, "ipe")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.one_printed(path, "vpe_mv")


class TrimmedMean(unittest.TestCase):
    def test_known_mean(self):
        self.assertAlmostEqual(datasheet.mean_trimmed([(-1.0, 0.5), (2.0, 0.7)]), 0.6)

    def test_trimmed_not_untrimmed(self):
        self.assertAlmostEqual(datasheet.mean_trimmed([(0.5, -1.0), (0.7, 2.0)]), 0.5)

    def test_none_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.mean_trimmed([])


class IntegratorGain(unittest.TestCase):
    def gain(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "post.log")
            with open(path, "w") as handle:
                handle.write(text)
            return datasheet.integrator_gain(path)

    def test_known_gain(self):
        text = ("event1_charge_pc = 0.16\nevent1_step_mv = -0.2\n"
                "event2_charge_pc = 200\nevent2_step_mv = -300\n")
        self.assertAlmostEqual(self.gain(text), 1.5)

    def test_rising_step_is_negative(self):
        self.assertAlmostEqual(self.gain("event2_charge_pc = 200\nevent2_step_mv = 300\n"), -1.5)

    def test_missing_and_garbled_fail(self):
        for text in ("event2_charge_pc = 200\n", "event2_charge_pc = 200\nevent2_step_mv = nan\n",
                     "event2_charge_pc = 0\nevent2_step_mv = -3\n", "event2_charge_pc = 200\n"
                     "event2_step_mv = -300\nevent2_step_mv = -300\n"):
            with self.assertRaises(datasheet.DatasheetError):
                self.gain(text)


class ModelSweep(unittest.TestCase):
    def write(self, folder, lines):
        path = os.path.join(folder, "model", "tt")
        os.makedirs(path)
        with open(os.path.join(path, "model.log"), "w") as handle:
            handle.write("code = 33\n" + "".join(lines))

    def test_straight_line_and_one_bump(self):
        with tempfile.TemporaryDirectory() as folder:
            # vint falls 2 mV/pC from 0.8 V; 100 pC sits 2 mV high
            values = {0: 0.8, 50: 0.7, 100: 0.602, 150: 0.5, 200: 0.4}
            self.write(folder, [f"charge_pc = {q} crossing_ns = 2.0 vint_v = {v}\n" for q, v in values.items()])
            charges, vint, inl = datasheet.model_sweep(folder, "tt")
            self.assertEqual(charges, [0, 50, 100, 150, 200])
            self.assertAlmostEqual(vint[2], 0.602)
            # Line through the points: slope -1.9996 mV/pC; the bump is the largest deviation
            worst = max(range(5), key=lambda k: abs(inl[k]))
            self.assertEqual(worst, 2)
            self.assertGreater(inl[2], 0.3)
            self.assertLess(inl[2], 0.5)

    def test_missing_and_garbled_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.model_sweep(folder, "tt")
            self.write(folder, ["charge_pc = 10 crossing_ns = 2.0 vint_v = fast\n"])
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.model_sweep(folder, "tt")


class Tables(unittest.TestCase):
    def test_sources_and_sigma(self):
        text = datasheet.performance_table(
            [(os.path.join(CASES, "datasheet_values.csv"), False),
             (os.path.join(CASES, "datasheet_core_values.csv"), True)], "From a test.")
        lines = text.split("\n")
        self.assertEqual(lines[0], "From a test.")
        walk = lines.index("   * - walk")
        self.assertEqual(lines[walk + 2], "     - 168.8")
        self.assertEqual(lines[walk + 3], "     - 195.2")
        self.assertEqual(lines[walk + 6], "     - extracted core")
        spread = lines.index("   * - threshold_spread")
        self.assertEqual(lines[spread + 2], "     - 0.06289 (sigma, 30 samples)")
        model = lines.index("   * - energy_inl")
        self.assertEqual(lines[model + 6], "     - model")
        core = lines.index("   * - core_zin")
        self.assertEqual(lines[core + 6], "     - extracted")
        headroom = lines.index("   * - headroom_quiet")
        self.assertEqual(lines[headroom + 2], "     - -122.6 to -117.9 (2 samples)")

    def test_settings_columns(self):
        for order in ((1.08, 1.32), (1.32, 1.08)):
            with tempfile.TemporaryDirectory() as folder:
                path = os.path.join(folder, "values.csv")
                with open(path, "w") as handle:
                    handle.write("row,where,value,unit,netlist\nsnr,ff_cold,20.5,dB,schematic\n")
                    for vdd in order:
                        handle.write(f'snr_hot,"ff_cold temp=70.0 vdd={vdd}",{19.9 if vdd == 1.32 else 20.1},dB,schematic\n')
                lines = datasheet.performance_table([(path, False)], "run").split("\n")
            self.assertEqual(lines.index("     - ff_cold temp=70.0 vdd=1.08"), lines.index("     - ff_cold") + 1)
            self.assertEqual(lines.index("     - ff_cold temp=70.0 vdd=1.32"), lines.index("     - ff_cold") + 2)
            snr = lines.index("   * - snr")
            self.assertEqual(lines[snr + 5:snr + 8], ["     - 20.5", "     - ", "     - "])
            hot = lines.index("   * - snr_hot")
            self.assertEqual(lines[hot + 5:hot + 8], ["     - ", "     - 20.1", "     - 19.9"])

    def test_trimmed_sigmas(self):
        found = datasheet.trimmed_sigmas(os.path.join(CASES, "datasheet_values.csv"))
        self.assertAlmostEqual(found["ss_hot"], 0.06745, places=5)
        self.assertAlmostEqual(found["tt"], 0.06289, places=5)

    def test_garbled_values_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "values.csv")
            with open(path, "w") as handle:
                handle.write("row,where,value,unit,netlist\nwalk,tt,fast,ps,schematic\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.performance_table([(path, False)], "run")
            with open(path, "w") as handle:
                handle.write("row,where,value,unit,netlist\nwalk,nokit,1,ps,schematic\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.performance_table([(path, False)], "run")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.trimmed_sigmas(path)

    def test_core_size(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "magic.log")
            with open(path, "w") as handle:
                handle.write("core: 23 rows\ncore: 260.6 x 674.6 um\n")
            self.assertEqual(datasheet.core_size(path), (260.6, 674.6))
            with open(path, "w") as handle:
                handle.write("core: 23 rows\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.core_size(path)

    def test_markers(self):
        text = "a\n.. x begin\n\nold\n\n.. x end\nb\n"
        self.assertEqual(datasheet.replace_between(text, ".. x begin", ".. x end", "new"),
                         "a\n.. x begin\n\nnew\n\n.. x end\nb\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.replace_between("a\n", ".. x begin", ".. x end", "new")


if __name__ == "__main__":
    unittest.main()
