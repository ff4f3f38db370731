import copy
import math
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
from model import cascade, cascade_model, spectrum  # noqa: E402
from model.loop import BOLTZMANN, integrate  # noqa: E402
from test_parameters import figures as first_stage_figures, stage_figures  # noqa: E402

FS = 64e6
BAND = 2e6
PLAN_LENGTH = 2 ** 14          # the plan's ideal runs
LENGTH = 2 ** 14
SEED = 5
TEMPERATURE_C = 27
PLAN_DR_DB = 66.2
PLAN_SNDR_DB = 59.7
SNDR_LIMIT_DB = 57


def frequency(length=LENGTH):
    return spectrum.coherent_frequency(1e6, FS, length)


def sndr_at(model, dbfs=-6, length=LENGTH):
    f = frequency(length)
    return spectrum.sndr_db(cascade_model.run(model, cascade_model.sine(dbfs, f, length), SEED).y, FS, BAND, f)


def noise_at(model, dbfs=-60, length=LENGTH):
    f = frequency(length)
    trace = cascade_model.run(model, cascade_model.sine(dbfs, f, length), SEED)
    return spectrum.inband_noise_dbfs(trace.y, FS, BAND, f)


def block_figures(int1_thermal_v2=0.0):
    """Two samples of both stages with 100 dB OTAs and exact settling, the second stage at 0.25 and 0.5."""
    result = first_stage_figures(thermal_v2=int1_thermal_v2)
    result.update(stage_figures("int3", 0.1e-12, 0.0))
    result.update(stage_figures("int4", 0.05e-12, 0.0))
    result.update({
        "int3_ci_f": 0.4e-12, "int3_ratio": [0.25, 0.25], "int3_ratio_nominal": 0.25,
        "int4_ci_f": 0.1e-12, "int4_ratio": [0.5, 0.5], "int4_ratio_nominal": 0.5,
        "ff2_weights": [[1.0, 8.0, 8.0], [1.0, 8.0, 8.0]],
    })
    for name in ("int1", "int2", "int3", "int4"):
        result[f"{name}_noise_flicker_2mhz_v2"] = 0.0
    return result


def measured(figures):
    return cascade_model.cascade(figures, TEMPERATURE_C, 0)


# IDEAL CASCADE AGAINST THE PLAN

class IdealCascade(unittest.TestCase):
    def test_dynamic_range_of_the_plan(self):
        dynamic_range = -noise_at(cascade_model.ideal(), length=PLAN_LENGTH)
        self.assertAlmostEqual(dynamic_range, PLAN_DR_DB, delta=0.5)

    def test_sndr_of_the_plan(self):
        self.assertAlmostEqual(sndr_at(cascade_model.ideal(), length=PLAN_LENGTH), PLAN_SNDR_DB, delta=0.5)

    def test_wrong_array_fails(self):
        self.assertLess(sndr_at(cascade_model.ideal(array=(1.0, 16.0, 8.0))), SNDR_LIMIT_DB)

    def test_wrong_int4_gain_fails(self):
        self.assertLess(sndr_at(cascade_model.ideal(int4_gain=0.25)), SNDR_LIMIT_DB)

    def test_ideal_leakage_vanishes(self):
        f = frequency()
        trace = cascade_model.run(cascade_model.ideal(), cascade_model.sine(-60, f, LENGTH), SEED, noise=False)
        split = cascade_model.split_dbfs(trace, f)
        self.assertLess(split["noise_leakage_dbfs"], -200)
        self.assertAlmostEqual(split["noise_quantization_dbfs"], -PLAN_DR_DB, delta=0.5)


# CANCELLATION WORD

class Word(unittest.TestCase):
    def test_known_word(self):
        y1 = np.array([1, -1, 1, 1, -1], float)
        y2 = np.array([1, 1, -1, 1, -1], float)
        # n = 2: Y1[0] + 4 (Y2[2] - 2 Y2[1] + Y2[0]) = 1 + 4 (-1 - 2 + 1) = -7, and n = 4: 1 + 4 (-1 - 2 - 1) = -15
        np.testing.assert_array_equal(cascade_model.word(y1, y2), [-7, 15, -15])

    def test_same_word_as_the_logic(self):
        x = 0.3 * np.sin(2 * np.pi * np.arange(300) / 37)
        enable = np.ones(x.size, int)
        dout, dout2, en2 = cascade.bitstreams(x, enable)
        logic, _, cascaded = cascade.words(dout, dout2, en2, np.zeros(x.size, int))
        y1, _, i2 = cascade.first_stage(x)
        y2, _, _ = cascade.second_stage(i2, enable)
        model = cascade_model.word(y1, y2)

        # The logic's word at edge r holds the bits of cycles up to r - 1.
        used = np.flatnonzero(cascaded)
        self.assertGreater(used.size, 200)
        np.testing.assert_array_equal(logic[used], model[used - 3])

    def test_unequal_records_fail(self):
        with self.assertRaises(ValueError):
            cascade_model.word(np.ones(10), np.ones(9))


# MODEL FROM BLOCK FIGURES

class FromBlockFigures(unittest.TestCase):
    def test_plain_blocks_reach_the_ideal(self):
        self.assertAlmostEqual(sndr_at(measured(block_figures())), sndr_at(cascade_model.ideal()), delta=1.0)

    def test_measured_wrong_array_fails(self):
        figures = block_figures()
        figures["ff2_weights"] = [[1.0, 16.0, 8.0], [1.0, 16.0, 8.0]]
        self.assertLess(sndr_at(measured(figures)), SNDR_LIMIT_DB)

    def test_measured_double_ci4_fails(self):
        figures = block_figures()
        figures.update({"int4_ci_f": 0.2e-12, "int4_ratio": [0.25, 0.25], "int4_ratio_nominal": 0.25})
        self.assertLess(sndr_at(measured(figures)), SNDR_LIMIT_DB)

    def test_cycle_figures_replace_the_ratio(self):
        figures = block_figures()
        figures.update({"int3_cycle_gain": 0.25, "int3_cycle_ref_gain": 0.25, "int3_cycle_leak": 0.0,
                        "int4_cycle_gain": 0.25, "int4_cycle_leak": 0.0})
        self.assertLess(sndr_at(measured(figures)), SNDR_LIMIT_DB)
        figures["int4_cycle_gain"] = 0.5
        self.assertGreater(sndr_at(measured(figures)), SNDR_LIMIT_DB + 1)

    def test_cycle_transfer_reads_back(self):
        figures = block_figures()
        figures.update({"int3_cycle_gain": 0.2437, "int3_cycle_ref_gain": 0.2398, "int3_cycle_leak": 0.003,
                        "int4_cycle_gain": 0.4715, "int4_cycle_leak": 0.0164})
        second = measured(figures).second
        held, step_in = 0.1, 0.02
        self.assertAlmostEqual(integrate(second.int2, None, held, step_in, 7.6),
                               (1 - 0.0164) * held + 0.4715 * step_in, delta=1e-6)
        self.assertAlmostEqual(integrate(second.int1, None, held, step_in, 7.6),
                               (1 - 0.003) * held + 0.2437 * step_in, delta=1e-6)
        self.assertAlmostEqual(second.int1.reference_scale, 0.2398 / 0.2437, places=9)

    def test_cycle_figures_replace_the_step_table(self):
        # A flat 1 % step error, as INT3's fixture reads at ff_cold from its own capacitor ratio,
        # must not lower a gain that the clocked run already measured.
        figures = block_figures()
        figures.update({"int3_cycle_gain": 0.2461, "int3_cycle_ref_gain": 0.2462, "int3_cycle_leak": 0.0004,
                        "int4_cycle_gain": 0.4926, "int4_cycle_leak": 0.0016})
        plain = measured(figures)
        figures["int3_step_error"] = [[0.01] * 3] * 3
        figures["int4_step_error"] = [[0.01] * 3] * 3
        flat = measured(figures)
        self.assertIsNone(flat.second.int1.step_error)
        self.assertIsNone(flat.second.int2.step_error)
        f = frequency()
        x = cascade_model.sine(-6, f, LENGTH)
        np.testing.assert_array_equal(cascade_model.run(flat, x, SEED).y, cascade_model.run(plain, x, SEED).y)

    def test_without_cycle_figures_the_step_table_counts(self):
        figures = block_figures()
        figures["int3_step_error"] = [[0.01] * 3] * 3
        self.assertIsNotNone(measured(figures).second.int1.step_error)

    def test_ringing_steps_keep_the_sndr(self):
        figures = block_figures()
        figures["int1_step_error"] = [[-0.028, 0.005, 0.0094]] * 3
        self.assertAlmostEqual(sndr_at(measured(figures)), sndr_at(measured(block_figures())), delta=1.0)

    def test_source_noise_reaches_the_word(self):
        thermal_v2 = 2e-5                                # per sample, about -59 dBFS in 2 MHz
        figures = block_figures(int1_thermal_v2=thermal_v2)
        figures.update(int2_cs_f=1.0, int2_ci_f=2.0)      # no kT/C in INT2
        model = measured(figures)
        ktc_v2 = 4 * BOLTZMANN * (TEMPERATURE_C + 273.15) / 0.5e-12
        sources = cascade_model.source_noise_dbfs(model)
        self.assertAlmostEqual(sources["noise_ota1_dbfs"], 10 * math.log10(thermal_v2 / 16 / 0.5), delta=0.2)
        self.assertAlmostEqual(sources["noise_ktc1_dbfs"], 10 * math.log10(ktc_v2 / 16 / 0.5), delta=0.2)
        quiet = noise_at(cascade_model.ideal())
        expected = 10 * math.log10(10 ** (quiet / 10) + 10 ** (sources["noise_ota1_dbfs"] / 10))
        self.assertAlmostEqual(noise_at(model), expected, delta=0.8)

    def test_second_comparator_is_another_draw(self):
        figures = block_figures()
        model = measured(figures)
        self.assertEqual(model.first.comparator_offset_v, figures["comparator_offset_v"][0])
        self.assertEqual(model.second.comparator_offset_v, figures["comparator_offset_v"][1])


class BadBlockFigures(unittest.TestCase):
    def check_fails(self, change):
        figures = block_figures()
        change(figures)
        with self.assertRaises(ValueError):
            measured(figures)

    def test_missing_array_weights(self):
        self.check_fails(lambda figures: figures.pop("ff2_weights"))

    def test_missing_offsets(self):
        self.check_fails(lambda figures: figures.pop("int4_offset_v"))

    def test_missing_wideband_flicker(self):
        self.check_fails(lambda figures: figures.pop("int3_noise_flicker_2mhz_v2"))

    def test_ratio_not_a_number(self):
        self.check_fails(lambda figures: figures.update(int3_ratio=[0.25, float("nan")]))

    def test_garbled_weights(self):
        self.check_fails(lambda figures: figures.update(ff2_weights=[[1.0, "eight", 8.0], [1.0, 8.0, 8.0]]))

    def test_weights_of_two_plates(self):
        self.check_fails(lambda figures: figures.update(ff2_weights=[[1.0, 8.0], [1.0, 8.0]]))

    def test_one_sample_short(self):
        self.check_fails(lambda figures: figures.update(int3_offset_v=[1e-3]))

    def test_cycle_gain_of_zero(self):
        self.check_fails(lambda figures: figures.update(int3_cycle_gain=0.0, int3_cycle_ref_gain=0.25,
                                                        int3_cycle_leak=0.0, int4_cycle_gain=0.5,
                                                        int4_cycle_leak=0.01))

    def test_some_cycle_figures_without_the_rest(self):
        self.check_fails(lambda figures: figures.update(int4_cycle_gain=0.5))


# MEAN OVER TONES

BENCH_LENGTH = 2 ** 16
LONG_NOISE_DBFS = -66.80       # ideal cascade, one tone near 1 MHz, 2^17 points (design notes)
LONG_SNDR_DB = 59.94


def ideal_tone_mean(length):
    placed = cascade_model.tone_frequencies(cascade_model.TONES, length)
    return cascade_model.tone_mean([cascade_model.tone_figures(cascade_model.ideal(), length, frequency, seed,
                                                               -60.0, -6.0) for frequency, seed in placed])


class ToneMean(unittest.TestCase):
    def test_noise_mean_is_taken_in_power(self):
        # (1e-6 + 1e-7) / 2 against full scale, where a mean in dB would read -65
        for order in ([-60.0, -70.0], [-70.0, -60.0]):
            self.assertAlmostEqual(cascade_model.power_mean_db(order), 10 * math.log10(5.5e-7), places=9)

    def test_sndr_mean_is_the_mean_noise(self):
        for order in ([60.0, 70.0], [70.0, 60.0]):
            self.assertAlmostEqual(cascade_model.sndr_mean_db(order), -10 * math.log10(5.5e-7), places=9)
        self.assertAlmostEqual(cascade_model.sndr_mean_db([59.0, 59.0, 59.0]), 59.0, places=9)

    def test_tone_mean_by_kind(self):
        tones = [{"sndr_db": 60.0, "noise_dbfs": -60.0}, {"sndr_db": 70.0, "noise_dbfs": -70.0}]
        mean = cascade_model.tone_mean(tones)
        self.assertAlmostEqual(mean["sndr_db"], 62.596, delta=1e-3)
        self.assertAlmostEqual(mean["noise_dbfs"], -62.596, delta=1e-3)

    def test_garbled_figures_fail(self):
        for values in ([60.0, float("nan")], [60.0, "59.8"], [], None, "60", [60.0, None]):
            with self.assertRaises(ValueError):
                cascade_model.sndr_mean_db(values)
            with self.assertRaises(ValueError):
                cascade_model.power_mean_db(values)

    def test_tone_without_a_figure_fails(self):
        with self.assertRaises(ValueError):
            cascade_model.tone_mean([{"sndr_db": 60.0, "noise_dbfs": -60.0}, {"sndr_db": 60.0}])
        with self.assertRaises(ValueError):
            cascade_model.tone_mean([])
        with self.assertRaises(ValueError):
            cascade_model.tone_mean([{"peak_dbfs_level": 3.0}])

    def test_tones_must_differ(self):
        with self.assertRaises(ValueError):
            cascade_model.tone_frequencies(((1.0e6, 7), (1.0e6 + 100, 9)), BENCH_LENGTH)
        with self.assertRaises(ValueError):
            cascade_model.tone_frequencies(((0.85e6, 7), (1.0e6, 8)), BENCH_LENGTH)
        with self.assertRaises(ValueError):
            cascade_model.tone_frequencies((), BENCH_LENGTH)

    def test_tones_near_1_mhz_on_odd_bins(self):
        placed = cascade_model.tone_frequencies(cascade_model.TONES, BENCH_LENGTH)
        self.assertGreaterEqual(len(placed), 3)
        for (near, _), (frequency, _) in zip(cascade_model.TONES, placed):
            position = frequency * BENCH_LENGTH / FS
            self.assertEqual(position % 2, 1)
            self.assertLess(abs(frequency - near), 2 * FS / BENCH_LENGTH)
            self.assertLess(abs(frequency - 1e6), 0.2e6)

    def test_ideal_mean_against_the_plan(self):
        mean = ideal_tone_mean(PLAN_LENGTH)
        self.assertAlmostEqual(-mean["noise_dbfs"], PLAN_DR_DB, delta=0.5)
        self.assertAlmostEqual(mean["sndr_db"], PLAN_SNDR_DB, delta=0.5)

    def test_ideal_mean_against_a_long_record(self):
        mean = ideal_tone_mean(BENCH_LENGTH)
        self.assertAlmostEqual(mean["noise_dbfs"], LONG_NOISE_DBFS, delta=0.3)
        self.assertAlmostEqual(mean["sndr_db"], LONG_SNDR_DB, delta=0.3)
        self.assertAlmostEqual(mean["noise_quantization_dbfs"], mean["noise_dbfs"], delta=0.01)

    def test_sample_figures_average_the_tones(self):
        model = measured(block_figures(int1_thermal_v2=1e-9))
        result = cascade_model.sample_figures(model, LENGTH, (-12, -6))
        placed = cascade_model.tone_frequencies(cascade_model.TONES, LENGTH)
        single = [sndr_at_tone(model, frequency, seed) for frequency, seed in placed]
        self.assertAlmostEqual(result["sndr_db"], cascade_model.sndr_mean_db(single), places=9)
        self.assertLessEqual(min(single), result["sndr_db"])
        self.assertLessEqual(result["sndr_db"], max(single))
        self.assertEqual(result["peak_dbfs"], -6)
        self.assertEqual(result["peak_sndr_db"], result["sndr_db"])

    def test_sweep_at_one_level_equals_the_sample(self):
        model = measured(block_figures(int1_thermal_v2=1e-9))
        sweep = cascade_model.sndr_sweep(model, LENGTH, (-6,))
        self.assertAlmostEqual(sweep[-6], cascade_model.sample_figures(model, LENGTH, ())["sndr_db"], places=9)


def sndr_at_tone(model, frequency, seed, dbfs=-6, length=LENGTH):
    trace = cascade_model.run(model, cascade_model.sine(dbfs, frequency, length), seed)
    return spectrum.sndr_db(trace.y, FS, BAND, frequency)


# WORST OVER SAMPLES

class Worst(unittest.TestCase):
    def test_both_orders(self):
        good = {key: -80.0 for key in cascade_model.SENSES}
        good.update(sndr_db=60.0, peak_sndr_db=61.0)
        bad = {key: -70.0 for key in cascade_model.SENSES}
        bad.update(sndr_db=55.0, peak_sndr_db=56.0)
        for order in ([good, bad], [bad, good]):
            worst = cascade_model.worst(copy.deepcopy(order))
            self.assertEqual(worst["sndr_db"], 55.0)
            self.assertEqual(worst["peak_sndr_db"], 56.0)
            self.assertEqual(worst["noise_dbfs"], -70.0)
            self.assertEqual(worst["noise_leakage_dbfs"], -70.0)

    def test_missing_figure_fails(self):
        partial = {key: -80.0 for key in cascade_model.SENSES}
        partial.pop("noise_stage2_dbfs")
        with self.assertRaises(KeyError):
            cascade_model.worst([partial])

    def test_no_samples_fail(self):
        with self.assertRaises(ValueError):
            cascade_model.worst([])


if __name__ == "__main__":
    unittest.main()
