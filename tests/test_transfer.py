import math
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = Path(HERE).parent
sys.path.insert(0, str(ROOT))
from model import blocks, spectrum, transfer  # noqa: E402
from model.loop import Loop, Stage, run  # noqa: E402

TSTART, PERIOD, VDD = 500e-9, 15.625e-9, 1.8


def ideal_run(values, square=0.0, cube=0.0, bit_square=0.0, previous_cube=0.0):
    """The ideal loop with a known charge error in INT1: c2 x^2 + c3 x^3, plus x^2 terms that follow
    the decision and the decision before."""
    count = len(values)
    states, bits = np.zeros(count), np.zeros(count)
    second, previous = 0.0, 1.0
    for n, level in enumerate(values):
        bits[n] = 1.0 if level + 4 * states[n] + 4 * second >= 0 else -1.0
        error = square * level ** 2 + cube * level ** 3 + bit_square * level ** 2 * bits[n]
        error += previous_cube * level ** 2 * previous
        if n + 1 < count:
            states[n + 1] = states[n] + 0.5 * (level + error - bits[n])
        second += 0.5 * states[n]
        previous = bits[n]
    return states, bits


def waves_of(states, bits, ground=None, step=0.1e-9):
    """DOUT and the differential I1 and OTA inputs held over each cycle, as the deck writes them."""
    count = len(states)
    ground = np.zeros(count) if ground is None else ground
    time = np.arange(0, TSTART + (count + 1) * PERIOD, step)
    cycle = np.clip(np.floor((time - TSTART) / PERIOD).astype(int), 0, count - 1)
    decided = np.clip(np.floor((time - TSTART - PERIOD / 2 - 3e-9) / PERIOD).astype(int), 0, count - 1)
    output = states[cycle] - ground[cycle]
    return {"time": time, "v(dout)": np.where(bits[decided] > 0, VDD, 0.0),
            "v(xdut.i1p)": 0.9 + output / 2, "v(xdut.i1n)": 0.9 - output / 2,
            "v(xdut.xint1.inp)": 0.9 + ground[cycle] / 2, "v(xdut.xint1.inn)": 0.9 - ground[cycle] / 2}


class Fit(unittest.TestCase):
    def test_correct_transfer_reads_no_error(self):
        values = transfer.levels()
        states, bits = ideal_run(values)
        result = transfer.fit(states, values, bits)
        self.assertAlmostEqual(result["coefficients"]["gain"], 0.5, places=9)
        self.assertAlmostEqual(result["coefficients"]["reference"], 0.5, places=9)
        for term in result["error"]:
            self.assertAlmostEqual(term, 0.0, places=9)
        self.assertEqual(transfer.harmonics_dbc(result["error"])["thd_dbc"], transfer.FLOOR_DBC)

    def test_known_error_is_found_with_its_sign_and_size(self):
        values = transfer.levels()
        for square, cube in ((1e-3, 2e-3), (-1e-3, -2e-3), (2e-3, 4e-3)):
            with self.subTest(square=square, cube=cube):
                states, bits = ideal_run(values, square, cube)
                square_fit, cube_fit = transfer.fit(states, values, bits)["error"]
                self.assertAlmostEqual(square_fit, square, places=9)
                self.assertAlmostEqual(cube_fit, cube, places=9)

    def test_terms_that_follow_a_decision_add_in_band(self):
        values = transfer.levels()
        states, bits = ideal_run(values, bit_square=1e-3, previous_cube=5e-4)
        square, cube = transfer.fit(states, values, bits)["error"]
        self.assertAlmostEqual(square, 0.0, places=9)
        self.assertAlmostEqual(cube, 1.5e-3, places=9)

    def test_bad_records_fail(self):
        values = transfer.levels()
        states, bits = ideal_run(values)
        broken_bits = bits.copy()
        broken_bits[30] = 0.0
        broken_states = states.copy()
        broken_states[40] = np.nan
        cases = [(states[:-1], values, bits), (broken_states, values, bits), (states, values, broken_bits),
                 (states[:60], values[:60], bits[:60]), (states, np.zeros_like(values), bits)]
        for case in cases:
            with self.assertRaises(ValueError):
                transfer.fit(*case)


class Harmonics(unittest.TestCase):
    def test_known_terms_give_known_levels(self):
        result = transfer.harmonics_dbc((0.0, 4e-3))              # 4e-3 * 0.25 / 4 = 2.5e-4
        self.assertAlmostEqual(result["hd3_dbc"], 20 * math.log10(2.5e-4), places=9)
        self.assertEqual(result["hd2_dbc"], transfer.FLOOR_DBC)
        result = transfer.harmonics_dbc((-2e-3, 0.0))             # 2e-3 * 0.5 / 2 = 5e-4
        self.assertAlmostEqual(result["hd2_dbc"], 20 * math.log10(5e-4), places=9)
        both = transfer.harmonics_dbc((2e-3, 4e-3))
        self.assertAlmostEqual(both["thd_dbc"], 20 * math.log10(math.hypot(5e-4, 2.5e-4)), places=9)

    def test_model_reads_the_same_third_harmonic_in_its_bitstream(self):
        count = 2 ** 16
        frequency = spectrum.coherent_frequency(50e3, 64e6, count)
        x = 0.5 * np.sin(2 * np.pi * frequency * np.arange(count) / 64e6)
        cube = 8e-3
        loop = Loop(int1=Stage(transfer_error=(0.0, cube)), int2=Stage(), comparator_offset_v=1e-4)
        power = spectrum.power_spectrum(run(loop, x, 1, noise=False).y)
        tone = round(frequency * count / 64e6)
        lobe = lambda position: power[position - 2:position + 3].sum()
        measured = 10 * math.log10(lobe(3 * tone) / lobe(tone))
        self.assertAlmostEqual(measured, transfer.harmonics_dbc((0.0, cube))["hd3_dbc"], delta=0.5)

    def test_no_error_leaves_the_model_unchanged(self):
        x = 0.25 * np.ones(500)
        plain = run(Loop(int1=Stage(), int2=Stage(), comparator_offset_v=1e-4), x, 1, noise=False)
        zero = run(Loop(int1=Stage(transfer_error=(0.0, 0.0)), int2=Stage(), comparator_offset_v=1e-4), x, 1, noise=False)
        np.testing.assert_array_equal(plain.i1, zero.i1)


class Cycles(unittest.TestCase):
    def test_states_are_the_voltage_across_ci1_and_bits_follow_dout(self):
        values = transfer.levels()
        states, bits = ideal_run(values)
        ground = 2e-3 * np.sin(np.arange(len(values)))          # OTA1 not yet settled in the hold phase
        read_states, read_bits = transfer.cycles(waves_of(states, bits, ground), TSTART, PERIOD, VDD, len(values))
        np.testing.assert_allclose(read_states, states, atol=1e-12)
        np.testing.assert_array_equal(read_bits, bits)

    def test_short_run_and_undecided_bit_fail(self):
        values = transfer.levels()
        states, bits = ideal_run(values)
        waves = waves_of(states, bits)
        with self.assertRaises(ValueError):
            transfer.cycles(waves, TSTART, PERIOD, VDD, len(values) + 5)
        middle = TSTART + 10 * PERIOD
        waves["v(dout)"][np.abs(waves["time"] - middle) < 0.5e-9] = VDD / 2
        with self.assertRaises(ValueError):
            transfer.cycles(waves, TSTART, PERIOD, VDD, len(values))


class Deck(unittest.TestCase):
    def test_staircase_replaces_the_dc_input(self):
        values = [0.1, -0.2, 0.3]
        text, tstart, period = transfer.deck("/h/header.spice", "/n/netlist.spice", ROOT, "50p", values)
        lines = text.splitlines()
        self.assertEqual(lines[1:3], [".include /h/header.spice", ".include /n/netlist.spice"])
        self.assertEqual((tstart, period), (TSTART, PERIOD))
        self.assertIn(".param ncycles=3", lines)
        self.assertIn("tran 20p $&tstop 0 50p", lines)
        positive = next(line for line in lines if line.startswith("vip "))
        negative = next(line for line in lines if line.startswith("vin "))
        self.assertIn("{vcm+0.0500000}", positive)
        self.assertIn("{vcm-0.1000000}", positive)
        self.assertIn("{vcm-0.0500000}", negative)
        self.assertIn("{vcm+0.1000000}", negative)
        self.assertIn("{vcm-0.1500000}", negative)
        self.assertFalse(any("0.125" in line for line in (positive, negative)))
        change = TSTART + PERIOD / 2 + transfer.CHANGE_NS * 1e-9
        self.assertIn(f"{change:.7e} {{vcm+0.0500000}} {change + transfer.EDGE_NS * 1e-9:.7e} {{vcm-0.1000000}}", positive)
        saved = [line for line in lines if line.startswith(".save v(")]
        self.assertTrue(any("v(xdut.xint1.inn)" in line for line in saved))

    def test_a_deck_without_its_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(ROOT / "benches", Path(folder) / "benches")
            shutil.copytree(ROOT / "cells", Path(folder) / "cells")
            path = Path(folder) / "benches" / "dc.sp"
            path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("vip ")))
            with self.assertRaises(blocks.SimulationError):
                transfer.deck("/h/header.spice", "/n/netlist.spice", folder, "50p", [0.1, 0.2])


if __name__ == "__main__":
    unittest.main()
