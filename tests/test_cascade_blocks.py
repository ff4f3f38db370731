import math
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model import cascade_blocks  # noqa: E402
from model.blocks import SimulationError  # noqa: E402

FLOOR = 1e-16                  # V^2/Hz
FLICKER = 1e-12                # V^2, density FLICKER / f
ROLLOFF_HZ = 1e9


def write_spectrum(folder, frequency, density, name="noise.txt"):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(" frequency         onoise_spectrum\n")
        for f, d in zip(frequency, density):
            handle.write(f" {f:.10e}  {math.sqrt(d):.10e}\n")
    return path


def spectrum(start=1e3):
    frequency = np.logspace(math.log10(start), 10, int(20 * (10 - math.log10(start))) + 1)
    return frequency, (FLOOR + FLICKER / frequency) / (1 + (frequency / ROLLOFF_HZ) ** 2)


class WidebandFlicker(unittest.TestCase):
    def test_one_over_f_in_two_megahertz(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_spectrum(folder, *spectrum())
            flicker = cascade_blocks.wideband_flicker_v2(path)
        self.assertAlmostEqual(flicker / (FLICKER * math.log(2e6 / 1e3)), 1.0, delta=0.05)

    def test_white_noise_has_no_flicker(self):
        frequency, _ = spectrum()
        with tempfile.TemporaryDirectory() as folder:
            path = write_spectrum(folder, frequency, FLOOR / (1 + (frequency / ROLLOFF_HZ) ** 2))
            flicker = cascade_blocks.wideband_flicker_v2(path)
        self.assertLess(flicker, 0.01 * FLOOR * 2e6)

    def test_spectrum_starting_above_the_band_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_spectrum(folder, *spectrum(start=1e4))
            with self.assertRaises(SimulationError):
                cascade_blocks.wideband_flicker_v2(path)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises((SimulationError, OSError)):
                cascade_blocks.wideband_flicker_v2(os.path.join(folder, "noise.txt"))

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "noise.txt")
            with open(path, "w") as handle:
                handle.write(" frequency onoise_spectrum\n" + " 1e3 nan\n" * 20)
            with self.assertRaises(SimulationError):
                cascade_blocks.wideband_flicker_v2(path)


class ArrayAndRatios(unittest.TestCase):
    def test_weights_from_plate_charges(self):
        figures = {"weight_x": -25e-15, "weight_a": -200e-15, "weight_b": -400e-15}
        self.assertEqual(cascade_blocks.weights(figures), [1.0, 8.0, 16.0])

    def test_empty_x_plate_fails(self):
        with self.assertRaises(SimulationError):
            cascade_blocks.weights({"weight_x": 0.0, "weight_a": 1.0, "weight_b": 1.0})

    def test_ratio_averages_both_sides(self):
        figures = {"int4_xcsp_f": 50e-15, "int4_xcip_f": 100e-15, "int4_xcsn_f": 50e-15, "int4_xcin_f": 200e-15}
        self.assertAlmostEqual(cascade_blocks.ratio(figures, "int4"), 0.375)

    def test_missing_capacitor_fails(self):
        with self.assertRaises(KeyError):
            cascade_blocks.ratio({"int3_xcsp_f": 1.0, "int3_xcip_f": 4.0}, "int3")


if __name__ == "__main__":
    unittest.main()
