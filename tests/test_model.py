# model bench tests

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import model_bench as bench  # noqa: E402
import kiezo_measure as measure  # noqa: E402


def blocks(gain_db=74.0, unity=40e6, hold_zero=2e-3, hold_offset=0.129, hold_open=0.1287, zero_open=None,
           droop=-0.05, droop_zero=-0.05, noise_out=0.08, noise_hold=1e-3, up=11.0, down=-11.0, delay=100.0):
    """Block readings; by default the zero hold takes the same step and drift as the offset hold."""
    compare = {"a1_db": gain_db, "unity_hz": unity, "output_noise_v": noise_out}
    noise = {"hold_noise_v": noise_hold}
    if zero_open is None:
        zero_open = hold_zero + hold_open - hold_offset
    sample = {"hold_zero_v": hold_zero, "hold_zero_open_v": zero_open,
              "hold_zero_end_v": zero_open + droop_zero * 14e-6, "droop_zero_rate_v_per_s": droop_zero,
              "hold_offset_v": hold_offset, "hold_open_v": hold_open, "hold_end_v": hold_open + droop * 59e-6,
              "droop_rate_v_per_s": droop, "out_low_v": -1.0, "out_high_v": 1.0}
    comparator = {"hyst_up_mv": up, "hyst_dn_mv": down, "delay_ns": delay}
    return compare, noise, sample, comparator


def open_loop(gain=5000.0, ratio=0.04, gain_deg=-0.5, loop_deg=-1.0):
    """The open-loop run's readings for A1's sampling gain and gm2/gm1."""
    return {"sample_db": 20 * math.log10(gain), "sample_deg": gain_deg,
            "loop_db": 20 * math.log10(gain * ratio), "loop_deg": loop_deg}


class Parameters(unittest.TestCase):

    def test_known_loop(self):
        # A1 = 5000, gm2/gm1 = 0.04: a 5 mV sample stores 5000 * 5m / 201
        gain, ratio = 5000.0, 0.04
        stored = gain * 5e-3 / (1 + gain * ratio)
        hold_zero = gain * 1e-3 / (1 + gain * ratio)
        compare, noise, sample, comparator = blocks(gain_db=20 * math.log10(gain), hold_zero=hold_zero,
                                                    hold_offset=hold_zero + stored,
                                                    hold_open=hold_zero + stored - 250e-6)
        values = bench.parameters(compare, noise, sample, comparator, open_loop(gain, ratio), 0.6e-6, 5e-3)
        self.assertAlmostEqual(values["a1_gain_sample"], gain, places=6)
        self.assertAlmostEqual(values["gm_ratio"], ratio, places=9)
        self.assertAlmostEqual(values["vos1"], 1e-3 + 5e-3, places=9)
        self.assertAlmostEqual(values["injection"], -250e-6, places=12)
        self.assertAlmostEqual(values["injection_gain"], 0.0, places=12)
        self.assertAlmostEqual(values["droop_rate"], -0.05, places=9)
        self.assertAlmostEqual(values["droop_slope"], 0.0, places=9)
        self.assertAlmostEqual(values["a1_tau"], gain / (2 * math.pi * 40e6), places=12)
        self.assertAlmostEqual(values["noise_sample"], ratio * 1e-3, places=9)
        self.assertAlmostEqual(values["noise_compare"], 0.08 / gain, places=12)
        self.assertAlmostEqual(values["comp_up"], 11e-3, places=12)
        self.assertAlmostEqual(values["comp_delay"], 100e-9, places=15)

    def test_negative_offset_sign_kept(self):
        compare, noise, sample, comparator = blocks(hold_zero=-2e-3, hold_offset=0.125)
        low = bench.parameters(compare, noise, sample, comparator, open_loop(), 0.6e-6, 5e-3)["vos1"]
        compare, noise, sample, comparator = blocks(hold_zero=2e-3, hold_offset=0.129)
        high = bench.parameters(compare, noise, sample, comparator, open_loop(), 0.6e-6, 5e-3)["vos1"]
        self.assertLess(low, 5e-3)
        self.assertGreater(high, 5e-3)
        self.assertAlmostEqual(high - 5e-3, 5e-3 - low, places=12)

    def test_positive_feedback_refused(self):
        compare, noise, sample, comparator = blocks(hold_offset=-0.129)
        with self.assertRaises(bench.ModelError):
            bench.parameters(compare, noise, sample, comparator, open_loop(), 0.6e-6, 5e-3)

    def test_low_gain_kept_and_no_gain_refused(self):
        compare, noise, sample, comparator = blocks(gain_db=18.0, hold_zero=0.0, hold_offset=0.03)
        values = bench.parameters(compare, noise, sample, comparator, open_loop(), 0.6e-6, 5e-3)
        self.assertAlmostEqual(values["a1_gain"], 10 ** 0.9, places=9)
        compare, noise, sample, comparator = blocks(gain_db=-3.0)
        with self.assertRaises(bench.ModelError):
            bench.parameters(compare, noise, sample, comparator, open_loop(), 0.6e-6, 5e-3)

    def test_sampling_gain_apart_from_comparison(self):
        # A1 samples at 2000 and compares at 900: gm2/gm1 and Vos1 follow the sampling gain
        sampling, ratio = 2000.0, 0.14
        stored = sampling * 5e-3 / (1 + sampling * ratio)
        compare, noise, sample, comparator = blocks(gain_db=20 * math.log10(900.0), hold_zero=0.0,
                                                    hold_offset=stored, hold_open=stored)
        values = bench.parameters(compare, noise, sample, comparator, open_loop(sampling, ratio), 0.6e-6, 5e-3)
        self.assertAlmostEqual(values["a1_gain"], 900.0, places=6)
        self.assertAlmostEqual(values["a1_gain_sample"], sampling, places=6)
        self.assertAlmostEqual(values["gm_ratio"], ratio, places=9)
        self.assertAlmostEqual(bench.expected_trip(values), 11e-3 / 900.0 - 5e-3 / (1 + sampling * ratio),
                               places=12)

    def test_gains_from_the_open_loop_not_the_stored_step(self):
        # a stored step that the loop equation does not give leaves As and gm2/gm1 as the open loop read them
        compare, noise, sample, comparator = blocks(hold_zero=0.0, hold_offset=0.06, hold_open=0.06)
        values = bench.parameters(compare, noise, sample, comparator, open_loop(3000.0, 0.12), 0.6e-6, 5e-3)
        self.assertAlmostEqual(values["a1_gain_sample"], 3000.0, places=6)
        self.assertAlmostEqual(values["gm_ratio"], 0.12, places=9)
        self.assertAlmostEqual(bench.stored_step(values, 5e-3), 3000.0 * 5e-3 / 361.0, places=12)
        self.assertAlmostEqual(bench.stored_step(values, -8e-3), -3000.0 * 8e-3 / 361.0, places=12)

    def test_open_loop_refused(self):
        compare, noise, sample, comparator = blocks()
        for bad in (open_loop(gain_deg=179.0), open_loop(loop_deg=-178.0), open_loop(gain=0.5)):
            with self.assertRaises(bench.ModelError):
                bench.parameters(compare, noise, sample, comparator, bad, 0.6e-6, 5e-3)

    def test_injection_and_droop_follow_the_hold(self):
        # zero hold at 1 mV steps by -20 uV and drifts at -0.1 V/s; the hold at
        # 101 mV steps by -120 uV and drifts at -3.1 V/s
        compare, noise, sample, comparator = blocks(hold_zero=1e-3, zero_open=1e-3 - 20e-6, droop_zero=-0.1,
                                                    hold_offset=0.101, hold_open=0.101 - 120e-6, droop=-3.1)
        values = bench.parameters(compare, noise, sample, comparator, open_loop(), 0.6e-6, 5e-3)
        self.assertAlmostEqual(values["injection_gain"], -1e-3, places=12)
        self.assertAlmostEqual(values["injection"], -19e-6, places=12)
        level_zero = 1e-3 - 20e-6 - 0.1 * 7e-6
        level_offset = 0.101 - 120e-6 - 3.1 * 29.5e-6
        slope = -3.0 / (level_offset - level_zero)
        self.assertAlmostEqual(values["droop_slope"], slope, places=6)
        self.assertAlmostEqual(values["droop_rate"], -0.1 - slope * level_zero, places=9)
        self.assertAlmostEqual(values["droop_rate"] + values["droop_slope"] * level_offset, -3.1, places=9)

    def test_thresholds_out_of_order_refused(self):
        compare, noise, sample, comparator = blocks(up=-11.0, down=11.0)
        with self.assertRaises(bench.ModelError):
            bench.parameters(compare, noise, sample, comparator, open_loop(), 0.6e-6, 5e-3)


class ExpectedTrip(unittest.TestCase):

    def test_known_residual(self):
        # 1 mV over 1 + 5000 * 0.04 leaves 4.975 uV, and 250 uV injected
        # on the hold moves the trip by 0.04 * 250 uV the other way
        values = {"a1_gain": 5000.0, "a1_gain_sample": 5000.0, "gm_ratio": 0.04, "vos1": 1e-3, "injection": 250e-6,
                  "injection_gain": 0.0, "comp_up": 10e-3}
        expected = 10e-3 / 5000 - (1e-3 / 201 - 0.04 * 250e-6)
        self.assertAlmostEqual(bench.expected_trip(values), expected, places=12)
        values["vos1"] = -1e-3
        self.assertAlmostEqual(bench.expected_trip(values), 10e-3 / 5000 + 1e-3 / 201 + 0.04 * 250e-6, places=12)

    def test_injection_following_the_hold(self):
        # 8 mV stores 5000 * 8m / 201 = 199.0 mV, and a share of -1e-3 of it
        # adds -199 uV on the hold, or -7.96 uV at the input through 0.04
        values = {"a1_gain": 5000.0, "a1_gain_sample": 5000.0, "gm_ratio": 0.04, "vos1": 8e-3, "injection": 0.0,
                  "injection_gain": -1e-3, "comp_up": 10e-3}
        sampled = 5000 * 8e-3 / 201
        expected = 10e-3 / 5000 - (8e-3 / 201 + 0.04 * 1e-3 * sampled)
        self.assertAlmostEqual(bench.expected_trip(values), expected, places=12)
        values["vos1"] = -8e-3
        self.assertAlmostEqual(bench.expected_trip(values), 10e-3 / 5000 + 8e-3 / 201 + 0.04 * 1e-3 * sampled,
                               places=12)


class RampPlan(unittest.TestCase):

    def test_crossing_time(self):
        # A1 = 10 puts the 20 mV hysteresis band at 2 mV on the input
        values = {"a1_gain": 10.0, "a1_gain_sample": 10.0, "gm_ratio": 0.04, "vos1": 0.0, "injection": 0.0,
                  "injection_gain": 0.0, "comp_up": 10e-3, "comp_down": -10e-3}
        start, delay = bench.ramp_plan(values)
        self.assertAlmostEqual(start, 1e-3 - 4e-3, places=12)
        self.assertAlmostEqual(delay, 51e-6 - 4e-3 / 200.0, places=12)
        self.assertAlmostEqual(start + 200.0 * (51e-6 - delay), bench.expected_trip(values), places=12)

    def test_too_wide_refused(self):
        values = {"a1_gain": 1.5, "a1_gain_sample": 1.5, "gm_ratio": 0.04, "vos1": 0.0, "injection": 0.0,
                  "injection_gain": 0.0, "comp_up": 10e-3, "comp_down": -10e-3}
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


CASES = os.path.join(HERE, "cases")
ROOT = os.path.join(HERE, "..")


class ModelTwoRamps(unittest.TestCase):
    """The model in Icarus on the trip deck's two ramps, against its static trip point."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        sources = [os.path.join(ROOT, "rtl", "kiezo_sequencer.sv"), os.path.join(ROOT, "model", "kiezo_model.sv"),
                   os.path.join(ROOT, "model", "kiezo_model_tb.sv")]
        print("compiling the model with the sequencer's RTL", flush=True)
        result = subprocess.run(["iverilog", "-g2012", "-s", "kiezo_model_tb", "-o", "kiezo_model_tb.vvp"] + sources,
                                cwd=cls.folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"the model does not compile: {result.stderr}")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def values(self, vos1):
        return {"a1_gain": 1000.0, "a1_gain_sample": 2000.0, "a1_tau": 4e-6, "out_low": -0.57, "out_high": 0.57,
                "loop_tau": 0.2e-6, "gm_ratio": 0.14, "vos1": vos1, "injection": -30e-6, "injection_gain": -1.2e-3,
                "droop_rate": 0.0, "droop_slope": 0.0, "comp_up": 7e-3, "comp_down": -7e-3, "comp_delay": 110e-9,
                "noise_sample": 0.0, "noise_compare": 0.0, "step": bench.TRIP_STEP}

    def test_known_trip_either_sign(self):
        # 8 mV stores 2000 * 8m / 281 = 56.9 mV, whose injection share moves
        # the trip by 9.6 uV, so a swapped sign would miss by 19 uV
        for vos1 in (8e-3, -8e-3):
            values = self.values(vos1)
            bench.write_parameters(os.path.join(self.folder, "quiet.txt"), values)
            print(f"running the model on the two ramps, Vos1 {vos1 * 1e3:+g} mV", flush=True)
            bench.run_model(self.folder, "quiet.txt", ["+mode=trip", "+out=points.txt",
                                                       f"+sample={bench.TRIP_STEP:.6e}"])
            trip, threshold = measure.trip_from_points(os.path.join(self.folder, "points.txt"))
            self.assertAlmostEqual(trip - threshold, bench.expected_trip(values), delta=1.5e-6)

    def test_garbled_parameters_refused(self):
        with open(os.path.join(self.folder, "garbled.txt"), "w") as handle:
            handle.write("a1_gain 1000\ninjection_share -1e-3\n")
        with self.assertRaises(bench.ModelError):
            bench.run_model(self.folder, "garbled.txt", ["+mode=trip", "+out=points.txt"])


def subcircuit(text, name):
    """Lines of one subcircuit, continuations joined."""
    lines = bench.unfold(text.splitlines())
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start:end + 1]


class OpenOffsetLoop(unittest.TestCase):

    def read(self, name):
        with open(os.path.join(CASES, name)) as handle:
            return handle.read()

    def test_extracted_core(self):
        text = self.read("core_extracted.spice")
        opened = bench.open_offset_loop(text)
        self.assertTrue(opened.startswith(text.rstrip("\n")))
        copy = subcircuit(opened, "kiezo_core_open")
        self.assertEqual(copy[0].split()[-17:], ("VDDA VSSA INP INN OUTP OUTN HOLDP HOLDN S1 S1B VBP VBPC VBN VBNC "
                                                 "VCMO GATEP GATEN").split())
        devices = {line.split()[0]: line.split() for line in copy[1:-1]}
        self.assertEqual(devices["X91"][1:5], ["fp", "GATEP", "xa2_sp", "xa2_sp"])
        self.assertEqual(devices["X147"][1:5], ["xa2_sp", "GATEP", "fp", "xa2_sp"])
        self.assertEqual(devices["X72"][1:5], ["xa2_sn", "GATEN", "fn", "xa2_sn"])
        self.assertEqual(devices["X130"][1:5], ["fn", "GATEN", "xa2_sn", "xa2_sn"])
        self.assertIn("as=0.76p", devices["X130"])

        # switches, hold capacitors and wiring keep their nets
        self.assertEqual(devices["X33"][1:5], ["HOLDP", "S1", "midp", "VSSA"])
        self.assertEqual(devices["X4"][1:5], ["midn", "S1", "HOLDN", "VSSA"])
        self.assertEqual(devices["X92"][1:3], ["HOLDP", "VDDA"])
        self.assertEqual(devices["Cw47"][1:3], ["HOLDP", "fp"])
        self.assertEqual(devices["X2"][1:5], ["fp", "INN", "xa1_tail", "VDDA"])
        self.assertEqual(len(copy), len(subcircuit(text, "kiezo_core")))

    def test_schematic_core(self):
        with open(os.path.join(HERE, "..", "netlist", "kiezo_core.spice")) as handle:
            text = handle.read()
        copy = subcircuit(bench.open_offset_loop(text), "kiezo_core_open")
        aux = [line.split() for line in copy if line.split()[-1:] == ["kiezo_aux_amp"]]
        self.assertEqual(len(aux), 1)
        self.assertEqual(aux[0][3:5], ["GATEP", "GATEN"])
        switches = [line for line in copy if "HOLDP" in line.split() and "kiezo_tgate" in line]
        self.assertEqual(len(switches), 1)

    def test_deck_matches_the_copy(self):
        with open(os.path.join(HERE, "..", "netlist", "kiezo_core.spice")) as handle:
            copy = subcircuit(bench.open_offset_loop(handle.read()), "kiezo_core_open")
        with open(os.path.join(HERE, "..", "model", "sample_gain.sp")) as handle:
            deck = [line.split() for line in handle if line.startswith("XCORE ")]
        self.assertEqual(len(deck), 1)
        self.assertEqual(deck[0][-1], "kiezo_core_open")
        self.assertEqual(len(deck[0]) - 2, len(copy[0].split()) - 2)
        self.assertEqual(deck[0][-3:-1], ["gatep", "gaten"])

    def test_refused(self):
        text = self.read("core_extracted.spice")
        one_side = "\n".join(line for line in text.splitlines() if not line.startswith(("X72 ", "X130 ")))
        for bad, reason in ((self.read("core_hold_gate.spice"), "not one of A2's input devices"),
                            (one_side, "moved 2 gates off HOLDP and 0 off HOLDN"),
                            (text + text, "2 definitions"),
                            (text.replace("kiezo_core", "kiezo_core_x"), "0 definitions"),
                            (text.replace(".ends kiezo_core\n", "").replace(".ends kiezo_tgate", ""), "no .ends"),
                            (text.replace("Cw0 HOLDN HOLDP", "Cw0 GATEP HOLDP"), "already has a net GATEP"),
                            ("XA2 VDDA VSSA HOLDN HOLDP FP FN VBP kiezo_aux_amp\n".join(
                                ["\n".join(text.splitlines()[:2]) + "\n", "\n".join(text.splitlines()[2:])]),
                             "does not take HOLDP and HOLDN")):
            with self.assertRaises(bench.ModelError) as caught:
                bench.open_offset_loop(bad)
            self.assertIn(reason, str(caught.exception))

    def test_parameters_kept_last(self):
        text = self.read("core_extracted.spice").replace("VBNC VCMO\n", "VBNC VCMO params: trim=0\n", 1)
        copy = subcircuit(bench.open_offset_loop(text), "kiezo_core_open")
        self.assertEqual(copy[0].split()[-4:], ["GATEP", "GATEN", "params:", "trim=0"])

    def test_unfold(self):
        self.assertEqual(bench.unfold(["X1 a b", "+ c d", "X2 e", "+f"]), ["X1 a b c d", "X2 e f"])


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
