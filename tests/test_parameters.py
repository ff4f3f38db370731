import copy
import math
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model import parameters, spectrum  # noqa: E402
from model.loop import BOLTZMANN, run  # noqa: E402

FS = 64e6
BAND = 200e3
COUNT = 2 ** 16
SEED = 3
TEMPERATURE_C = 27
QUANTIZATION_DBFS = -93.3     # ideal loop at -60 dBFS, 2^16 points


def stage_figures(name, cs, thermal_v2, flicker_v2=0.0):
    """An OTA of 100 dB flat gain and exact settling, so only the noise moves the figures."""
    return {
        f"{name}_gain_out_v": [-1.5, -0.9, 0.0, 0.9, 1.5],
        f"{name}_gain_db": [100.0] * 5,
        f"{name}_loop_gain_db": 100.0 + 20 * math.log10(0.5),
        f"{name}_step_out_v": [0.25, 0.5, 1.0],
        f"{name}_step_times_ns": [4.5, 5.5, 6.5],
        f"{name}_step_error": [[0.0] * 3] * 3,
        f"{name}_noise_thermal_v2": thermal_v2,
        f"{name}_noise_flicker_v2": flicker_v2,
        f"{name}_offset_v": [1e-3, -2e-3],
        f"{name}_cs_f": cs,
        f"{name}_ci_f": 2 * cs,
        f"{name}_ct_f": 0.0,
        f"{name}_ratio": [0.5, 0.5],
    }


def figures(thermal_v2=8e-8, flicker_v2=0.0):
    result = {}
    result.update(stage_figures("int1", 0.5e-12, thermal_v2, flicker_v2))
    result.update(stage_figures("int2", 0.25e-12, 0.0))
    result.update({
        "ff_weights": [[1.0, 4.0, 4.0], [1.0, 4.0, 4.0]],
        "comparator_offset_v": [1e-3, -1e-3],
        "comparator_hysteresis_v": 0.0,
        "comparator_decision_input_mv": [2.0, 10.0, 100.0],
        "comparator_decision_ns": [1.0, 0.8, 0.6],
        "comparator_extracted": 1.0,
        "seeds": [1.0, 2.0],
        "int1_transfer_error": [0.0, 0.0],
    })
    return result


def sine(amplitude):
    frequency = spectrum.coherent_frequency(50e3, FS, COUNT)
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(COUNT) / FS), frequency


# NOISE AND QUANTIZATION ON THE MODEL

class KnownNoise(unittest.TestCase):
    def check_floor(self, thermal_v2, flicker_v2, inband_v2):
        ktc_v2 = 4 * BOLTZMANN * (TEMPERATURE_C + 273.15) / 0.5e-12 * BAND / (FS / 2)
        expected = 10 * math.log10(10 ** (QUANTIZATION_DBFS / 10) + (inband_v2 + ktc_v2) / 0.5)
        loop = parameters.loop(figures(thermal_v2, flicker_v2), TEMPERATURE_C, 0)
        x, frequency = sine(1e-3)
        noise = spectrum.inband_noise_dbfs(run(loop, x, SEED).y, FS, BAND, frequency)
        self.assertAlmostEqual(noise, expected, delta=0.6)

    def test_thermal_samples_fold_into_the_band(self):
        thermal_v2 = 8e-8                                       # per sample, about -90 dBFS in band
        self.check_floor(thermal_v2, 0.0, thermal_v2 * BAND / (FS / 2))

    def test_flicker_counts_in_band(self):
        self.check_floor(0.0, 5e-10, 5e-10)

    def test_noise_switch_leaves_a_silent_loop(self):
        loop = parameters.loop(figures(1e-6, 1e-8), TEMPERATURE_C, 0)
        x, _ = sine(0.25)
        quiet = run(loop, x, SEED, noise=False)
        self.assertTrue(np.array_equal(quiet.y, run(loop, x, SEED + 1, noise=False).y))
        self.assertFalse(np.array_equal(quiet.y, run(loop, x, SEED).y))

    def test_noiseless_loop_keeps_its_sqnr(self):
        ideal = figures(0.0)
        ideal.update(int1_offset_v=[0.0, 0.0], int2_offset_v=[0.0, 0.0], comparator_offset_v=[1e-6, 1e-6])
        loop = parameters.loop(ideal, TEMPERATURE_C, 0)
        loop.int1.cs_f = loop.int2.cs_f = np.inf
        x, frequency = sine(0.5)
        self.assertAlmostEqual(spectrum.sndr_db(run(loop, x, SEED).y, FS, BAND, frequency), 88.5, delta=1.0)

    def test_feedback_factor_from_loop_gain(self):
        loop = parameters.loop(figures(), TEMPERATURE_C, 1)
        self.assertAlmostEqual(loop.int1.beta, 0.5, places=6)
        self.assertEqual(loop.int1.offset_v, -2e-3)
        self.assertEqual(loop.comparator_offset_v, -1e-3)


# TOP-PLATE CAPACITOR

class TopPlate(unittest.TestCase):
    def test_top_plate_capacitor_adds_its_charge_noise(self):
        plain = parameters.loop(figures(), TEMPERATURE_C, 0)
        given = dict(figures(), int1_ct_f=0.2e-12)
        loaded = parameters.loop(given, TEMPERATURE_C, 0)
        self.assertAlmostEqual(plain.int1.cs_f, 0.5e-12, delta=1e-20)
        self.assertAlmostEqual(loaded.int1.cs_f, 0.5e-12 ** 2 / 0.7e-12, delta=1e-20)
        self.assertEqual(loaded.int1.ratio, plain.int1.ratio)

    def test_missing_top_plate_figure_fails(self):
        given = figures()
        given.pop("int1_ct_f")
        with self.assertRaises(ValueError):
            parameters.loop(given, TEMPERATURE_C, 0)


# INT1'S TRANSFER ERROR

class TransferError(unittest.TestCase):
    def test_carried_into_int1_alone(self):
        given = dict(figures(), int1_transfer_error=[1e-3, -2e-3])
        loop = parameters.loop(given, TEMPERATURE_C, 1)
        self.assertEqual(loop.int1.transfer_error, (1e-3, -2e-3))
        self.assertEqual(loop.int2.transfer_error, (0.0, 0.0))

    def test_left_out_on_request_where_the_figures_lack_it(self):
        given = figures()
        given.pop("int1_transfer_error")
        loop = parameters.loop(given, TEMPERATURE_C, 0, transfer=False)
        self.assertEqual(loop.int1.transfer_error, (0.0, 0.0))


# MISSING OR GARBLED FIGURES

class BadFigures(unittest.TestCase):
    def check_fails(self, change):
        broken = copy.deepcopy(figures())
        change(broken)
        with self.assertRaises(ValueError):
            parameters.loop(broken, TEMPERATURE_C, 0)

    def test_missing_figure(self):
        self.check_fails(lambda f: f.pop("int1_noise_thermal_v2"))
        self.check_fails(lambda f: f.pop("int2_noise_flicker_v2"))
        self.check_fails(lambda f: f.pop("comparator_decision_ns"))
        self.check_fails(lambda f: f.pop("int1_transfer_error"))

    def test_not_a_number(self):
        self.check_fails(lambda f: f.update(int2_noise_thermal_v2=float("nan")))
        self.check_fails(lambda f: f.update(int1_gain_db=[100.0, 100.0, "x", 100.0, 100.0]))

    def test_wrong_shapes(self):
        self.check_fails(lambda f: f.update(int1_step_error=[[0.0] * 3] * 2))
        self.check_fails(lambda f: f.update(int1_gain_out_v=[-1.5, 0.0, -0.9, 0.9, 1.5]))
        self.check_fails(lambda f: f.update(int1_gain_out_v=[-0.5, -0.2, 0.0, 0.2, 0.5]))
        self.check_fails(lambda f: f.update(int1_transfer_error=[1e-3, 2e-3, 0.0, 0.0]))

    def test_schematic_comparator(self):
        self.check_fails(lambda f: f.update(comparator_extracted=0.0))

    def test_sample_counts_disagree(self):
        broken = figures()
        broken["int2_ratio"] = [0.5]
        with self.assertRaises(ValueError):
            parameters.sample_count(broken)

    def test_nominal_loop_needs_an_offset(self):
        with self.assertRaises(ValueError):
            parameters.loop(figures(), TEMPERATURE_C, None)


if __name__ == "__main__":
    unittest.main()
