# Channel bench figures

import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import channel_figures as cf

VDD = 1.2
STEP = 0.1e-9


def pulse(t, onset, charge):
    if t < onset:
        return 0.0
    age = t - onset
    return charge / 31e-9 * (math.exp(-age / 38e-9) - math.exp(-age / 7e-9))


def waveform(events, code=20, pedestal=-2e-3, edge_delay=(25e-9, 1e-9), extra_edge=False, gain=1.67e-3, ripple=0.0):
    """A channel run with known answers: calibration, pedestal gate, then events."""
    done_at, pedestal_at = 1.0e-6, 0.5e-6
    stop = events[-1][0] + 1.0e-6
    rows = []
    count = int(round(stop / STEP)) + 1
    gates = [(pedestal_at, pedestal_at + 320e-9, pedestal)]
    for number, (onset, charge) in enumerate(events):
        opened = onset + edge_delay[number]
        gates.append((opened, opened + 320e-9, pedestal - gain * charge * 1e12))
    for k in range(count):
        t = k * STEP
        trig = any(onset + edge_delay[n] <= t < onset + edge_delay[n] + 50e-9 for n, (onset, _) in enumerate(events))
        if extra_edge:
            trig = trig or (events[0][0] + 150e-9 <= t < events[0][0] + 160e-9)
        gate = any(start <= t < end for start, end, _ in gates)
        vint = 0.8
        for start, end, change in gates:
            if start <= t < end + 100e-9:
                vint = 0.8 + change * min(1.0, (t - start) / 300e-9)
        photo = sum(pulse(t, onset, charge) for onset, charge in events) + ripple * (1 + math.sin(t / 7e-9))
        supply = -5e-3 if t > done_at else -6e-3
        bits = [(code >> b) & 1 for b in range(6)]
        rows.append([t, VDD * trig, vint, VDD * gate, VDD * (t >= done_at), supply, photo]
                    + [VDD * bits[b] for b in (5, 4, 3, 2, 1, 0)])
    return rows


def write(rows, names=cf.COLUMNS):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(" ".join(names) + "\n")
    for row in rows:
        handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    handle.close()
    return handle.name


class ChannelFigures(unittest.TestCase):
    events = [(2.0e-6, 0.16e-12), (3.5e-6, 200e-12)]

    def run_on(self, rows, names=cf.COLUMNS):
        path = write(rows, names)
        try:
            return cf.figures(cf.read_table(path), VDD)
        finally:
            os.unlink(path)

    def test_known_channel(self):
        print("known channel run: two good events")
        found = self.run_on(waveform(self.events))
        self.assertEqual(found["code"], 20)
        self.assertAlmostEqual(found["pedestal"], -2e-3, delta=0.02e-3)
        self.assertAlmostEqual(found["quiet_w"], 6e-3, delta=0.01e-3)
        charges = [event[1] for event in found["events"]]
        self.assertAlmostEqual(charges[0], 0.16e-12, delta=0.005e-12)
        self.assertAlmostEqual(charges[1], 200e-12, delta=5e-12)
        self.assertEqual([event[5] for event in found["events"]], [True, True])

    def test_probe_ripple(self):
        print("a 30 pA ripple on the photocurrent probe adds no event")
        found = self.run_on(waveform(self.events, ripple=30e-12))
        self.assertEqual(len(found["events"]), 2)
        self.assertEqual([event[5] for event in found["events"]], [True, True])

    def test_step_twice_too_large(self):
        print("a step twice the gain fails both events")
        found = self.run_on(waveform(self.events, gain=2 * 1.67e-3 * 1.01))
        self.assertEqual([event[5] for event in found["events"]], [False, False])

    def test_step_of_wrong_sign(self):
        print("a rising step fails both events")
        found = self.run_on(waveform(self.events, gain=-1.67e-3))
        self.assertEqual([event[5] for event in found["events"]], [False, False])

    def test_late_edge(self):
        print("an edge 70 ns after onset fails that event only")
        found = self.run_on(waveform(self.events, edge_delay=(70e-9, 1e-9)))
        self.assertEqual([event[5] for event in found["events"]], [False, True])
        found = self.run_on(waveform(self.events, edge_delay=(25e-9, 70e-9)))
        self.assertEqual([event[5] for event in found["events"]], [True, False])

    def test_second_edge(self):
        print("a second trig edge fails its event")
        found = self.run_on(waveform(self.events, extra_edge=True))
        self.assertEqual([event[5] for event in found["events"]], [False, True])

    def test_missing_column(self):
        print("a table without vint fails")
        rows = [row[:2] + row[3:] for row in waveform(self.events)]
        names = cf.COLUMNS[:2] + cf.COLUMNS[3:]
        with self.assertRaises(cf.BenchError):
            self.run_on(rows, names)

    def test_garbled_number(self):
        print("a garbled number fails, and so does the command")
        path = write(waveform(self.events))
        with open(path) as handle:
            lines = handle.readlines()
        lines[40] = lines[40].replace("e", "x", 1)
        with open(path, "w") as handle:
            handle.writelines(lines)
        try:
            with self.assertRaises(cf.BenchError):
                cf.read_table(path)
            done = subprocess.run([sys.executable, cf.__file__, path, "--vdd", "1.2"], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn("events_ok", done.stdout)
        finally:
            os.unlink(path)

    def test_missing_table(self):
        print("a missing table fails")
        done = subprocess.run([sys.executable, cf.__file__, "/nonexistent/channel.txt", "--vdd", "1.2"],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)

    def test_crossings_both_directions(self):
        print("crossings find rising and falling edges apart")
        times = [0, 1, 2, 3, 4]
        values = [0, 1, 0, 1, 0]
        self.assertEqual(cf.crossings(times, values, 0.5), [0.5, 2.5])
        self.assertEqual(cf.crossings(times, values, 0.5, rising=False), [1.5, 3.5])


if __name__ == "__main__":
    unittest.main(verbosity=1)
