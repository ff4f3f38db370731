import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model import cascade  # noqa: E402
from model.spectrum import sndr_db  # noqa: E402

FS = 64e6
BAND = 2e6
POINTS = 2 ** 14
SIGNAL_HZ = 255 * FS / POINTS   # odd bin near 1 MHz
NEAREST_HZ = 257 * FS / POINTS  # coherent bin nearest 1 MHz, the first one tried
TOLERANCE_DB = 1.0              # the figures move by about 1 dB from bin to bin


def sine(amplitude, count=POINTS):
    return amplitude * np.sin(2 * np.pi * SIGNAL_HZ * np.arange(count) / FS)


def run(x, enable, reset=None):
    reset = np.zeros(len(x), bool) if reset is None else reset
    dout, dout2, enable = cascade.bitstreams(x, enable)
    return (dout, dout2, enable) + cascade.words(dout, dout2, enable, reset)


class IdealCascade(unittest.TestCase):
    def test_cascade_sndr_at_minus_6_dbfs(self):
        settle = cascade.STARTUP
        x = sine(0.5, POINTS + settle)
        *_, word, valid, cascaded = run(x, np.ones(x.size, bool))
        self.assertTrue(cascaded[settle:].all())
        figure = sndr_db(word[settle:].astype(float), FS, BAND, SIGNAL_HZ)
        self.assertAlmostEqual(figure, 59.6, delta=TOLERANCE_DB)

    def test_cascade_sndr_at_the_nearest_bin(self):
        settle = cascade.STARTUP
        x = 0.5 * np.sin(2 * np.pi * NEAREST_HZ * np.arange(POINTS + settle) / FS)
        *_, word, valid, cascaded = run(x, np.ones(x.size, bool))
        figure = sndr_db(word[settle:].astype(float), FS, BAND, NEAREST_HZ)
        self.assertAlmostEqual(figure, 59.6, delta=TOLERANCE_DB)

    def test_first_stage_sndr_at_minus_6_dbfs(self):
        y1, _, _ = cascade.first_stage(sine(0.5))
        self.assertAlmostEqual(sndr_db(y1, FS, BAND, SIGNAL_HZ), 39.5, delta=TOLERANCE_DB)

    def test_gsm_word_is_the_first_stage_delayed(self):
        x = sine(0.5, 500)
        dout, _, _, word, valid, cascaded = run(x, np.zeros(x.size, bool))
        y1, _, _ = cascade.first_stage(x)
        self.assertFalse(cascaded.any())
        np.testing.assert_array_equal(word[3:], y1[:-3])
        self.assertFalse(valid[:2].any())
        self.assertTrue(valid[2:].all())

    def test_tie_goes_by_offset(self):
        self.assertEqual(cascade.decide(0.0), 1.0)
        self.assertEqual(cascade.decide(0.0, -1e-6), -1.0)
        with self.assertRaises(ValueError):
            cascade.decide(0.0, 0.0)


class ModeChanges(unittest.TestCase):
    def setUp(self):
        rng = np.random.default_rng(3)
        count = 6000
        self.enable = np.zeros(count, bool)
        position = 100
        while position < count:
            run_length = int(rng.integers(1, 120))
            self.enable[position:position + run_length] = True
            position += run_length + int(rng.integers(1, 60))
        self.x = np.full(count, 0.25)

    def test_frozen_bit_never_enters_a_word(self):
        _, dout2, enable, word, valid, cascaded = run(self.x, self.enable)
        fresh = np.concatenate(([False], enable[:-1]))
        for r in np.flatnonzero(cascaded):
            self.assertTrue(fresh[r - 2:r + 1].all(), f"stale DOUT2 in the word of edge {r}")
        self.assertTrue(cascaded.any())

    def test_dout2_holds_while_en2_is_low(self):
        _, dout2, enable, *_ = run(self.x, self.enable)
        held = ~enable[:-1]
        np.testing.assert_array_equal(dout2[1:][held], dout2[:-1][held])

    def test_cascade_waits_forty_samples(self):
        enable = np.zeros(300, bool)
        enable[100:] = True
        *_, cascaded = run(np.full(300, 0.25), enable)
        self.assertEqual(np.flatnonzero(cascaded)[0], 100 + cascade.STARTUP)

    def test_gsm_word_from_first_stale_sample(self):
        enable = np.zeros(300, bool)
        enable[50:200] = True
        *_, cascaded = run(np.full(300, 0.25), enable)
        self.assertTrue(cascaded[200])
        self.assertFalse(cascaded[201:].any())

    def test_reset_clears_history_and_count(self):
        enable = np.ones(400, bool)
        reset = np.zeros(400, bool)
        reset[200:203] = True
        *_, word, valid, cascaded = run(np.full(400, 0.25), enable, reset)
        self.assertFalse(valid[200:205].any())
        self.assertTrue(valid[205])
        self.assertEqual(np.flatnonzero(cascaded[203:])[0] + 203, 203 + cascade.STARTUP)
        yout, flag = cascade.outputs(word, valid, reset)
        self.assertFalse(flag[200:206].any())
        self.assertTrue(flag[206])
        self.assertTrue((yout[200:206] == 0).all())
        self.assertEqual(yout[206], word[205])

    def test_word_range(self):
        *_, word, _, _ = run(sine(0.5, 4000), np.ones(4000, bool))
        self.assertLessEqual(np.abs(word).max(), 17)


class BadInputs(unittest.TestCase):
    def test_input_beyond_reference(self):
        with self.assertRaises(ValueError):
            cascade.first_stage([0.0, 1.5])

    def test_non_finite_input(self):
        with self.assertRaises(ValueError):
            cascade.first_stage([0.0, np.nan])

    def test_enable_of_wrong_length(self):
        with self.assertRaises(ValueError):
            cascade.second_stage(np.zeros(10), np.ones(9))

    def test_bits_that_are_not_bits(self):
        ones = np.ones(10, int)
        with self.assertRaises(ValueError):
            cascade.words(ones * 2, ones, ones, ones * 0)

    def test_negative_latency(self):
        with self.assertRaises(ValueError):
            cascade.outputs(np.zeros(5), np.ones(5), np.zeros(5), latency=-1)


if __name__ == "__main__":
    unittest.main()
