import dataclasses
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model import spectrum  # noqa: E402
from model.loop import Loop, run  # noqa: E402

FS = 64e6
BAND = 200e3
COUNT = 2 ** 16
SEED = 1
CYCLES = 240
TIE_OFFSET_V = 1e-6         # far below the smallest non-zero U/9 of the DC run
IDEAL = Loop(comparator_offset_v=TIE_OFFSET_V)


def ideal_output(amplitude):
    frequency = spectrum.coherent_frequency(50e3, FS, COUNT)
    x = amplitude * np.sin(2 * np.pi * frequency * np.arange(COUNT) / FS)
    return run(IDEAL, x, SEED).y, frequency


# IDEAL LOOP FIGURES

class IdealLoop(unittest.TestCase):
    def test_sqnr_at_minus_6_dbfs(self):
        y, frequency = ideal_output(0.5)
        self.assertTrue(np.all(np.abs(y) == 1.0))
        self.assertAlmostEqual(spectrum.sndr_db(y, FS, BAND, frequency), 88.5, delta=1.0)

    def test_noise_at_minus_60_dbfs(self):
        y, frequency = ideal_output(1e-3)
        noise = spectrum.inband_noise_dbfs(y, FS, BAND, frequency)
        self.assertAlmostEqual(noise, -93.0, delta=1.0)
        self.assertAlmostEqual(spectrum.dynamic_range_db(noise), 93.0, delta=1.0)


# TIES AT A QUARTER OF THE REFERENCE

class TieRule(unittest.TestCase):
    def setUp(self):
        self.x = np.full(CYCLES, 0.25)

    def check_ties(self, trace):
        self.assertEqual(np.count_nonzero(trace.u == 0.0), 15)
        self.assertTrue(np.all(np.abs(trace.y) == 1.0), "a decision other than +1 or -1")

    def test_ideal_loop_ties_on_15_cycles(self):
        self.check_ties(run(IDEAL, self.x, SEED))

    def test_tie_without_offset_fails(self):
        with self.assertRaises(ValueError):
            run(Loop(), self.x, SEED)

    def test_offset_sign_breaks_the_ties(self):
        for offset, rms_i1 in ((TIE_OFFSET_V, 0.342), (-TIE_OFFSET_V, 0.293)):
            with self.subTest(offset=offset):
                loop = dataclasses.replace(Loop(), comparator_offset_v=offset)
                trace = run(loop, self.x, SEED)
                self.check_ties(trace)
                self.assertTrue(np.all(trace.y[trace.u == 0.0] == np.sign(offset)))
                settled = trace.i1[40:CYCLES]                       # cycles 41 to 240
                self.assertAlmostEqual(np.sqrt(np.mean(settled ** 2)), rms_i1, delta=0.001)


if __name__ == "__main__":
    unittest.main()
