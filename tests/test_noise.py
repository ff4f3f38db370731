import math
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model import noise  # noqa: E402

WHITE = 4e-17                  # V^2/Hz at the OTA input, about 6.3 nV/rtHz
FREQUENCY = np.logspace(3, math.log10(20e9), 147)   # dec 20 from 1 kHz to 20 GHz, as the noise deck


def one_pole(pole_hz, corner_hz=0.0, frequency=FREQUENCY):
    """Virtual-ground noise of a one-pole closed loop around an OTA with white and 1/f input noise."""
    return WHITE * (1 + corner_hz / frequency) / (1 + (frequency / pole_hz) ** 2)


# ONE-POLE OTA WITH A KNOWN ANSWER

class OnePole(unittest.TestCase):
    def test_thermal_variance_is_the_noise_bandwidth(self):
        for pole in (300e6, 600e6):
            with self.subTest(pole=pole):
                thermal, flicker = noise.sampled_noise(FREQUENCY, one_pole(pole))
                self.assertAlmostEqual(thermal / (WHITE * pole * math.pi / 2), 1.0, delta=0.03)
                self.assertLess(flicker, 1e-3 * thermal)

    def test_flicker_is_the_inband_excess(self):
        corner = 100e3
        thermal, flicker = noise.sampled_noise(FREQUENCY, one_pole(400e6, corner))
        self.assertAlmostEqual(flicker / (WHITE * corner * math.log(200)), 1.0, delta=0.05)
        self.assertAlmostEqual(thermal / (WHITE * 400e6 * math.pi / 2), 1.0, delta=0.03)

    def test_inband_figure_folds_the_samples(self):
        inband = noise.inband_v2(1e-8, 2e-11, 64e6)
        self.assertAlmostEqual(inband, 1e-8 * 199e3 / 32e6 + 2e-11, delta=1e-15)


# MISSING OR GARBLED SPECTRA

class BadSpectra(unittest.TestCase):
    def test_run_short_of_the_rolloff(self):
        short = FREQUENCY[FREQUENCY <= 1e9]
        with self.assertRaises(ValueError):
            noise.sampled_noise(short, one_pole(2e9, frequency=short))

    def test_band_not_covered(self):
        late = FREQUENCY[FREQUENCY >= 5e3]
        with self.assertRaises(ValueError):
            noise.sampled_noise(late, one_pole(400e6, frequency=late))

    def test_not_a_number_or_unordered(self):
        density = one_pole(400e6)
        density[40] = np.nan
        with self.assertRaises(ValueError):
            noise.sampled_noise(FREQUENCY, density)
        with self.assertRaises(ValueError):
            noise.sampled_noise(FREQUENCY[::-1], one_pole(400e6)[::-1])
        with self.assertRaises(ValueError):
            noise.sampled_noise(FREQUENCY[:-1], one_pole(400e6))


if __name__ == "__main__":
    unittest.main()
