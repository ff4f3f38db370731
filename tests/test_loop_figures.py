import dataclasses
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model import agreement, spectrum  # noqa: E402
from model.loop import Loop, Stage, decision_time_ns, settling_error, run  # noqa: E402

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


# PATTERN FAMILIES AT A QUARTER OF THE REFERENCE

class QuarterReferencePatterns(unittest.TestCase):
    def test_zero_start_and_random_starts(self):
        x = np.full(CYCLES, 0.25)
        zero = run(IDEAL, x, SEED, noise=False)
        self.assertAlmostEqual(np.max(np.abs(zero.i1[40:])), 0.625, places=6)
        rng = np.random.default_rng(5)
        peaks = [np.max(np.abs(run(IDEAL, x, SEED, noise=False, start=rng.uniform(-0.8, 0.8, 2)).i1[40:]))
                 for _ in range(200)]
        self.assertAlmostEqual(float(np.median(peaks)), 0.766, delta=0.01)
        self.assertGreater(np.mean((np.array(peaks) > 0.7) & (np.array(peaks) < 0.8)), 0.7)


# FREE-RUNNING AGREEMENT ON THE DC RUN

class FreeRunningAgreement(unittest.TestCase):
    def setUp(self):
        self.x = np.full(CYCLES, 0.25)
        self.reference = run(IDEAL, self.x, SEED, noise=False)
        self.measured = agreement.rms(self.reference.i1, 40)

    def figure(self, feedforward):
        model = dataclasses.replace(IDEAL, feedforward=feedforward)
        trace = run(model, self.x, SEED, noise=False)
        return agreement.error_pct(agreement.rms(trace.i1, 40), self.measured), trace

    def test_right_ratio_agrees(self):
        error, trace = self.figure((1.0, 4.0, 4.0))
        self.assertLess(error, 0.1)
        self.assertEqual(agreement.bits_equal_pct(trace.y, self.reference.y, 40), 100.0)

    def test_wrong_feedforward_ratio_fails(self):
        for feedforward in ((1.0, 1.0, 1.0), (1.0, 4.0, 2.0)):
            with self.subTest(feedforward=feedforward):
                error, trace = self.figure(feedforward)
                self.assertGreater(error, 10.0)
                self.assertLess(agreement.bits_equal_pct(trace.y, self.reference.y, 40), 90.0)

    def test_driven_model_cannot_tell(self):
        model = dataclasses.replace(IDEAL, feedforward=(1.0, 1.0, 1.0))
        driven = run(model, self.x, SEED, bits=self.reference.y, noise=False)
        self.assertLess(agreement.error_pct(agreement.rms(driven.i1, 40), self.measured), 0.1)

    def test_bad_inputs_fail(self):
        with self.assertRaises(ValueError):
            agreement.error_pct(0.3, 0.0)
        with self.assertRaises(ValueError):
            agreement.rms([np.nan] * 50, 40)
        with self.assertRaises(ValueError):
            agreement.bits_equal_pct(np.ones(50), np.ones(60), 40)


# DECISION TIME AND SETTLING LIMITS

class NearTies(unittest.TestCase):
    def setUp(self):
        self.loop = Loop(decision_input_mv=np.array([2.0, 10.0, 100.0]), decision_ns=np.array([2.0, 1.5, 1.0]))

    def test_decision_time_grows_below_the_table(self):
        tau = 0.5 / np.log(5.0)                              # slope between 2 and 10 mV
        self.assertAlmostEqual(decision_time_ns(self.loop, 2e-3), 2.0, places=9)
        self.assertAlmostEqual(decision_time_ns(self.loop, 2e-4), 2.0 + tau * np.log(10), places=6)
        self.assertAlmostEqual(decision_time_ns(self.loop, 2e-5), 2.0 + tau * np.log(100), places=6)
        self.assertAlmostEqual(decision_time_ns(self.loop, -2e-4), decision_time_ns(self.loop, 2e-4), places=12)
        self.assertAlmostEqual(decision_time_ns(self.loop, 0.5), 1.0, places=9)

    def test_settling_error_stops_at_the_whole_step(self):
        stage = Stage(gain_db=None, step_out_v=np.array([0.25, 0.5, 1.0]), step_times_ns=np.array([4.5, 5.5, 6.5]),
                      step_error=np.full((3, 3), 0.0))
        table = np.log(np.array([[1e-2, 1e-3, 1e-4]] * 3))
        self.assertAlmostEqual(settling_error(stage, table, 0.5, 5.5), 1e-3, places=9)
        self.assertLess(settling_error(stage, table, 0.5, 7.5), 1e-4)
        self.assertEqual(settling_error(stage, table, 0.5, 1.0), 1.0)
        self.assertEqual(settling_error(stage, table, 0.5, -3.0), 1.0)

    def test_ringing_error_holds_past_the_last_read_out(self):
        # overshoot at 4.5 ns, then an error that rises toward its settled value, as INT3 at ff_cold
        stage = Stage(gain_db=None, step_out_v=np.array([0.1, 0.2, 0.4]), step_times_ns=np.array([4.5, 5.5, 6.5]),
                      step_error=np.full((3, 3), 0.0))
        table = np.log(np.array([[1e-7, 3.3e-3, 7.6e-3]] * 3))
        self.assertAlmostEqual(settling_error(stage, table, 0.4, 6.5), 7.6e-3, places=9)
        self.assertAlmostEqual(settling_error(stage, table, 0.4, 7.1), 7.6e-3, places=9)
        self.assertAlmostEqual(settling_error(stage, table, 0.4, 9.0), 7.6e-3, places=9)
        self.assertAlmostEqual(settling_error(stage, table, 0.4, 4.0), 1e-7, places=12)


if __name__ == "__main__":
    unittest.main()
