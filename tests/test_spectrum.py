import math
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model import spectrum  # noqa: E402

FS = 64e6
BAND = 200e3
OSR = FS / (2 * BAND)
LONG = 2 ** 20          # about 3300 noise bins in band, so the seeded noise lands within 0.1 dB
SHORT = 2 ** 16
TOLERANCE_DB = 0.3


def sine(amplitude, frequency, count, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(count) / FS + phase)


def white_noise(inband_dbfs, count, seed):
    """Seeded white noise whose in-band share (variance / OSR) is inband_dbfs."""
    variance = OSR * 0.5 * 10 ** (inband_dbfs / 10)
    return np.random.default_rng(seed).normal(0.0, math.sqrt(variance), count)


def dbfs(amplitude):
    return 10 * math.log10(amplitude ** 2 / 2 / 0.5)


def power_sum_dbfs(*levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


# SNDR AND IN-BAND NOISE

class SineInNoise(unittest.TestCase):
    def setUp(self):
        self.frequency = spectrum.coherent_frequency(50e3, FS, LONG)

    def test_sine_in_white_noise(self):
        y = sine(0.5, self.frequency, LONG) + white_noise(-80.0, LONG, seed=11)
        noise = spectrum.inband_noise_dbfs(y, FS, BAND, self.frequency)
        self.assertAlmostEqual(spectrum.sndr_db(y, FS, BAND, self.frequency), dbfs(0.5) + 80.0,
                               delta=TOLERANCE_DB)
        self.assertAlmostEqual(noise, -80.0, delta=TOLERANCE_DB)
        self.assertAlmostEqual(spectrum.dynamic_range_db(noise), 80.0, delta=TOLERANCE_DB)

    def test_inband_harmonic_counts_and_outband_harmonic_does_not(self):
        third = 10 ** (-70 / 20)                     # -70 dBFS at 149 kHz
        fifth = 10 ** (-40 / 20)                     # -40 dBFS at 249 kHz, above the band
        y = (sine(0.5, self.frequency, LONG) + sine(third, 3 * self.frequency, LONG, phase=1.1)
             + sine(fifth, 5 * self.frequency, LONG, phase=2.0) + white_noise(-80.0, LONG, seed=12))
        distortion = power_sum_dbfs(-80.0, -70.0)
        self.assertAlmostEqual(spectrum.inband_noise_dbfs(y, FS, BAND, self.frequency), distortion,
                               delta=TOLERANCE_DB)
        self.assertAlmostEqual(spectrum.sndr_db(y, FS, BAND, self.frequency), dbfs(0.5) - distortion,
                               delta=TOLERANCE_DB)

    def test_small_input_sets_the_dynamic_range(self):
        y = sine(1e-3, self.frequency, LONG) + white_noise(-93.0, LONG, seed=13)
        noise = spectrum.inband_noise_dbfs(y, FS, BAND, self.frequency)
        self.assertAlmostEqual(noise, -93.0, delta=TOLERANCE_DB)
        self.assertAlmostEqual(spectrum.dynamic_range_db(noise), 93.0, delta=TOLERANCE_DB)
        self.assertAlmostEqual(spectrum.sndr_db(y, FS, BAND, self.frequency), -60.0 + 93.0,
                               delta=TOLERANCE_DB)
        with_signal = spectrum.inband_noise_dbfs(y, FS, BAND)
        self.assertAlmostEqual(with_signal, power_sum_dbfs(-60.0, -93.0), delta=TOLERANCE_DB)

    def test_non_coherent_frequency_fails_until_made_coherent(self):
        self.assertAlmostEqual(50e3 * LONG / FS % 1, 0.2, places=6)
        y = sine(0.5, 50e3, LONG) + white_noise(-80.0, LONG, seed=14)
        with self.assertRaises(ValueError):
            spectrum.sndr_db(y, FS, BAND, 50e3)

        coherent = spectrum.coherent_frequency(50e3, FS, LONG)
        y = sine(0.5, coherent, LONG) + white_noise(-80.0, LONG, seed=14)
        self.assertAlmostEqual(spectrum.sndr_db(y, FS, BAND, coherent), dbfs(0.5) + 80.0,
                               delta=TOLERANCE_DB)

    def test_dc_offset_is_left_out(self):
        y = sine(0.5, self.frequency, LONG) + white_noise(-80.0, LONG, seed=15)
        plain = spectrum.inband_noise_dbfs(y, FS, BAND, self.frequency)
        shifted = spectrum.inband_noise_dbfs(y + 0.25, FS, BAND, self.frequency)
        self.assertAlmostEqual(shifted, plain, delta=0.01)

    def test_outband_power_does_not_leak_into_the_band(self):
        # A rectangular window leaks about -85 dBFS of this tone into the band.
        y = sine(0.5, 10.3e6 + 123.0, LONG) + white_noise(-110.0, LONG, seed=16)
        self.assertAlmostEqual(spectrum.inband_noise_dbfs(y, FS, BAND), -110.0, delta=TOLERANCE_DB)

    def test_signal_above_the_band_or_on_dc_fails(self):
        for near in (300e3, 1e3):                                # bins 307 and 1 of 2^16
            frequency = spectrum.coherent_frequency(near, FS, SHORT)
            y = sine(0.5, frequency, SHORT) + white_noise(-80.0, SHORT, seed=17)
            with self.subTest(near=near), self.assertRaises(ValueError):
                spectrum.sndr_db(y, FS, BAND, frequency)

    def test_garbled_record_fails(self):
        y = sine(0.5, self.frequency, SHORT)
        y[100] = np.nan
        for record in (y, np.zeros((2, SHORT)), np.zeros(10)):
            with self.subTest(shape=np.shape(record)), self.assertRaises(ValueError):
                spectrum.inband_noise_dbfs(record, FS, BAND)
        with self.assertRaises(ValueError):
            spectrum.dynamic_range_db(float("nan"))


# SMALL TONE

class SmallTone(unittest.TestCase):
    def test_minus_90_dbfs_tone_in_noise(self):
        # The noise in the tone's bins adds to it with a random phase. At 2^16 points and -93 dBFS
        # in band that moves a -90 dBFS reading by up to 0.9 dB, so this record is 2^20 points.
        half_bin = (round(100e3 * LONG / FS) + 0.5) * FS / LONG
        for frequency in (100e3, half_bin, spectrum.coherent_frequency(100e3, FS, LONG)):
            with self.subTest(frequency=frequency):
                y = sine(10 ** (-90 / 20), frequency, LONG) + white_noise(-93.0, LONG, seed=21)
                self.assertAlmostEqual(spectrum.tone_dbfs(y, FS, frequency), -90.0, delta=0.5)

    def test_tone_level_follows_amplitude(self):
        y = sine(10 ** (-70 / 20), 100e3, SHORT)
        self.assertAlmostEqual(spectrum.tone_dbfs(y, FS, 100e3), -70.0, delta=0.05)
        self.assertAlmostEqual(spectrum.tone_dbfs(2 * y, FS, 100e3), -70.0 + 6.02, delta=0.05)

    def test_tone_on_dc_fails(self):
        y = sine(0.01, 2e3, SHORT)
        with self.assertRaises(ValueError):
            spectrum.tone_dbfs(y, FS, 2e3)


# COHERENT FREQUENCY

class CoherentFrequency(unittest.TestCase):
    def test_odd_bin_next_to_the_request(self):
        for near in (50e3, 49.9e3, 100e3, 150e3, 1e3):
            for count in (SHORT, LONG):
                with self.subTest(near=near, count=count):
                    frequency = spectrum.coherent_frequency(near, FS, count)
                    position = frequency * count / FS
                    self.assertAlmostEqual(position, round(position), places=9)
                    self.assertEqual(round(position) % 2, 1)
                    self.assertLessEqual(abs(frequency - near), FS / count)

    def test_frequency_outside_nyquist_fails(self):
        for near in (0.0, -50e3, FS / 2, FS):
            with self.subTest(near=near), self.assertRaises(ValueError):
                spectrum.coherent_frequency(near, FS, SHORT)


# WORST OF CORNERS AND SAMPLES

class Worst(unittest.TestCase):
    def test_order_does_not_matter(self):
        ascending = [-3.5, 0.25, 1.0, 7.0]
        for values in (ascending, ascending[::-1], np.array(ascending[::-1]), tuple(ascending)):
            with self.subTest(values=values):
                self.assertEqual(spectrum.worst(values, "max"), 7.0)
                self.assertEqual(spectrum.worst(values, "min"), -3.5)

    def test_garbage_fails(self):
        for values in ([], [1.0, float("nan")], [1.0, None], [1.0, "2.0"], "12", None, 3.0,
                       [1.0, True], [float("inf"), 1.0]):
            with self.subTest(values=values), self.assertRaises(ValueError):
                spectrum.worst(values, "max")
        with self.assertRaises(ValueError):
            spectrum.worst([1.0, 2.0], "mean")


if __name__ == "__main__":
    unittest.main()
