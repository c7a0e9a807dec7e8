# model bench tests

import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import model_bench as bench  # noqa: E402


def blocks(gain_db=74.0, unity=40e6, hold_zero=2e-3, hold_offset=0.129, hold_open=0.1287,
           droop=-0.05, noise_out=0.08, noise_hold=1e-3, up=11.0, down=-11.0, delay=100.0):
    compare = {"a1_db": gain_db, "unity_hz": unity, "output_noise_v": noise_out}
    noise = {"hold_noise_v": noise_hold}
    sample = {"hold_zero_v": hold_zero, "hold_offset_v": hold_offset, "hold_open_v": hold_open,
              "droop_rate_v_per_s": droop, "out_low_v": -1.0, "out_high_v": 1.0}
    comparator = {"hyst_up_mv": up, "hyst_dn_mv": down, "delay_ns": delay}
    return compare, noise, sample, comparator


def store(gain=5000.0, stored=0.1244):
    """A DC store whose residual is the stored correction over A1's gain while it samples."""
    return {"stored_mv": stored * 1e3, "residual_uv": -stored / gain * 1e6}


class Parameters(unittest.TestCase):

    def test_known_loop(self):
        # A1 = 5000, gm2/gm1 = 0.04: a 5 mV sample stores 5000 * 5m / 201
        gain, ratio = 5000.0, 0.04
        stored = gain * 5e-3 / (1 + gain * ratio)
        hold_zero = gain * 1e-3 / (1 + gain * ratio)
        compare, noise, sample, comparator = blocks(gain_db=20 * math.log10(gain), hold_zero=hold_zero,
                                                    hold_offset=hold_zero + stored,
                                                    hold_open=hold_zero + stored - 250e-6)
        values = bench.parameters(compare, noise, sample, comparator, store(gain, stored), 0.6e-6, 5e-3)
        self.assertAlmostEqual(values["a1_gain_sample"], gain, places=6)
        self.assertAlmostEqual(values["gm_ratio"], ratio, places=9)
        self.assertAlmostEqual(values["vos1"], 1e-3 + 5e-3, places=9)
        self.assertAlmostEqual(values["injection"], -250e-6, places=12)
        self.assertAlmostEqual(values["a1_tau"], gain / (2 * math.pi * 40e6), places=12)
        self.assertAlmostEqual(values["noise_sample"], ratio * 1e-3, places=9)
        self.assertAlmostEqual(values["noise_compare"], 0.08 / gain, places=12)
        self.assertAlmostEqual(values["comp_up"], 11e-3, places=12)
        self.assertAlmostEqual(values["comp_delay"], 100e-9, places=15)

    def test_negative_offset_sign_kept(self):
        compare, noise, sample, comparator = blocks(hold_zero=-2e-3, hold_offset=0.125)
        low = bench.parameters(compare, noise, sample, comparator, store(), 0.6e-6, 5e-3)["vos1"]
        compare, noise, sample, comparator = blocks(hold_zero=2e-3, hold_offset=0.129)
        high = bench.parameters(compare, noise, sample, comparator, store(), 0.6e-6, 5e-3)["vos1"]
        self.assertLess(low, 5e-3)
        self.assertGreater(high, 5e-3)
        self.assertAlmostEqual(high - 5e-3, 5e-3 - low, places=12)

    def test_positive_feedback_refused(self):
        compare, noise, sample, comparator = blocks(hold_offset=-0.129)
        with self.assertRaises(bench.ModelError):
            bench.parameters(compare, noise, sample, comparator, store(), 0.6e-6, 5e-3)

    def test_low_gain_kept_and_no_gain_refused(self):
        compare, noise, sample, comparator = blocks(gain_db=18.0, hold_zero=0.0, hold_offset=0.03)
        values = bench.parameters(compare, noise, sample, comparator, store(), 0.6e-6, 5e-3)
        self.assertAlmostEqual(values["a1_gain"], 10 ** 0.9, places=9)
        compare, noise, sample, comparator = blocks(gain_db=-3.0)
        with self.assertRaises(bench.ModelError):
            bench.parameters(compare, noise, sample, comparator, store(), 0.6e-6, 5e-3)

    def test_sampling_gain_apart_from_comparison(self):
        # A1 samples at 2000 and compares at 900: gm2/gm1 and Vos1 follow the sampling gain
        sampling, ratio = 2000.0, 0.14
        stored = sampling * 5e-3 / (1 + sampling * ratio)
        compare, noise, sample, comparator = blocks(gain_db=20 * math.log10(900.0), hold_zero=0.0,
                                                    hold_offset=stored, hold_open=stored)
        values = bench.parameters(compare, noise, sample, comparator, store(sampling, stored), 0.6e-6, 5e-3)
        self.assertAlmostEqual(values["a1_gain"], 900.0, places=6)
        self.assertAlmostEqual(values["a1_gain_sample"], sampling, places=6)
        self.assertAlmostEqual(values["gm_ratio"], ratio, places=9)
        self.assertAlmostEqual(bench.expected_trip(values), 11e-3 / 900.0 - 5e-3 / (1 + sampling * ratio),
                               places=12)

    def test_store_refused(self):
        compare, noise, sample, comparator = blocks()
        for bad in ({"stored_mv": -124.4, "residual_uv": -24.9}, {"stored_mv": 124.4, "residual_uv": 24.9},
                    {"stored_mv": 1e-3, "residual_uv": -24.9}):
            with self.assertRaises(bench.ModelError):
                bench.parameters(compare, noise, sample, comparator, bad, 0.6e-6, 5e-3)

    def test_store_offset_set_once(self):
        self.assertIn(".param vcm=0.15 offset=5.000000e-03",
                      bench.set_store_offset("x\n.param vcm=0.15 offset=0\n.end\n", 5e-3))
        with self.assertRaises(bench.ModelError):
            bench.set_store_offset("x\n.param vcm=0.15\n.end\n", 5e-3)
        with open(os.path.join(HERE, "..", "benches", "offset_dc.sp")) as handle:
            bench.set_store_offset(handle.read(), 5e-3)

    def test_thresholds_out_of_order_refused(self):
        compare, noise, sample, comparator = blocks(up=-11.0, down=11.0)
        with self.assertRaises(bench.ModelError):
            bench.parameters(compare, noise, sample, comparator, store(), 0.6e-6, 5e-3)


class ExpectedTrip(unittest.TestCase):

    def test_known_residual(self):
        # 1 mV over 1 + 5000 * 0.04 leaves 4.975 uV, and 250 uV injected
        # on the hold moves the trip by 0.04 * 250 uV the other way
        values = {"a1_gain": 5000.0, "a1_gain_sample": 5000.0, "gm_ratio": 0.04, "vos1": 1e-3, "injection": 250e-6,
                  "comp_up": 10e-3}
        expected = 10e-3 / 5000 - (1e-3 / 201 - 0.04 * 250e-6)
        self.assertAlmostEqual(bench.expected_trip(values), expected, places=12)
        values["vos1"] = -1e-3
        self.assertAlmostEqual(bench.expected_trip(values), 10e-3 / 5000 + 1e-3 / 201 + 0.04 * 250e-6, places=12)


class RampPlan(unittest.TestCase):

    def test_crossing_time(self):
        # A1 = 10 puts the 20 mV hysteresis band at 2 mV on the input
        values = {"a1_gain": 10.0, "a1_gain_sample": 10.0, "gm_ratio": 0.04, "vos1": 0.0, "injection": 0.0,
                  "comp_up": 10e-3, "comp_down": -10e-3}
        start, delay = bench.ramp_plan(values)
        self.assertAlmostEqual(start, 1e-3 - 4e-3, places=12)
        self.assertAlmostEqual(delay, 51e-6 - 4e-3 / 200.0, places=12)
        self.assertAlmostEqual(start + 200.0 * (51e-6 - delay), bench.expected_trip(values), places=12)

    def test_too_wide_refused(self):
        values = {"a1_gain": 1.5, "a1_gain_sample": 1.5, "gm_ratio": 0.04, "vos1": 0.0, "injection": 0.0,
                  "comp_up": 10e-3, "comp_down": -10e-3}
        with self.assertRaises(bench.ModelError):
            bench.ramp_plan(values)


class LoopTau(unittest.TestCase):

    def test_exponential(self):
        tau, start = 0.6e-6, 23e-6
        times = [start + index * 10e-9 for index in range(1000)]
        values = [0.1 * (1 - math.exp(-(t - start) / tau)) for t in times]
        self.assertAlmostEqual(bench.loop_tau(times, values, start, 0.1), tau, delta=11e-9)

    def test_falling_step(self):
        tau, start = 0.3e-6, 23e-6
        times = [start + index * 10e-9 for index in range(1000)]
        values = [-0.1 * (1 - math.exp(-(t - start) / tau)) for t in times]
        self.assertAlmostEqual(bench.loop_tau(times, values, start, -0.1), tau, delta=11e-9)

    def test_unsettled_refused(self):
        times = [index * 10e-9 for index in range(100)]
        with self.assertRaises(bench.ModelError):
            bench.loop_tau(times, [0.0] * 100, 0.0, 0.1)


class RefreshStatistics(unittest.TestCase):

    def write(self, lines):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write("# period error_v edges decision_s\n" + "".join(line + "\n" for line in lines))
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_worst_either_order(self):
        for errors in ([10e-6, -300e-6, 200e-6], [200e-6, -300e-6, 10e-6]):
            path = self.write([f"{index} {error:.6e} 1 5.5e-05" for index, error in enumerate(errors)])
            statistics = bench.refresh_statistics(path, 3)
            self.assertAlmostEqual(statistics["worst"], -300e-6, places=12)
        path = self.write(["0 -100e-6 1 5.5e-05", "1 250e-6 1 5.5e-05"])
        self.assertAlmostEqual(bench.refresh_statistics(path, 2)["worst"], 250e-6, places=12)

    def test_mean_sigma_and_edges(self):
        path = self.write(["0 1e-6 1 5.5e-05", "1 3e-6 3 5.5e-05", "2 5e-6 2 5.5e-05"])
        statistics = bench.refresh_statistics(path, 3)
        self.assertAlmostEqual(statistics["mean"], 3e-6, places=12)
        self.assertAlmostEqual(statistics["sigma"], 2e-6, places=12)
        self.assertAlmostEqual(statistics["extra_edges_mean"], 1.0, places=12)
        self.assertEqual(statistics["extra_edges_most"], 2)

    def test_short_missing_and_garbled_refused(self):
        with self.assertRaises(bench.ModelError):
            bench.refresh_statistics(self.write(["0 1e-6 1 5.5e-05"]), 2)
        with self.assertRaises(bench.ModelError):
            bench.refresh_statistics("/nonexistent/refresh_errors.txt", 1)
        with self.assertRaises(bench.ModelError):
            bench.refresh_statistics(self.write(["0 one 1 5.5e-05"]), 1)
        with self.assertRaises(bench.ModelError):
            bench.refresh_statistics(self.write(["0 1e-6 0 5.5e-05"]), 1)


class Decks(unittest.TestCase):

    def test_series_offset_on_positive_input(self):
        text = "XBIAS VDDA VSSA VBP kiezo_bias\nXCORE VDDA VSSA INP INN OUTP OUTN kiezo_core\n"
        edited = bench.add_series_offset(text, 5e-3)
        self.assertIn("XCORE VDDA VSSA INP_SERIES INN OUTP OUTN kiezo_core", edited)
        self.assertIn("VSERIES INP_SERIES INP 5.000000e-03", edited)

    def test_series_offset_needs_one_core(self):
        with self.assertRaises(bench.SearchError):
            bench.add_series_offset("XBIAS VDDA VSSA VBP kiezo_bias\n", 5e-3)

    def test_trip_stimulus(self):
        with open(os.path.join(HERE, "..", "benches", "trip.sp")) as handle:
            text = handle.read()
        bench.check_trip_stimulus(text)
        with self.assertRaises(bench.ModelError):
            bench.check_trip_stimulus(text.replace("82u {vcm+26.3m}", "82u {vcm+26.8m}"))
        with self.assertRaises(bench.ModelError):
            bench.check_trip_stimulus(text.replace("first_at - 0.4e-6", "first_at - 0.2e-6"))

    def test_signoff_environment_needed(self):
        saved = {name: os.environ.pop(name) for name in list(os.environ) if name.startswith("SIGNOFF_")}
        self.addCleanup(os.environ.update, saved)
        with self.assertRaises(bench.SearchError):
            bench.signoff_environment()

    def test_echoes(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".log", delete=False)
        handle.write("a1_db = 74.1\nunity_hz = 4.05E+07\nnoise: x\n")
        handle.close()
        self.addCleanup(os.remove, handle.name)
        values = bench.read_echoes(handle.name, ("a1_db", "unity_hz"))
        self.assertEqual(values, {"a1_db": 74.1, "unity_hz": 4.05e7})
        with self.assertRaises(bench.ModelError):
            bench.read_echoes(handle.name, ("a1_db", "output_noise_v"))
        with open(handle.name, "a") as extra:
            extra.write("output_noise_v = \n")
        with self.assertRaises(bench.ModelError):
            bench.read_echoes(handle.name, ("output_noise_v",))


if __name__ == "__main__":
    unittest.main()
