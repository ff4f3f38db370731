import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import cancel  # noqa: E402

GOOD_LOG = """mismatch at edge 12: YOUT 1 VALID 1, model -1 1
vectors = 24000
checked_cycles = 24000
failures = 1
cancel_tb.sv:81: $finish called at 375039626 (1ps)
"""
NAMES = ["vectors", "checked_cycles", "failures"]


class Counts(unittest.TestCase):
    def test_good_log(self):
        self.assertEqual(cancel.counts(GOOD_LOG, NAMES),
                         {"vectors": 24000, "checked_cycles": 24000, "failures": 1})

    def test_missing_count(self):
        with self.assertRaises(cancel.BenchError):
            cancel.counts(GOOD_LOG.replace("failures = 1\n", ""), NAMES)

    def test_empty_log(self):
        with self.assertRaises(cancel.BenchError):
            cancel.counts("", NAMES)

    def test_garbled_count(self):
        with self.assertRaises(cancel.BenchError):
            cancel.counts(GOOD_LOG.replace("failures = 1", "failures = x1"), NAMES)

    def test_truncated_line(self):
        with self.assertRaises(cancel.BenchError):
            cancel.counts(GOOD_LOG.replace("failures = 1", "failures ="), NAMES)

    def test_repeated_count(self):
        with self.assertRaises(cancel.BenchError):
            cancel.counts(GOOD_LOG + "failures = 0\n", NAMES)


class Vectors(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.table, cls.coverage = cancel.vectors()

    def test_enough_cycles_in_both_modes(self):
        self.assertGreaterEqual(len(self.table), 20000)
        self.assertGreater(self.coverage["cascaded_words"], 5000)
        self.assertGreater(self.coverage["en2_falls"], 10)
        self.assertGreater(self.coverage["en2_rises"], 10)

    def test_reset_in_the_middle(self):
        rstn = self.table[:, 0]
        middle = rstn[len(rstn) // 4:3 * len(rstn) // 4]
        self.assertTrue((middle == 0).any())

    def test_dout2_frozen_after_en2_falls(self):
        dout2, enable = self.table[:, 2], self.table[:, 3]
        stopped = np.flatnonzero(enable[:-1] == 0)
        np.testing.assert_array_equal(dout2[stopped + 1], dout2[stopped])

    def test_fixed_seed(self):
        table, _ = cancel.vectors()
        np.testing.assert_array_equal(table, self.table)


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "no Icarus")
class Simulate(unittest.TestCase):
    def setUp(self):
        self.work = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.work)

    def source(self, body):
        path = self.work / "bench.sv"
        path.write_text(f"module bench; initial begin {body} end endmodule\n")
        return path

    def test_compile_error_fails(self):
        with self.assertRaises(cancel.BenchError):
            cancel.simulate(self.work, "bench", [self.source("this is not verilog;")], [])

    def test_fatal_fails(self):
        with self.assertRaises(cancel.BenchError):
            cancel.simulate(self.work, "bench", [self.source('$fatal(1, "stop");')], [])

    def test_log_without_counts_fails(self):
        text = cancel.simulate(self.work, "bench", [self.source('$display("done");')], [])
        with self.assertRaises(cancel.BenchError):
            cancel.counts(text, NAMES)


if __name__ == "__main__":
    unittest.main()
