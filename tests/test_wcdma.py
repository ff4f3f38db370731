import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, ".."))
import wcdma  # noqa: E402
from model import cascade  # noqa: E402

VDD = 1.8
TIMING = {"tstart": 0.0, "period": 1.0, "ncycles": 6, "gsm": 0, "settle": 0, "vdd": VDD}


def square_waves(bits1, bits2):
    """Waveforms whose DOUT and DOUT2 hold each cycle's bit from its middle to the next middle."""
    count = len(bits1)
    edges = np.arange(1, 2 * count + 2) / 2
    time = np.sort(np.concatenate([np.linspace(0, count + 0.5, 20 * count + 11), edges - 1e-12]))
    cycle = np.clip(np.floor(time - 0.5).astype(int), 0, count - 1)
    waves = {"time": time}
    for name, bits in (("dout", bits1), ("dout2", bits2)):
        waves[f"v({name})"] = np.where(np.asarray(bits)[cycle] > 0, VDD, 0.0)
    waves["v(en2)"] = np.full(time.size, VDD)
    waves["v(refp)"] = np.full(time.size, 1.4)
    waves["v(refn)"] = np.full(time.size, 0.4)
    waves["v(vcm)"] = np.full(time.size, 0.9)
    # P1_2 high from 0.1 to 0.35 of each cycle
    waves[f"v({wcdma.SAMPLING_NET})"] = np.where((time % 1 > 0.1) & (time % 1 < 0.35), VDD, 0.0)
    for net in wcdma.STAGE_NETS.values():
        # Differential output 0.2 V as P1_2 falls, 0.3 V at the end of P1 and -0.4 V in P2, common mode 0.9 V
        phase = time % 1
        differential = np.where(phase < 0.4, 0.2, np.where(phase < 0.5, 0.3, -0.4))
        waves[f"v({net}p)"] = 0.9 + differential / 2
        waves[f"v({net}n)"] = 0.9 - differential / 2
    return waves


class Bits(unittest.TestCase):
    def test_bits_are_read_as_clk_rises_at_the_cycle_end(self):
        bits1 = [1, -1, -1, 1, 1, -1]
        bits2 = [-1, -1, 1, -1, 1, 1]
        samples = wcdma.cycles(square_waves(bits1, bits2), TIMING)
        np.testing.assert_array_equal(samples["y1"], bits1)
        np.testing.assert_array_equal(samples["y2"], bits2)

    def test_held_states_are_read_at_each_phase_end(self):
        samples = wcdma.cycles(square_waves([1] * 6, [1] * 6), TIMING)
        np.testing.assert_allclose(samples["i3_p1"], 0.3)
        np.testing.assert_allclose(samples["i3_p2"], -0.4)
        np.testing.assert_allclose(samples["i4_cm_p2"], 0.9)

    def test_sampled_states_are_read_just_before_p1_2_falls(self):
        samples = wcdma.cycles(square_waves([1] * 6, [1] * 6), TIMING)
        np.testing.assert_allclose(samples["i3_s"], 0.2)
        np.testing.assert_allclose(samples["i4_s"], 0.2)
        np.testing.assert_allclose(samples["x2"], 0.2)
        self.assertTrue(np.all(samples["sampled"]))

    def test_idle_cycles_fall_back_to_the_phase_end(self):
        waves = square_waves([1] * 6, [1] * 6)
        idle = waves["time"] < 2
        waves["v(en2)"][idle] = 0.0
        waves[f"v({wcdma.SAMPLING_NET})"][idle] = 0.0
        samples = wcdma.cycles(waves, TIMING)
        np.testing.assert_array_equal(samples["sampled"], [False, False, True, True, True, True])
        np.testing.assert_allclose(samples["i3_s"], [0.3, 0.3, 0.2, 0.2, 0.2, 0.2])

    def test_running_cycle_without_a_sample_fails(self):
        waves = square_waves([1] * 6, [1] * 6)
        waves[f"v({wcdma.SAMPLING_NET})"][(waves["time"] > 3) & (waves["time"] < 4)] = 0.0
        samples = wcdma.cycles(waves, TIMING)
        wcdma.require_sampled(samples, samples["cycle"] != 4)
        with self.assertRaises(ValueError):
            wcdma.require_sampled(samples, samples["cycle"] > 2)

    def test_idle_cycle_fails_where_a_sample_is_needed(self):
        waves = square_waves([1] * 6, [1] * 6)
        idle = waves["time"] < 2
        waves["v(en2)"][idle] = 0.0
        samples = wcdma.cycles(waves, TIMING)
        wcdma.require_sampled(samples, samples["cycle"] > 2)
        with self.assertRaises(ValueError):
            wcdma.require_sampled(samples, samples["cycle"] > 1)

    def test_sampling_instants(self):
        time = np.linspace(0, 3, 3001)
        level = np.where((time > 0.2) & (time < 0.7), VDD, 0.0)
        level = np.where((time > 2.3) & (time < 2.85), VDD, level)
        instants = wcdma.sampling_instants(time, level, 0.0, 1.0, 3, VDD)
        self.assertAlmostEqual(instants[0], 0.7, delta=1e-3)
        self.assertTrue(np.isnan(instants[1]))
        self.assertAlmostEqual(instants[2], 2.85, delta=1e-3)
        twice = np.where((time % 1 > 0.2) & (time % 1 < 0.4) | (time % 1 > 0.6) & (time % 1 < 0.8), VDD, 0.0)
        with self.assertRaises(ValueError):
            wcdma.sampling_instants(time, twice, 0.0, 1.0, 3, VDD)

    def test_undecided_output_fails(self):
        waves = square_waves([1] * 6, [1] * 6)
        waves["v(dout2)"] = np.full(waves["time"].size, VDD / 2)
        with self.assertRaises(ValueError):
            wcdma.cycles(waves, TIMING)

    def test_short_run_fails(self):
        waves = square_waves([1] * 6, [1] * 6)
        with self.assertRaises(ValueError):
            wcdma.cycles(waves, dict(TIMING, ncycles=8))


class Figures(unittest.TestCase):
    def test_mean_error_against_the_sampled_input(self):
        bits = np.array([1, 1, 1, -1] * 10, dtype=float)          # mean 0.5
        self.assertAlmostEqual(wcdma.mean_error_pct(bits, np.full(40, 0.49)), 1.0)
        self.assertAlmostEqual(wcdma.mean_error_pct(-bits, np.full(40, -0.49)), 1.0)
        self.assertAlmostEqual(wcdma.mean_error_pct(bits, np.full(40, -0.5)), 100.0)

    def test_mean_error_of_unequal_lengths_fails(self):
        with self.assertRaises(ValueError):
            wcdma.mean_error_pct(np.ones(4), np.ones(5))

    def test_held_peak_takes_the_larger_magnitude_in_either_order(self):
        self.assertEqual(wcdma.held_peak(np.array([0.3, -0.7]), np.array([0.5])), 0.7)
        self.assertEqual(wcdma.held_peak(np.array([0.5]), np.array([-0.7, 0.3])), 0.7)

    def test_cascade_word(self):
        y1 = np.array([1, -1, 1, 1, -1])
        y2 = np.array([1, 1, -1, 1, -1])
        # Y[n] = Y1[n-2] + 4 (Y2[n] - 2 Y2[n-1] + Y2[n-2]) for n = 2, 3, 4
        expected = [1 + 4 * (-1 - 2 + 1), -1 + 4 * (1 + 2 + 1), 1 + 4 * (-1 - 2 - 1)]
        np.testing.assert_array_equal(wcdma.cascade(y1, y2), expected)

    def test_cascade_of_unequal_streams_fails(self):
        with self.assertRaises(ValueError):
            wcdma.cascade(np.ones(5), np.ones(4))

    def test_window_is_blackman_harris(self):
        window = wcdma.blackman_harris(200)
        self.assertAlmostEqual(window[0], 6e-5, places=6)
        self.assertAlmostEqual(window.max(), 1.0, places=3)
        np.testing.assert_allclose(window, window[::-1])

    def test_windowed_dc_error(self):
        self.assertAlmostEqual(wcdma.windowed_dc_error_pct(np.full(200, 0.26), 0.25), 1.0)
        # The window weights the middle, so a step in the middle reads half of it.
        step = np.where(np.arange(200) < 100, 0.0, 0.5)
        self.assertAlmostEqual(wcdma.windowed_dc_error_pct(step, 0.0), 25.0, places=6)

    def test_windowed_dc_error_of_nan_fails(self):
        word = np.full(200, 0.25)
        word[7] = np.nan
        with self.assertRaises(ValueError):
            wcdma.windowed_dc_error_pct(word, 0.25)


def first_stage(x, int1=0.5, int2=0.5):
    """The ideal first stage of model/cascade.py with its integrator gains free."""
    y1, i2 = np.empty_like(x), np.empty_like(x)
    state1 = state2 = 0.0
    for n, sample in enumerate(x):
        i2[n] = state2
        y1[n] = cascade.decide(sample + 4 * state1 + 4 * state2)
        state1, state2 = state1 + int1 * (sample - y1[n]), state2 + int2 * state1
    return y1, i2


class Interstage(unittest.TestCase):
    LIMIT_PCT = 5
    INPUTS = {"quarter": np.full(242, 0.25),
              "sine": 0.5 * np.sin(2 * np.pi * 13 * np.arange(242) / 242)}

    def error_pct(self, x2, y1, x):
        gain, _, _ = wcdma.interstage_fit(x2, y1, x)
        return gain, 100 * abs(1 - gain)

    def test_ideal_loop_reads_one(self):
        for name, x in self.INPUTS.items():
            with self.subTest(input=name):
                y1, _, i2 = cascade.first_stage(x)
                gain, constant, residual = wcdma.interstage_fit(i2, y1, x)
                self.assertAlmostEqual(gain, 1.0, places=9)
                self.assertAlmostEqual(constant, 0.0, places=9)
                self.assertLess(residual, 1e-9)

    def test_one_cycle_slip_fails(self):
        for name, x in self.INPUTS.items():
            y1, _, i2 = cascade.first_stage(x)
            for label, x2, bits, inputs in (("early", i2[1:], y1[:-1], x[:-1]), ("late", i2[:-1], y1[1:], x[1:])):
                with self.subTest(input=name, x2=label):
                    gain, error = self.error_pct(x2, bits, inputs)
                    self.assertLess(gain, -0.3)
                    self.assertGreater(gain, -0.45)
                    self.assertGreater(error, self.LIMIT_PCT)

    def test_sign_error_fails(self):
        y1, _, i2 = cascade.first_stage(self.INPUTS["quarter"])
        gain, error = self.error_pct(-i2, y1, 0.25)
        self.assertAlmostEqual(gain, -1.0, places=9)
        self.assertGreater(error, self.LIMIT_PCT)

    def test_second_integrator_at_0p4_fails(self):
        for name, x in self.INPUTS.items():
            with self.subTest(input=name):
                y1, i2 = first_stage(x, int2=0.4)
                gain, error = self.error_pct(i2, y1, x)
                self.assertAlmostEqual(gain, 0.8, places=6)
                self.assertGreater(error, self.LIMIT_PCT)

    def test_first_stage_gains_multiply(self):
        # 0.98 on each integrator of the first stage reads 0.9604, within the 5 % bound.
        y1, i2 = first_stage(self.INPUTS["quarter"], int1=0.49, int2=0.49)
        gain, error = self.error_pct(i2, y1, 0.25)
        self.assertAlmostEqual(gain, 0.9604, places=6)
        self.assertLess(error, self.LIMIT_PCT)

    def test_garbled_inputs_fail(self):
        y1, _, i2 = cascade.first_stage(self.INPUTS["quarter"])
        garbled = i2.copy()
        garbled[40] = np.nan
        half_bits = y1.copy()
        half_bits[7] = 0.5
        for x2, bits in ((garbled, y1), (i2, half_bits), (i2, np.ones_like(y1))):
            with self.assertRaises(ValueError):
                wcdma.interstage_fit(x2, bits, 0.25)

    def test_missing_inputs_fail(self):
        y1, _, i2 = cascade.first_stage(self.INPUTS["quarter"])
        for x2, bits in ((i2[:-1], y1), (i2[:5], y1[:5]), (np.array([]), np.array([]))):
            with self.assertRaises(ValueError):
                wcdma.interstage_fit(x2, bits, 0.25)


def second_stage(x2, late_sample=False, late_dac=False, sign=1.0):
    """The ideal second stage of model/cascade.py with a fault in INT3: I2 taken a cycle late, its
    DAC on the previous cycle's Y2, or the input taken with a sign."""
    y2, i3 = np.empty_like(x2), np.empty_like(x2)
    state3 = state4 = 0.0
    last_sample, last_bit = 0.0, -1.0
    for n, sample in enumerate(x2):
        i3[n] = state3
        y2[n] = cascade.decide(sample + 8 * state3 + 8 * state4)
        taken = last_sample if late_sample else sample
        fed = last_bit if late_dac else y2[n]
        state3, state4 = state3 + 0.25 * (sign * taken - fed), state4 + 0.5 * state3
        last_sample, last_bit = sample, y2[n]
    return y2, i3


class InterstageTransfer(unittest.TestCase):
    LIMIT_PCT = 5
    NEIGHBOUR_LIMIT_PCT = 10
    INPUTS = Interstage.INPUTS

    @staticmethod
    def figures(x, **fault):
        """Both stages on x, the fit over all but the first two cycles."""
        y1, _, i2 = cascade.first_stage(x)
        if fault:
            y2, i3 = second_stage(i2, **fault)
        else:
            y2, i3, _ = cascade.second_stage(i2, np.ones(x.size, dtype=int))
        return wcdma.interstage_figures(i2, y1, y2[2:], i3[2:], x)

    def test_fault_free_stage_matches_the_model(self):
        _, _, i2 = cascade.first_stage(self.INPUTS["sine"])
        expected, expected_i3, _ = cascade.second_stage(i2, np.ones(i2.size, dtype=int))
        y2, i3 = second_stage(i2)
        np.testing.assert_array_equal(y2, expected)
        np.testing.assert_allclose(i3, expected_i3)

    def test_ideal_cascade_reads_exact_figures(self):
        for name, x in self.INPUTS.items():
            with self.subTest(input=name):
                result = self.figures(x)
                self.assertAlmostEqual(result["interstage_gain"], 1.0, places=9)
                self.assertAlmostEqual(result["stage2_b3"], 0.25, places=9)
                self.assertAlmostEqual(result["stage2_a3"], 0.25, places=9)
                for key in ("stage2_x2_before_pct", "stage2_x2_after_pct", "stage2_y2_before_pct",
                            "interstage_neighbour_max_pct", "interstage_transfer_error_pct"):
                    self.assertLess(result[key], 1e-6, key)
                self.assertLess(result["stage2_transfer_residual_v"], 1e-9)
                self.assertEqual(result["stage2_transfer_rank"], 6)

    def test_quarter_input_separates_the_regressors(self):
        # The first stage repeats a short pattern at a quarter of the reference; the second
        # stage's bits still separate the five regressors.
        result = self.figures(self.INPUTS["quarter"])
        self.assertLess(result["stage2_transfer_condition"], wcdma.TRANSFER_CONDITION_LIMIT)

    def test_late_sample_fails(self):
        for name, x in self.INPUTS.items():
            with self.subTest(input=name):
                result = self.figures(x, late_sample=True)
                self.assertAlmostEqual(result["stage2_b3"], 0.0, places=9)
                self.assertGreater(result["interstage_transfer_error_pct"], self.LIMIT_PCT)

    def test_late_dac_fails(self):
        for name, x in self.INPUTS.items():
            with self.subTest(input=name):
                result = self.figures(x, late_dac=True)
                self.assertGreater(result["interstage_transfer_error_pct"], self.LIMIT_PCT)
                self.assertGreater(result["interstage_neighbour_max_pct"], self.NEIGHBOUR_LIMIT_PCT)

    def test_sign_error_fails(self):
        for name, x in self.INPUTS.items():
            with self.subTest(input=name):
                result = self.figures(x, sign=-1.0)
                self.assertAlmostEqual(result["stage2_b3"], -0.25, places=9)
                self.assertAlmostEqual(result["interstage_transfer_error_pct"], 200.0, places=6)

    def test_inverted_first_stage_error_fails(self):
        # The second stage runs on the I2 it is given, so only G1 is wrong.
        y1, _, i2 = cascade.first_stage(self.INPUTS["sine"])
        y2, i3, _ = cascade.second_stage(-i2, np.ones(i2.size, dtype=int))
        result = wcdma.interstage_figures(-i2, y1, y2[2:], i3[2:], self.INPUTS["sine"])
        self.assertAlmostEqual(result["interstage_gain"], -1.0, places=9)
        self.assertAlmostEqual(result["stage2_b3"], 0.25, places=9)
        self.assertAlmostEqual(result["interstage_transfer_error_pct"], 200.0, places=6)

    def test_repeating_x2_does_not_separate(self):
        count = 100
        x2 = np.where(np.arange(count) % 2 == 0, 0.1, -0.1)
        y2 = np.where(np.arange(count) % 4 < 2, 1.0, -1.0)
        i3 = np.cumsum(0.25 * (x2 - y2))
        with self.assertRaises(ValueError):
            wcdma.transfer_fit(i3, x2, y2)

    def test_garbled_or_missing_records_fail(self):
        y1, _, i2 = cascade.first_stage(self.INPUTS["sine"])
        y2, i3, _ = cascade.second_stage(i2, np.ones(i2.size, dtype=int))
        garbled = i3.copy()
        garbled[30] = np.nan
        half = y2.copy()
        half[12] = 0.5
        for case in ((garbled, i2, y2), (i3, i2, half), (i3[:-1], i2, y2), (i3[:6], i2[:6], y2[:6])):
            with self.assertRaises(ValueError):
                wcdma.transfer_fit(*case)


class BlockAgainstRun(unittest.TestCase):
    RUN = {"run_int3_cycle_gain": 0.25, "run_int4_cycle_gain": 0.5}

    def test_known_errors(self):
        result = wcdma.block_error_pct({"int3_cycle_gain": 0.2575, "int4_cycle_gain": 0.49}, self.RUN)
        self.assertAlmostEqual(result["stage2_block_int3_error_pct"], 3.0)
        self.assertAlmostEqual(result["stage2_block_int4_error_pct"], 2.0)
        self.assertAlmostEqual(result["stage2_block_error_pct"], 3.0)

    def test_worst_in_either_order(self):
        result = wcdma.block_error_pct({"int3_cycle_gain": 0.245, "int4_cycle_gain": 0.53}, self.RUN)
        self.assertAlmostEqual(result["stage2_block_error_pct"], 6.0)
        result = wcdma.block_error_pct({"int3_cycle_gain": 0.265, "int4_cycle_gain": 0.51}, self.RUN)
        self.assertAlmostEqual(result["stage2_block_error_pct"], 6.0)

    def test_missing_or_garbled_gains_fail(self):
        for block, run in (({"int3_cycle_gain": float("nan"), "int4_cycle_gain": 0.5}, self.RUN),
                           ({"int3_cycle_gain": 0.25, "int4_cycle_gain": 0.5}, dict(self.RUN, run_int4_cycle_gain=0.0)),
                           ({"int3_cycle_gain": 0.25}, self.RUN)):
            with self.assertRaises((ValueError, KeyError)):
                wcdma.block_error_pct(block, run)


class Startup(unittest.TestCase):
    @staticmethod
    def settling(length, settled, start=0.2):
        level = np.full(length, 0.9)
        level[:settled] = 0.9 + start
        return level

    def test_known_settling_index(self):
        self.assertEqual(wcdma.settled_from([self.settling(300, 37)], mean_count=100), 37)

    def test_later_signal_decides_in_either_order(self):
        early, late = self.settling(300, 12), self.settling(300, 55, start=-0.1)
        self.assertEqual(wcdma.settled_from([early, late], mean_count=100), 55)
        self.assertEqual(wcdma.settled_from([late, early], mean_count=100), 55)

    def test_band_is_around_its_own_mean(self):
        level = self.settling(300, 20) + 0.03                     # 30 mV static offset
        level[150] += 0.014
        self.assertEqual(wcdma.settled_from([level], mean_count=100), 20)
        level[250] += 0.02
        self.assertIsNone(wcdma.settled_from([level], mean_count=100))

    def test_startup_counts_cycles_from_mode(self):
        count = 250
        samples = {"cycle": np.arange(1, count + 1)}
        for stage, settled in (("i3", 60), ("i4", 70)):
            level = self.settling(count, settled)
            samples[f"{stage}_cm_p1"] = level
            samples[f"{stage}_cm_p2"] = level
        samples["i4_cm_p2"] = self.settling(count, 72)
        self.assertEqual(wcdma.startup_cycles(samples, 41), 72 - 40)

    def test_never_settling_gives_no_figure(self):
        count = 250
        ramp = 0.9 + np.linspace(0, 0.1, count)
        samples = {"cycle": np.arange(1, count + 1), "i3_cm_p1": ramp, "i3_cm_p2": ramp,
                   "i4_cm_p1": np.full(count, 0.9), "i4_cm_p2": np.full(count, 0.9)}
        self.assertIsNone(wcdma.startup_cycles(samples, 41))

    def test_too_few_samples_fail(self):
        with self.assertRaises(ValueError):
            wcdma.settled_from([np.full(50, 0.9)], mean_count=100)


class Files(unittest.TestCase):
    def test_good_waves(self):
        waves = wcdma.read_waves(os.path.join(CASES, "wcdma_waves_good.dat"))
        self.assertEqual(len(waves["time"]), 12)
        self.assertAlmostEqual(waves["v(xdut.xstage2.i3p)"][1], 0.95)

    def test_missing_column_fails(self):
        with self.assertRaises(ValueError):
            wcdma.read_waves(os.path.join(CASES, "wcdma_waves_missing.dat"))

    def test_garbled_values_fail(self):
        with self.assertRaises(ValueError):
            wcdma.read_waves(os.path.join(CASES, "wcdma_waves_nan.dat"))

    def test_timing_without_a_field_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "timing.txt")
            with open(path, "w") as handle:
                handle.write("timing tstart=5e-07 period=1.5625e-08 ncycles=280 gsm=40 vdd=1.8\n")
            with self.assertRaises(ValueError):
                wcdma.read_timing(path)

    def test_figures_in_a_log(self):
        text = "gsm_power_mw = 4.61\nnoise\nwcdma_power_mw = 5.3\n"
        self.assertEqual(wcdma.read_figures(text, ["gsm_power_mw", "wcdma_power_mw"]),
                         {"gsm_power_mw": 4.61, "wcdma_power_mw": 5.3})
        for bad in ("gsm_power_mw = 4.61\n", "gsm_power_mw = 4.61\nwcdma_power_mw = nan\n",
                    "gsm_power_mw = 4.61\nwcdma_power_mw = failed\n",
                    "gsm_power_mw = 4.61\ngsm_power_mw = 4.7\nwcdma_power_mw = 5.3\n"):
            with self.assertRaises(ValueError):
                wcdma.read_figures(bad, ["gsm_power_mw", "wcdma_power_mw"])

    def test_cycle_arrays_round_trip(self):
        samples = {"cycle": np.arange(1, 4), "x2": np.array([0.1, -0.2, 0.3]), "i3_s": np.array([0.01, 0.02, 0.03]),
                   "i4_s": np.array([-0.1, 0.0, 0.1]), "y1": np.array([1.0, -1.0, 1.0]), "y2": np.array([-1.0, -1.0, 1.0])}
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cycles.txt")
            wcdma.write_cycles(path, samples)
            read = wcdma.read_cycles(path)
            with open(path, "a") as handle:
                handle.write("4 nan 0 0 1 1\n")
            with self.assertRaises(ValueError):
                wcdma.read_cycles(path)
        for name, values in samples.items():
            np.testing.assert_allclose(read[name], values)


if __name__ == "__main__":
    unittest.main()
