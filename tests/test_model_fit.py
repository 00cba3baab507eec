"""Model fit and figures"""

import math
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_fit  # noqa: E402


def pole_transfer(frequency, gain, poles_s):
    response = complex(gain)
    for tau in poles_s:
        response /= 1 + 2j * math.pi * frequency * tau
    return response


def poles_response(gain, taus):
    points = []
    for k in range(61):
        frequency = 1e5 * 10 ** (k / 20)
        response = pole_transfer(frequency, gain, taus)
        points.append((frequency, abs(response), math.degrees(math.atan2(response.imag, response.real))))
    # unwrap the phase as ngspice's cph does
    unwrapped, previous = [], None
    for frequency, magnitude, degrees in points:
        if previous is not None:
            while degrees - previous > 180:
                degrees -= 360
            while degrees - previous < -180:
                degrees += 360
        unwrapped.append((frequency, magnitude, degrees))
        previous = degrees
    return unwrapped


TIMING_LOG = """
code = 33
next_code = 34
quiet_next = 0.0031
quiet_thr0 = -0.0014
quiet_thr1 = -0.0111
quiet_code0 = -0.1493
quiet_code32 = -0.0059
quiet_code63 = 0.1329
trip_thr0 = -0.0003
trip_thr1 = -0.0004
"""


class TransferFit(unittest.TestCase):
    def test_recovers_gain_and_poles(self):
        print("transfer fit: four known poles")
        known = [30e-9, 2.4e-9, 0.6e-9, 0.25e-9]
        fit = model_fit.fit_transfer(poles_response(11000.0, known))
        self.assertAlmostEqual(fit["gain"] / 11000.0, 1.0, places=3)
        for found, pole in zip(fit["poles_s"], known):
            self.assertAlmostEqual(found / pole, 1.0, places=2)

    def test_poles_response(self):
        fit = model_fit.fit_transfer(poles_response(11000.0, [30e-9, 2.4e-9, 0.8e-9]), poles=3)
        for found, pole in zip(fit["poles_s"], [30e-9, 2.4e-9, 0.8e-9]):
            self.assertAlmostEqual(found / pole, 1.0, places=3)

    def test_inverted_transfer_gives_negative_gain(self):
        print("transfer fit: inverted sign")
        fit = model_fit.fit_transfer(poles_response(-5000.0, [20e-9, 3e-9, 1e-9, 0.3e-9]))
        self.assertAlmostEqual(fit["gain"] / -5000.0, 1.0, places=3)

    def test_too_few_points_fail(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_transfer(poles_response(1.0, [1e-9])[:5])


class Nonlinearity(unittest.TestCase):
    def test_known_bump(self):
        print("energy INL: a bump of 0.1 on a slope of 0.5")
        charges = [0, 1, 2, 3, 4]
        rising = [0.5 * x + (0.1 if x == 2 else 0.0) for x in charges]
        falling = [1.0 - 0.5 * x + (0.1 if x == 2 else 0.0) for x in charges]
        self.assertAlmostEqual(model_fit.inl_percent(charges, rising), 4.0)
        self.assertAlmostEqual(model_fit.inl_percent(charges, falling), 4.0)

    def test_full_scale_counts_from_no_charge(self):
        charges = [10, 20, 30, 40, 50]
        outputs = [0.5 * x + (0.1 if x == 30 else 0.0) for x in charges]
        self.assertAlmostEqual(model_fit.inl_percent(charges, outputs), 100 * 0.08 / 25)

    def test_straight_line_is_zero(self):
        self.assertAlmostEqual(model_fit.inl_percent([10, 100, 250], [0.7, 0.55, 0.3]), 0.0, places=9)

    def test_flat_output_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.inl_percent([10, 100, 250], [0.5, 0.5, 0.5])


class WorstDifference(unittest.TestCase):
    def test_picks_the_largest_in_both_orders(self):
        print("crossing error: worst of unequal differences")
        model = {10: 2500.0, 40: 1800.0, 250: 1200.0}
        transistors = {10: 2530.0, 40: 1750.0, 250: 1190.0}
        self.assertEqual(model_fit.worst_difference(model, transistors), (40, 50.0))
        self.assertEqual(model_fit.worst_difference(transistors, model), (40, 50.0))

    def test_different_charges_fail(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.worst_difference({10: 1.0}, {40: 1.0})


def comparator_rows(slope, pole, area, exponent, delay, trip=0.0, start=-0.005):
    """Load ramp from 1 ns and the edge of a comparator with an input pole,
    from the fit's own pole and integral, sampled every 20 ps"""
    rows = [(k * 2e-11, start + slope * max(k * 2e-11 - 1e-9, 0.0), -0.5)
            for k in range(int((1e-9 + 2 * (trip - start) / slope + 3e-9) / 2e-11))]
    filtered = model_fit.pole_filtered(rows, pole)
    crossing = model_fit.crossing(filtered, 0, trip, True)
    edge = model_fit.turn_time(filtered, trip, crossing, area, exponent) + delay
    return [(t, v, max(-0.5, min(0.5, (t - edge) / 1e-10))) for t, v, _ in rows]


def edge_of(rows):
    return model_fit.crossing(rows, 1, 0.0, True)


GRID = (0.0, 0.45e-9)
SLOPES = (2e6, 5e6, 1e7, 2e7)


class Comparator(unittest.TestCase):
    def check_prediction(self, truth, trip=0.0):
        ramps = [comparator_rows(slope, *truth, trip=trip) for slope in SLOPES]
        pole, area, exponent, delay, residual = model_fit.fit_comparator(ramps, trip, GRID, refine_steps=0)
        self.assertLess(residual, 3e-12)
        # a ramp the fit has not seen
        unseen = comparator_rows(3.5e6, *truth, trip=trip)
        predicted = comparator_rows(3.5e6, pole, area, exponent, delay, trip=trip)
        self.assertAlmostEqual(edge_of(predicted), edge_of(unseen), delta=5e-12)
        return pole, delay

    def test_integrating_comparator(self):
        print("comparator fit: ramps of a known area, exponent and delay")
        pole, delay = self.check_prediction((0.0, 2e-10, 0.3, 0.3e-9))
        self.assertLess(pole, 0.15e-9)

    def test_comparator_behind_a_pole(self):
        print("comparator fit: ramps through a known input pole")
        self.check_prediction((0.45e-9, 2e-11, 0.55, 0.05e-9))

    def test_trip_moves_the_crossing(self):
        self.check_prediction((0.0, 2e-10, 0.3, 0.3e-9), trip=0.002)
        ramps = [comparator_rows(slope, 0.0, 2e-10, 0.3, 0.3e-9, trip=0.002) for slope in SLOPES]
        self.assertGreater(model_fit.fit_comparator(ramps, 0.0, GRID, refine_steps=0)[4], 10e-12)

    def test_turn_after_a_dip(self):
        print("comparator fit: turn of an overdrive that dips below the trip")
        # 1 mV for 1 ns (area 1e-12 V s), then -1 mV for 1 ns (back to zero),
        # then 2 mV: exponent 1, the area 1.5e-12 is reached 0.75 ns into the
        # third part, and the first part alone never reaches it
        rows = [(0.0, 0.001, 0), (1e-9, 0.001, 0), (1e-9 + 1e-15, -0.001, 0), (2e-9, -0.001, 0),
                (2e-9 + 1e-15, 0.002, 0), (4e-9, 0.002, 0)]
        self.assertAlmostEqual(model_fit.turn_time(rows, 0.0, 0.0, 1.5e-12), 2.75e-9, delta=1e-13)
        self.assertAlmostEqual(model_fit.turn_time(rows, 0.0, 0.0, 0.5e-12), 0.5e-9, delta=1e-13)
        self.assertIsNone(model_fit.turn_time(rows, 0.0, 0.0, 5e-12))
        table = model_fit.TurnTable(rows, 0.0, 0.0)
        self.assertEqual(table.time(1.5e-12), model_fit.turn_time(rows, 0.0, 0.0, 1.5e-12))

    def test_no_edge_fails(self):
        rows = [(k * 1e-11, k * 1e-4, -0.5) for k in range(100)]
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_comparator([rows] * 4, 0.0, GRID, refine_steps=0)

    def test_hysteresis_step(self):
        print("comparator fit: hysteresis step on a ramp")
        rows = []
        for k in range(1000):
            time = k * 1e-10
            load = -0.01 + 2e5 * time
            if time >= 50e-9:
                load += 0.0075 * (1 - math.exp(-(time - 50e-9) / 2.3e-9))
            rows.append((time, load, 0.5 if time >= 50e-9 else -0.5))
        self.assertAlmostEqual(model_fit.hysteresis_step(rows), 0.0075, delta=0.0001)
        with self.assertRaises(model_fit.FitError):
            model_fit.hysteresis_step(rows[:550])

    def test_garbled_waveform_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.read_waveform(os.path.join(ROOT, "tests", "cases", "model_ramp_garbled.txt"))


class Parsing(unittest.TestCase):
    def test_timing_log(self):
        values = model_fit.timing_values(TIMING_LOG)
        self.assertEqual(values["code"], 33)
        self.assertEqual(values["trip_thr1"], -0.0004)

    def test_missing_value_fails(self):
        print("parsing: a missing and a garbled value must fail")
        with self.assertRaises(model_fit.FitError):
            model_fit.timing_values(TIMING_LOG.replace("trip_thr1 = -0.0004\n", ""))

    def test_neighbour_code_must_be_next(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.timing_values(TIMING_LOG.replace("next_code = 34", "next_code = 35"))

    def test_garbled_value_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.timing_values(TIMING_LOG.replace("trip_thr1 = -0.0004", "trip_thr1 = nan"))
        with self.assertRaises(model_fit.FitError):
            model_fit.timing_values(TIMING_LOG.replace("trip_thr1 = -0.0004", "trip_thr1 = 4.2.1"))

    def test_charges_as_ngspice_echoes_them(self):
        text = "crossing 1E-11 = 2.5e-09\ncrossing 4E-11 = 1.8e-09\n"
        self.assertEqual(model_fit.crossing_values(text, [10, 40]), {10.0: 2.5e-9, 40.0: 1.8e-9})
        with self.assertRaises(model_fit.FitError):
            model_fit.crossing_values(text, [10, 40, 100])

    def test_garbled_energy_line_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.energy_values("energy 1E-11 = 0.78 0.76\n", [10])


class Parameters(unittest.TestCase):
    def fitted(self):
        timing = model_fit.timing_values(TIMING_LOG)
        transfer = {"gain": 11000.0, "poles_s": [30e-9, 2.4e-9, 0.8e-9, 0.3e-9]}
        energy = {0.0: [0.78, 0.776, 0.1], 10.0: [0.78, 0.7593, 0.5], 250.0: [0.78, 0.3585, 1.1]}
        ota = {"ota_out": 0.36, "ota_gain": 80.0, "ota_lowest": 0.05}
        comparator = (0.5e-9, 2e-10, 0.3, 0.8e-9, 0.002)
        return model_fit.parameters(timing, transfer, comparator, energy, ota, 320.0)

    def test_levels_and_signs(self):
        print("parameters: offset, LSB, threshold, hysteresis and energy table from known runs")
        values = self.fitted()
        self.assertAlmostEqual(values["lsb_v"], 0.0045)
        self.assertAlmostEqual(values["offset_v"], -0.0011 - 0.0045)
        self.assertAlmostEqual(values["threshold_v"], -0.0011 - (-0.0107))
        self.assertAlmostEqual(values["hysteresis_v"], 0.002)
        self.assertAlmostEqual(values["pedestal_v"], -0.004)
        self.assertAlmostEqual(values["energy_step_1_v"], -0.0167)
        self.assertAlmostEqual(values["energy_step_2_v"], -0.4175)
        self.assertAlmostEqual(values["integrator_gain_v_per_c"] * 240e-12 / 0.4008, 1.0)
        self.assertAlmostEqual(values["load_limit_v"], 1.1004)
        self.assertAlmostEqual(values["comparator_pole_ns"], 0.5)
        self.assertAlmostEqual(values["comparator_area"], 0.2)
        self.assertAlmostEqual(values["comparator_exponent"], 0.3)
        self.assertAlmostEqual(values["comparator_delay_ns"], 0.8)
        self.assertAlmostEqual(values["input_pole_ns"], 30.0)
        self.assertAlmostEqual(values["mirror_pole_ns"], 0.8)
        self.assertAlmostEqual(values["cascode_pole_ns"], 0.3)

    def test_inverted_transfer_fails(self):
        timing = model_fit.timing_values(TIMING_LOG)
        with self.assertRaises(model_fit.FitError):
            model_fit.parameters(timing, {"gain": -1.0, "poles_s": [1e-9] * 4}, (0, 0, 1, 0, 0), {}, {}, 320.0)


if __name__ == "__main__":
    unittest.main()


class Decks(unittest.TestCase):
    def test_compose_includes_and_settings(self):
        print("decks: includes made absolute, settings at the top of .control")
        sys.path.insert(0, os.path.join(ROOT, "model"))
        import model_run
        template = "Title\n.include benches/sipm.spice\n.control\n.include benches/common/trip.ctl\n.endc\n"
        text = model_run.compose(template, "/root", "/h.spice", "/n.spice", {"code": 33})
        lines = text.split("\n")
        self.assertEqual(lines[:4], ["Title", ".include /h.spice", ".include /n.spice",
                                     ".include /root/benches/sipm.spice"])
        self.assertEqual(lines[4:8], [".control", "set num_threads=1", "set code = 33",
                                      ".include /root/benches/common/trip.ctl"])
        self.assertTrue(text.endswith(".end\n"))
