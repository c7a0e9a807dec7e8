# bench measurement tests

import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import kiezo_measure as measure  # noqa: E402


def clipped_pole_trip(rate, gain_db=70.0, pole_ns=2.0, clip=1.0, threshold=25e-3,
                      decision=10e-3, delay=100e-9, lead=2e-3, step=1e-9):
    """Input and output slope at the delayed trip edge of a clipped single pole."""
    gain = 10 ** (gain_db / 20)
    tau = gain * pole_ns * 1e-9
    vin, vout, t = threshold - lead, -clip, 0.0
    decided = None
    for _ in range(int(200e-6 / step)):
        drive = (gain * (vin - threshold) - vout) / tau
        vout = min(clip, max(-clip, vout + step * drive))
        vin += rate * step
        t += step
        if decided is None and vout > decision:
            decided = t
        if decided is not None and t >= decided + delay:
            slope = (gain * (vin - threshold) - vout) / tau
            return vin, slope, threshold + decision / gain
    raise AssertionError("stand-in never tripped")


class ZeroSlopeTrip(unittest.TestCase):

    def test_clipped_70db_pole(self):
        v1, s1, static = clipped_pole_trip(100.0)
        v2, s2, _ = clipped_pole_trip(200.0)
        print(f"  clipped 70 dB: edges at {v1 * 1e6:.1f} and {v2 * 1e6:.1f} uV, static {static * 1e6:.1f} uV")
        trip = measure.zero_slope_trip([(v1, s1), (v2, s2)])
        self.assertAlmostEqual(trip, static, delta=5e-6)
        two_rate = 2 * v1 - v2
        self.assertGreater(abs(two_rate - static), 50e-6, "stand-in too mild to tell the methods apart")

    def test_unclipped_60db_pole(self):
        v1, s1, static = clipped_pole_trip(50.0, gain_db=60.0, clip=10.0)
        v2, s2, _ = clipped_pole_trip(100.0, gain_db=60.0, clip=10.0)
        self.assertAlmostEqual(measure.zero_slope_trip([(v1, s1), (v2, s2)]), static, delta=5e-6)

    def test_both_orders(self):
        points = [(25.30e-3, 1.0e5), (25.70e-3, 2.1e5)]
        self.assertEqual(measure.zero_slope_trip(points), measure.zero_slope_trip(points[::-1]))
        self.assertAlmostEqual(measure.zero_slope_trip(points), 25.30e-3 - 0.40e-3 / 1.1, delta=1e-12)

    def test_offset_below_threshold(self):
        trip = measure.zero_slope_trip([(24.60e-3, 1e5), (24.80e-3, 2e5)])
        self.assertAlmostEqual(trip, 24.40e-3, delta=1e-12)

    def test_refuses_bad_points(self):
        for points in ([(25e-3, 1e5)], [(25e-3, 1e5), (25.1e-3, 1.01e5)], [(25e-3, -1e5), (25.2e-3, 2e5)],
                       [(25.4e-3, 1e5), (25.2e-3, 2e5)]):
            with self.assertRaises(measure.MeasureError):
                measure.zero_slope_trip(points)


class SettleTime(unittest.TestCase):

    def wave(self, step, tau=0.6e-6, start=1e-6, stop=15e-6, points=4000):
        times = [stop * i / points for i in range(points + 1)]
        values = [0.2 + (step * (1 - math.exp(-(t - start) / tau)) if t > start else 0.0) for t in times]
        return times, values

    def test_single_pole_one_percent(self):
        times, values = self.wave(0.125)
        settle, step = measure.settle_time(times, values, 1e-6, 0.01, 1e-3)
        self.assertAlmostEqual(settle, 0.6e-6 * math.log(100), delta=0.02e-6)
        self.assertAlmostEqual(step, 0.125, delta=5e-4)

    def test_negative_step(self):
        times, values = self.wave(-0.125, tau=1.2e-6)
        settle, step = measure.settle_time(times, values, 1e-6, 0.01, 1e-3)
        self.assertAlmostEqual(settle, 1.2e-6 * math.log(100), delta=0.04e-6)
        self.assertLess(step, 0)

    def test_unsettled_and_flat(self):
        times = [i * 1e-8 for i in range(1000)]
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(times, [t * 1e4 for t in times], 0.0, 0.01, 1e-3)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(times, [0.3] * len(times), 0.0, 0.01, 1e-3)


class TripEdge(unittest.TestCase):

    def test_inside(self):
        measure.check_trip_edge(25.2e-3, 75e-6, (23e-3, 26e-3), 81e-6, 64e-6)

    def test_at_ramp_top(self):
        with self.assertRaises(measure.MeasureError):
            measure.check_trip_edge(26.0e-3, 75e-6, (23e-3, 26e-3), 81e-6, 64e-6)
        with self.assertRaises(measure.MeasureError):
            measure.check_trip_edge(23.05e-3, 75e-6, (23e-3, 26e-3), 81e-6, 64e-6)

    def test_early_or_late(self):
        with self.assertRaises(measure.MeasureError):
            measure.check_trip_edge(25.2e-3, 60e-6, (23e-3, 26e-3), 81e-6, 64e-6)
        with self.assertRaises(measure.MeasureError):
            measure.check_trip_edge(25.2e-3, 81.5e-6, (23e-3, 26e-3), 81e-6, 64e-6)

    def test_swapped_ramp(self):
        with self.assertRaises(measure.MeasureError):
            measure.check_trip_edge(25.2e-3, 75e-6, (26e-3, 23e-3), 81e-6, 64e-6)


class SettleToFinal(unittest.TestCase):

    def wave(self, final, tau, start=2e-6, stop=60e-6, points=6000):
        times = [stop * i / points for i in range(points + 1)]
        return times, [final * (1 - math.exp(-(t - start) / tau)) if t > start else 0.0 for t in times]

    def test_rising_bias(self):
        times, values = self.wave(1e-6, 1e-6)
        settle, final = measure.settle_to_final(times, values, 2e-6, 0.02, 0.2e-6)
        self.assertAlmostEqual(settle, 1e-6 * math.log(50), delta=0.02e-6)
        self.assertAlmostEqual(final, 1e-6, delta=1e-9)

    def test_negative_current_and_late_start(self):
        times, values = self.wave(-1e-6, 2e-6)
        settle, final = measure.settle_to_final(times, values, 3e-6, 0.02, 0.2e-6)
        self.assertAlmostEqual(settle, 2e-6 * math.log(50) - 1e-6, delta=0.04e-6)
        self.assertLess(final, 0)

    def test_overshoot_counts(self):
        times = [i * 1e-8 for i in range(4001)]
        values = [1e-6 * (1 + 0.5 * math.exp(-t / 2e-6)) for t in times]
        settle, _ = measure.settle_to_final(times, values, 0.0, 0.02, 0.2e-6)
        self.assertAlmostEqual(settle, 2e-6 * math.log(25), delta=0.04e-6)

    def test_dead_or_unsettled(self):
        times = [i * 1e-8 for i in range(1000)]
        with self.assertRaises(measure.MeasureError):
            measure.settle_to_final(times, [1e-9] * len(times), 0.0, 0.02, 0.2e-6)
        with self.assertRaises(measure.MeasureError):
            measure.settle_to_final(times, [1e-6 * (1 + t * 1e5) for t in times], 0.0, 0.02, 0.2e-6)


class Droop(unittest.TestCase):

    def test_known_answer(self):
        droop, ratio = measure.input_referred_droop(0.010, 0.135, 5e-3, 0.1340, 0.1315)
        self.assertAlmostEqual(ratio, 25.0, delta=1e-9)
        self.assertAlmostEqual(droop, 100e-6, delta=1e-9)
        rise, _ = measure.input_referred_droop(0.010, 0.135, 5e-3, 0.1315, 0.1340)
        self.assertAlmostEqual(rise, droop, delta=1e-12)

    def test_wrong_polarity(self):
        with self.assertRaises(measure.MeasureError):
            measure.input_referred_droop(0.135, 0.010, 5e-3, 0.134, 0.1315)


class Edges(unittest.TestCase):

    def test_counts_inside_windows_only(self):
        times = [i * 1e-7 for i in range(1000)]
        high = lambda t: any(a <= t < b for a, b in ((10e-6, 12e-6), (30e-6, 31e-6), (70e-6, 75e-6)))
        values = [1.2 if high(t) else 0.0 for t in times]
        windows = [(25e-6, 50e-6), (5e-6, 20e-6)]
        self.assertEqual(measure.rising_edges(times, values, 0.36, 0.84, windows), 2)
        self.assertEqual(measure.rising_edges(times, values, 0.36, 0.84, windows[::-1]), 2)
        self.assertEqual(measure.rising_edges(times, values, 0.36, 0.84, [(50e-6, 60e-6)]), 0)

    def test_refuses_bad_windows(self):
        times = [i * 1e-7 for i in range(100)]
        with self.assertRaises(measure.MeasureError):
            measure.rising_edges(times, [0.0] * 100, 0.36, 0.84, [(5e-6, 2e-6)])
        with self.assertRaises(measure.MeasureError):
            measure.rising_edges(times, [0.0] * 100, 0.36, 0.84, [(5e-6, 20e-6)])


class PostEntries(unittest.TestCase):

    def run_entry(self, entry, files):
        with tempfile.TemporaryDirectory() as folder:
            for name, text in files.items():
                with open(os.path.join(folder, name), "w") as handle:
                    handle.write(text)
            result = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "kiezo_measure.py"), entry],
                                    env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)
        return result

    TRIP_HEAD = "threshold 25e-3\nrefresh 64e-6\n"

    def test_trip_prints_error(self):
        points = "point 25.7e-3 2e5 140e-6 145e-6 23e-3 27e-3\npoint 25.4e-3 1e5 75e-6 81e-6 23e-3 26e-3\n"
        result = self.run_entry("trip", {"trip_points.txt": self.TRIP_HEAD + points})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("error_uv = 100.000", result.stdout)

    def test_trip_missing_and_garbled(self):
        self.assertEqual(self.run_entry("trip", {}).returncode, 1)
        garbled = self.run_entry("trip", {"trip_points.txt": self.TRIP_HEAD +
                                          "point 25.3e-3 x 75e-6 81e-6 23e-3 26e-3\npoint 25.6e-3 2e5 140e-6 145e-6 23e-3 27e-3\n"})
        self.assertEqual(garbled.returncode, 1)
        short = self.run_entry("trip", {"trip_points.txt": self.TRIP_HEAD + "point 25.3e-3 1e5 75e-6 81e-6 23e-3 26e-3\n"})
        self.assertEqual(short.returncode, 1)
        no_time = self.run_entry("trip", {"trip_points.txt": self.TRIP_HEAD +
                                          "point 25.4e-3 1e5 23e-3 26e-3\npoint 25.7e-3 2e5 23e-3 27e-3\n"})
        self.assertEqual(no_time.returncode, 1)

    def test_trip_at_ramp_top(self):
        points = "point 25.4e-3 1e5 75e-6 81e-6 23e-3 26e-3\npoint 26.0e-3 2e5 142e-6 145e-6 23e-3 26e-3\n"
        result = self.run_entry("trip", {"trip_points.txt": self.TRIP_HEAD + points})
        self.assertEqual(result.returncode, 1)
        self.assertIn("room to spare", result.stderr)

    def test_startup_prints_settling(self):
        wave = "".join(f"{i * 1e-8:.8e} {1e-6 * (1 - math.exp(-i * 1e-8 / 1e-6)):.8e}\n" for i in range(4001))
        files = {"unit.dat": wave, "startup.txt": "start 0\nfraction 0.02\nleast_value 0.2e-6\n"}
        result = self.run_entry("startup", files)
        self.assertEqual(result.returncode, 0, result.stderr)
        settle = float(result.stdout.split("settle_us = ")[1].split()[0])
        self.assertAlmostEqual(settle, math.log(50), delta=0.02)

    def test_startup_dead_bias_gives_bound(self):
        wave = "".join(f"{i * 1e-8:.8e} {2e-11 + 1e-9 * math.exp(-i * 1e-8 / 1e-6):.8e}\n" for i in range(4001))
        files = {"unit.dat": wave, "startup.txt": "start 1e-6\nfraction 0.02\nleast_value 0.2e-6\n"}
        result = self.run_entry("startup", files)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("did not start", result.stdout)
        settle = float(result.stdout.split("settle_us = ")[1].split()[0])
        self.assertAlmostEqual(settle, 39.0, delta=1e-3)
        unit = float(result.stdout.split("unit_ua = ")[1].split()[0])
        self.assertLess(unit, 1e-4)

    def test_startup_late_bias_settles(self):
        times = [i * 1e-8 for i in range(4001)]
        values = [0.0 if t < 5e-6 else 1e-6 * (1 - math.exp(-(t - 5e-6) / 1e-6)) for t in times]
        settle, final, note = measure.startup_settle(times, values, 1e-6, 0.02, 0.2e-6)
        self.assertEqual(note, "")
        self.assertAlmostEqual(settle, 4e-6 + 1e-6 * math.log(50), delta=0.03e-6)
        self.assertAlmostEqual(final, 1e-6, delta=1e-9)

    def test_startup_dead_bias_bound(self):
        times = [i * 1e-8 for i in range(4001)]
        settle, final, note = measure.startup_settle(times, [1e-9] * len(times), 1e-6, 0.02, 0.2e-6)
        self.assertAlmostEqual(settle, times[-1] - 1e-6, delta=1e-12)
        self.assertIn("did not start", note)

    def test_startup_unsettled_bias_bound(self):
        times = [i * 1e-8 for i in range(4001)]
        values = [0.0 if t < 36e-6 else 1e-6 * (1 - math.exp(-(t - 36e-6) / 0.5e-6)) for t in times]
        settle, _, note = measure.startup_settle(times, values, 1e-6, 0.02, 0.2e-6)
        self.assertIn("had not settled", note)
        self.assertGreater(settle, 35e-6)
        self.assertLess(settle, 39e-6)

    def test_startup_dead_garbled_or_missing(self):
        head = "start 0\nfraction 0.02\nleast_value 0.2e-6\n"
        garbled = "".join(f"{i * 1e-8:.8e} 1e-11\n" for i in range(100)) + "4e-6 x\n"
        self.assertEqual(self.run_entry("startup", {"unit.dat": garbled, "startup.txt": head}).returncode, 1)
        self.assertEqual(self.run_entry("startup", {"startup.txt": head}).returncode, 1)

    def test_startup_missing_key(self):
        result = self.run_entry("startup", {"unit.dat": "0 0\n", "startup.txt": "start 0\nfraction 0.02\n"})
        self.assertEqual(result.returncode, 1)

    def test_settle_missing_wave(self):
        result = self.run_entry("settle", {"settle.txt": "start 1e-6\nfraction 0.01\nleast_step 1e-3\n"})
        self.assertEqual(result.returncode, 1)

    def test_droop_missing_key(self):
        result = self.run_entry("droop", {"droop.txt": "hold_zero 0.01\nhold_offset 0.135\noffset 5e-3\nhold_start 0.134\n"})
        self.assertEqual(result.returncode, 1)

    def test_edges_garbled_wave(self):
        result = self.run_entry("edges", {"windows.txt": "supply 1.2\nwindow 0 1e-6\n", "trip.dat": "0 0\nnan 1\n"})
        self.assertEqual(result.returncode, 1)

    def edge_files(self, extra):
        wave = "".join(f"{i * 1e-7:.7e} {1.2 if 300 <= i < 320 or 600 <= i < 650 else 0.0}\n" for i in range(1000))
        return {"trip.dat": wave, "windows.txt": "supply 1.2\nwindow 1e-6 40e-6\nwindow 70e-6 99e-6\n" + extra}

    def test_edges_counts_and_expects(self):
        result = self.run_entry("edges", self.edge_files("expect 55e-6 65e-6 1\nplace 23.05e-6 23e-6 0.2e-6\n"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("false_trips = 1", result.stdout)

    def test_edges_missing_expected_trip(self):
        result = self.run_entry("edges", self.edge_files("expect 80e-6 90e-6 1\n"))
        self.assertEqual(result.returncode, 1)

    def test_edges_misplaced_stimulus(self):
        result = self.run_entry("edges", self.edge_files("place 23.5e-6 23e-6 0.2e-6\n"))
        self.assertEqual(result.returncode, 1)

    def test_unknown_entry(self):
        self.assertEqual(self.run_entry("nothing", {}).returncode, 2)


if __name__ == "__main__":
    unittest.main(verbosity=2)
