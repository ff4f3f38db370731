import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, CASES)
import make_cases  # noqa: E402
from model.records import read_figures, read_waves  # noqa: E402

NAMES = ["int1_gain_db", "int1_unity_mhz", "int1_slew_ua", "int1_peak_v"]
COLUMNS = ["time", "v(dout)", "v(xdut.i1p)", "v(xdut.i1n)"]


def case(name):
    return os.path.join(CASES, name)


# NGSPICE LOGS

class Figures(unittest.TestCase):
    def test_good_log(self):
        figures = read_figures(case("figures_good.log"), NAMES)
        self.assertEqual(list(figures), NAMES)
        self.assertEqual(figures["int1_gain_db"], 65.123)
        self.assertEqual(figures["int1_unity_mhz"], 187.3)
        self.assertEqual(figures["int1_slew_ua"], 261.0)
        self.assertEqual(figures["int1_peak_v"], 0.88125)

    def test_missing_name_fails(self):
        with self.assertRaisesRegex(ValueError, "int1_slew_ua"):
            read_figures(case("figures_missing.log"), NAMES)

    def test_garbled_figures_fail(self):
        for name in ("figures_failed.log", "figures_repeated.log", "figures_vector.log",
                     "figures_nan.log", "figures_empty.log"):
            with self.subTest(case=name), self.assertRaises(ValueError):
                read_figures(case(name), NAMES)

    def test_garbled_line_of_another_figure_is_not_read(self):
        figures = read_figures(case("figures_failed.log"), ["int1_gain_db"])
        self.assertEqual(figures, {"int1_gain_db": 65.123})

    def test_missing_file_or_no_names_fails(self):
        with self.assertRaises(OSError):
            read_figures(case("no_such.log"), NAMES)
        for names in ([], "int1_gain_db"):
            with self.subTest(names=names), self.assertRaises(ValueError):
                read_figures(case("figures_good.log"), names)


# WRDATA FILES

class Waves(unittest.TestCase):
    def test_good_file(self):
        waves = read_waves(case("waves_good.txt"), ["V(xdut.i1n)", "time"])
        self.assertEqual(list(waves), ["V(xdut.i1n)", "time"])
        self.assertEqual(waves["time"].shape, (20,))
        np.testing.assert_allclose(waves["time"], np.arange(20) * 1e-10)
        np.testing.assert_allclose(waves["V(xdut.i1n)"], 0.9 - 0.001 * np.arange(20))

    def test_bad_files_fail(self):
        for name in ("waves_missing.txt", "waves_short.txt", "waves_nan.txt", "waves_cut.txt",
                     "waves_unnamed.txt", "waves_two_scales.txt"):
            with self.subTest(case=name), self.assertRaises(ValueError):
                read_waves(case(name), COLUMNS)

    def test_row_count_is_checked(self):
        with self.assertRaises(ValueError):
            read_waves(case("waves_good.txt"), COLUMNS, min_rows=21)
        self.assertEqual(len(read_waves(case("waves_short.txt"), COLUMNS, min_rows=3)["time"]), 3)


# CASE FILES

class CaseFiles(unittest.TestCase):
    def test_committed_cases_match_their_generator(self):
        with tempfile.TemporaryDirectory() as folder:
            make_cases.main(folder)
            written = sorted(os.listdir(folder))
            committed = sorted(name for name in os.listdir(CASES)
                               if name.endswith((".log", ".txt")))
            self.assertEqual(committed, written)
            for name in written:
                with self.subTest(case=name):
                    with open(os.path.join(folder, name)) as fresh, open(case(name)) as kept:
                        self.assertEqual(kept.read(), fresh.read())


if __name__ == "__main__":
    unittest.main()
